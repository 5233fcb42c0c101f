* oscillator buffer
.subckt vco_buffer inp inn outp outn ibias vdd vss
* gate bias
* The gates are AC-coupled and sit at 3/4 of vdd, because the tank's own level is vdd and would push the pair
* into triode, while a lift on the ibias pin would starve the bias generator's output.
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; 50 uA unit, same length as the tail
XRT vdd vb vss rppd w=0.5u l=19u ; 10 kohm, 30 uA divider
XRB vb vss vss rppd w=0.5u l=57u ; 30 kohm, vb at 0.75 vdd
XRBP vb gp vss rppd w=0.5u l=19u ; 10 kohm, 2 ns with the coupling capacitor
XRBN vb gn vss rppd w=0.5u l=19u ; matches XRBP
XCP inp gp cap_cmim w=12u l=12u ; 216 fF, passes about 80 % of the tank swing to the gate
XCN inn gn cap_cmim w=12u l=12u ; matches XCP

* tail
XMT tail ibias vss vss sg13_lv_nmos w=200u l=0.26u ng=100 ; 100 units, 5 mA

* input pair
XMP outn gp tail vss sg13_lv_nmos w=30u l=0.13u ng=15 ; same tank load as the tailless cut, so the band trims still hold
XMN outp gn tail vss sg13_lv_nmos w=30u l=0.13u ng=15 ; matches XMP

* loads
XRP vdd outp vss rppd w=8u l=4.4u ; 150 ohm, about 0.4 V differential peak into two latch clock inputs at slow
XRN vdd outn vss rppd w=8u l=4.4u ; matches XRP
.ends
