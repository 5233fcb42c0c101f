* control voltage references
.subckt vctrl_ref vctrl hold holdb gain gainb gain_up vmid vlo vhi vdd vss

* Ladder 7 : 2.6 : 2.4 : 2.4 : 2.6 : 7, for vlo and vhi at vmid -/+ 0.25 vdd/1.2 and the gain taps at vmid -/+ 0.12 vdd/1.2
XRtop vdd vhi vss rppd w=1u l=26.8u ; 7 kohm
XRhi2 vhi ntap_hi vss rppd w=1u l=9.79u ; 2.6 kohm
XRhi1 ntap_hi vmid vss rppd w=1u l=9.02u ; 2.4 kohm
XRlo1 vmid ntap_lo vss rppd w=1u l=9.02u ; 2.4 kohm
XRlo2 ntap_lo vlo vss rppd w=1u l=9.79u ; 2.6 kohm
XRbot vlo vss vss rppd w=1u l=26.8u ; 7 kohm, 50 uA in the ladder for a 6 kohm source at vmid

* hold gate to vmid
XMn vctrl hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 ; well under the ladder's 6 kohm
XMp vctrl holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; PMOS half of the hold gate

* gain gates, two devices in series on each side so that gain and gain_up both must agree
Xupb gain_upb gain_up vdd vss sg13g2_inv_1
XMgn1 vctrl gain ngn_hi vss sg13_lv_nmos w=8u l=0.13u ng=4 ; twice the hold gate, two in series
XMgn2 ngn_hi gain_up ntap_hi vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as XMgn1
XMgp1 vctrl gainb ngp_hi vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; twice the hold gate, two in series
XMgp2 ngp_hi gain_upb ntap_hi vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; as XMgp1
XMln1 vctrl gain ngn_lo vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as XMgn1
XMln2 ngn_lo gain_upb ntap_lo vss sg13_lv_nmos w=8u l=0.13u ng=4 ; as XMgn1
XMlp1 vctrl gainb ngp_lo vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; as XMgp1
XMlp2 ngp_lo gain_up ntap_lo vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; as XMgp1
.ends
