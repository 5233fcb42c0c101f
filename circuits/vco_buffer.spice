* oscillator buffer
.subckt vco_buffer inp inn outp outn ibias vdd vss
* gate bias
* The pair has no tail and its gates are AC-coupled, because a tailed pair with its gates at the tank's vdd level
* goes into triode at the slow corner and steers only part of its current.
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 50 uA unit, same length as the pair
XRBP ibias gp vss rppd w=0.5u l=19u ; 10 kohm, 2 ns with the coupling capacitor
XRBN ibias gn vss rppd w=0.5u l=19u ; matches XRBP
XCP inp gp cap_cmim w=12u l=12u ; 216 fF, passes about 80 % of the tank swing to the gate
XCN inn gn cap_cmim w=12u l=12u ; matches XCP

* input pair
XMP outn gp vss vss sg13_lv_nmos w=30u l=0.13u ng=15 ; 30 units, 1.5 mA a side at rest
XMN outp gn vss vss sg13_lv_nmos w=30u l=0.13u ng=15 ; matches XMP

* loads
XRP vdd outp vss rppd w=6u l=2.8u ; 133 ohm, vdd-0.2 V common mode, about 25 ps into two latch clock inputs
XRN vdd outn vss rppd w=6u l=2.8u ; matches XRP
.ends
