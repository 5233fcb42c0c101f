* control voltage references
.subckt vctrl_ref vctrl hold holdb vmid vlo vhi vdd vss

* ladder, 7:5:5:7 for vdd*7/24, vdd/2 and vdd*17/24
XRtop vdd vhi vss rppd w=1u l=26.8u ; 7 kohm
XRhi vhi vmid vss rppd w=1u l=19.1u ; 5 kohm
XRlo vmid vlo vss rppd w=1u l=19.1u ; 5 kohm
XRbot vlo vss vss rppd w=1u l=26.8u ; 7 kohm, 50 uA in the ladder for a 6 kohm source at vmid

* hold switch
XMn vctrl hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 ; well under the ladder's 6 kohm
XMp vctrl holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; PMOS half of the hold gate
.ends
