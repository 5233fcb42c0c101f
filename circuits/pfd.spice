* phase frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* state flip-flops
Xfup qup qnup ref vdd rstb vdd vss sg13g2_dfrbp_1
Xfdn qdn qndn fb vdd rstb vdd vss sg13g2_dfrbp_1

* reset with the pump's turn-on delay
Xrst nrst qup qdn vdd vss sg13g2_nand2_1
Xrd1 nrst1 nrst vdd vss sg13g2_inv_1 ; four gates give the pump switches a full swing
Xrd2 nrst2 nrst1 vdd vss sg13g2_inv_1
Xrd3 nrst3 nrst2 vdd vss sg13g2_inv_1
Xrd4 rstb nrst3 vdd vss sg13g2_inv_2

* Gate the outputs with the reset so that the pulses end before the slow flip-flop reset path does.
Xgup nup qup rstb vdd vss sg13g2_nand2_2
Xgdn ndn qdn rstb vdd vss sg13g2_nand2_2

* up outputs
* Weak pull-ups put the up/upb crossing low, so both PMOS steering switches are on through a change.
Xiup nupa nup vdd vss sg13g2_inv_1
XMtu1 nupb vdd nup vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate about one inverter delay
XMtu2 nupb vss nup vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; pass gate PMOS
XMup1 up nupb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong fall
XMup2 up nupb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; slow rise
XMub1 upb nupa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong fall, as XMup1
XMub2 upb nupa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; slow rise, as XMup2

* down outputs
* Weak pull-downs put the dn/dnb crossing high for the NMOS steering switches.
Xidn ndna ndn vdd vss sg13g2_inv_1
XMtd1 ndnb vdd ndn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate about one inverter delay
XMtd2 ndnb vss ndn vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; pass gate PMOS
XMdn1 dn ndnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slow fall
XMdn2 dn ndnb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong rise
XMdb1 dnb ndna vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; weak fall for a high crossing
XMdb2 dnb ndna vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong rise
.ends
