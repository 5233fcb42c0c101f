* lane clock buffer
.subckt lane_buffer inp inn outp outn ibias en vdd vss
* enable
XEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter, static
XEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum inverter, static
XPASS tg en ibias vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only charges the tail gate
XOFF tg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parks the tail gate at vss while off

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 uA unit at about 0.15 V overdrive
XMT tail tg vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ; 20 units, 1 mA

* input pair
XIP outn inp tail vss sg13_lv_nmos w=20u l=0.26u ng=10 ; 2x min L, about 2.6 mV offset sigma
XIN outp inn tail vss sg13_lv_nmos w=20u l=0.26u ng=10 ; matches XIP

* loads
XRP vdd outp vss rppd w=6u l=9u ; 400 ohm, 0.4 V swing at 1 mA, wide for 0.22 % matching
XRN vdd outn vss rppd w=6u l=9u ; matches XRP
.ends
