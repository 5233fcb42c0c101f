* I/Q bus driver
.subckt iq_driver inp inn outp outn ibias vdd vss
* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA unit, wide for a low tail saturation voltage
XMT tail ibias vss vss sg13_lv_nmos w=400u l=0.5u ng=200 ; 100 units, 5 mA, keeps its current with 0.25 V across it at slow

* input pair
XIP outn inp tail vss sg13_lv_nmos w=32u l=0.26u ng=16 ; 2x min L, about 2 mV offset sigma
XIN outp inn tail vss sg13_lv_nmos w=32u l=0.26u ng=16 ; matches XIP

* loads
XRP vdd outp vss rppd w=20u l=8.8u ; 120 ohm, keeps 0.25 V at the bus at slow, wide for 0.12 % matching
XRN vdd outn vss rppd w=20u l=8.8u ; matches XRP
.ends
