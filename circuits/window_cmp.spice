* control window comparators
.subckt window_cmp vctrl vlo vhi hi lo ibias vdd vss

* The input pair is ratioed by k and so is the cross pair (k = 1.3). The pair's currents reach that
* ratio at equal gate voltages in any inversion level, so each comparator asserts on vlo or vhi.
* It releases about 2 n UT ln k inside the window, so the hysteresis grows with temperature.

* bias, 6.25 uA per tail
XMin ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=8 ; 50 uA in eight units
XMpbn npb ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one unit into XMpb
XMpb npb npb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; PMOS side of the lo comparator

* hi: NMOS pair, weak inversion
XMht nht ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 6.25 uA tail
XMh1 nhc vctrl nht vss sg13_lv_nmos w=13u l=1u ng=13 ; k units against XMh2
XMh2 nhd vhi nht vss sg13_lv_nmos w=10u l=1u ng=10 ; ten units
* Cascodes at vdd keep the pair's drains still while the load flips, because drain swing on the pair moves the trips by several millivolts.
XMh11 nha vdd nhc vss sg13_lv_nmos w=13u l=0.5u ng=13 ; cascode of XMh1
XMh12 nhb vdd nhd vss sg13_lv_nmos w=10u l=0.5u ng=10 ; cascode of XMh2
XMh3 nha nha vdd vdd sg13_lv_pmos w=5u l=1u ng=10 ; load diode, ten units
XMh4 nhb nhb vdd vdd sg13_lv_pmos w=5u l=1u ng=10 ; matches XMh3
XMh5 nha nhb vdd vdd sg13_lv_pmos w=6.5u l=1u ng=13 ; cross pair, k times the diode
XMh6 nhb nha vdd vdd sg13_lv_pmos w=6.5u l=1u ng=13 ; matches XMh5

* hi output stage
XMh7 nhr nha vdd vdd sg13_lv_pmos w=5u l=1u ng=10 ; copies the vctrl side
XMh9 nhm nhb vdd vdd sg13_lv_pmos w=5u l=1u ng=10 ; copies the vhi side
XMh10 nhm nhm vss vss sg13_lv_nmos w=2u l=1u ng=1 ; mirror diode
XMh8 nhr nhm vss vss sg13_lv_nmos w=2u l=1u ng=1 ; matches XMh10
Xhi1 nhi nhr vdd vss sg13g2_inv_1
Xhi2 hi nhi vdd vss sg13g2_inv_1

* lo: PMOS pair, weak inversion
XMlt nlt npb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 6.25 uA tail
XMl1 nlc vctrl nlt vdd sg13_lv_pmos w=13u l=1u ng=13 ; k units against XMl2
XMl2 nld vlo nlt vdd sg13_lv_pmos w=10u l=1u ng=10 ; ten units
XMl11 nla vss nlc vdd sg13_lv_pmos w=13u l=0.5u ng=13 ; cascode of XMl1, gate at vss
XMl12 nlb vss nld vdd sg13_lv_pmos w=10u l=0.5u ng=10 ; cascode of XMl2
XMl3 nla nla vss vss sg13_lv_nmos w=5u l=2u ng=10 ; load diode, ten units
XMl4 nlb nlb vss vss sg13_lv_nmos w=5u l=2u ng=10 ; matches XMl3
XMl5 nla nlb vss vss sg13_lv_nmos w=6.5u l=2u ng=13 ; cross pair, k times the diode
XMl6 nlb nla vss vss sg13_lv_nmos w=6.5u l=2u ng=13 ; matches XMl5

* lo output stage
XMl7 nlr nla vss vss sg13_lv_nmos w=5u l=2u ng=10 ; copies the vctrl side
XMl9 nlm nlb vss vss sg13_lv_nmos w=5u l=2u ng=10 ; copies the vlo side
XMl10 nlm nlm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; mirror diode
XMl8 nlr nlm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; matches XMl10
Xlo1 lo nlr vdd vss sg13g2_inv_1
.ends
