* control window comparators
.subckt window_cmp vctrl vlo vhi hi lo ibias vdd vss

* bias, 4 uA per leg
XMin ibias ibias vss vss sg13_lv_nmos w=12.5u l=1u ng=2 ; 50 uA in
XMpb npb npb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; PMOS side of the lo comparator
XMpbn npb ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 4 uA into XMpb

* hi: NMOS pair for the upper trip
XMht nht ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 4 uA tail
XMh1 nha vctrl nht vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long pair for offset
XMh2 nhb vhi nht vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matches XMh1
XMh3 nha nha vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; load diode
XMh4 nhb nhb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; matches XMh3
XMh5 nha nhb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ; cross pair at 0.6 sets the hysteresis
XMh6 nhb nha vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ; matches XMh5
XMh7 nhr nha vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; twice the load diode, so it wins over 4 uA once tripped
XMh8 nhr ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 4 uA
Xhi1 nhi nhr vdd vss sg13g2_inv_1
Xhi2 hi nhi vdd vss sg13g2_inv_1

* lo: PMOS pair for the lower trip
XMlt nlt npb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 4 uA tail
XMl1 nla vctrl nlt vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; long pair for offset
XMl2 nlb vlo nlt vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matches XMl1
XMl3 nla nla vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; load diode
XMl4 nlb nlb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; matches XMl3
XMl5 nla nlb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; cross pair at 0.6 sets the hysteresis
XMl6 nlb nla vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches XMl5
XMl7 nlr nla vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; twice the load diode
XMl8 nlr npb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 4 uA
Xlo1 lo nlr vdd vss sg13g2_inv_1
.ends
