* divider bench, oscillator to the quadrature divider
* The wrapper sets vdd, vctrl_v and the band bits b0v, b1v and b2v, and includes the cells.

* supplies, one per block group
Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vquad vdd_quad 0 {vdd}
Vctrl vctrl 0 {vctrl_v}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}

* bias, every block enabled
Xbias vdd ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd 0 bias_gen
XLCP icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; pump bias input stand-in
XLCMP icmp icmp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; comparator bias input stand-in

* oscillator at its own amplitude
Xamp outp outn itail ivco vdd vdd_osc 0 amp_ctrl
Xcore outp outn vctrl b0 b1 b2 itail vdd_osc 0 vco_core
Xcoil outp outn vdd_osc 0 coil
* The tank wiring is in the extracted core (make extract), so the tank has no wire estimate here.

* start-up kick, 0.25 pC across the tank
* A charge kick starts the tank near its regulated swing without the DC offset that a forced initial
* voltage leaves on every AC-coupled gate, which would take the detector 10 ns to lose.
Ikick outn outp PULSE(0 17m 0 5p 5p 10p 1)

* buffer and quadrature divider
Xvbuf outp outn bp bn ivbuf vdd_buf 0 vco_buffer
Rwbp bp ckp 10 ; wire estimate, 60 um
Rwbn bn ckn 10 ; wire estimate, 60 um
Cwbp ckp 0 12f ; wire estimate, 60 um
Cwbn ckn 0 12f ; wire estimate, 60 um
Xquad ckp ckn ip in qp qn iq1 iq2 vdd_quad 0 div2_quad

.options method=trap
