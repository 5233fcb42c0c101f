* lane clock receiver load
.subckt lane_load inp inn vdd vss
* wire estimates, 200 um distribution, pi sections
CWP1 inp vss 20f ; wire estimate
CWN1 inn vss 20f ; wire estimate
RWP inp rxp 30 ; wire estimate
RWN inn rxn 30 ; wire estimate
CWP2 rxp vss 20f ; wire estimate
CWN2 rxn vss 20f ; wire estimate

* own bias, about 50 uA
XRB vdd nb vss rppd w=1u l=52u ; 13 kohm from vdd to the diode
XMB nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 uA unit

* receiver pair
XMT tail nb vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ; 1 mA tail
XIP outn rxp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ; lane input pair
XIN outp rxn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matches XIP
XRP vdd outp vss rppd w=3u l=4.5u ; 400 ohm
XRN vdd outn vss rppd w=3u l=4.5u ; matches XRP
.ends

* lane clock receiver as the loop sees it
* The loop does not depend on the receiver's output, so the whole-loop runs load each lane output
* with the capacitance that lane_load shows at 4 GHz under a differential drive. The loop bench
* measures it at the corner and passes it as cin.
.subckt lane_input inp inn vdd vss cin=60f
CP inp vss {cin} ; lane_load at 4 GHz
CN inn vss {cin} ; lane_load at 4 GHz
.ends
