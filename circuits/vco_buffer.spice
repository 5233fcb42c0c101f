* oscillator buffer
.subckt vco_buffer inp inn outp outn ibias vdd vss

* tail mirror
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 uA diode, long for matching
XMT tail ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 diode units for 2 mA

* input pair
XMP outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switches all 2 mA on the tank swing, kept small to load the tank little
XMN outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches XMP

* loads
XRP vdd outp vss rppd w=4u l=2.8u ; 200 ohm, 0.4 V swing at 2 mA
XRN vdd outn vss rppd w=4u l=2.8u ; matches XRP
.ends
