* Oscillator bench

* supplies, core and amp_ctrl apart from the rest
* The wrapper sets ctrl_v, the band bits bit0 to bit2, en_start (0 enables amp_ctrl at 1 ns) and the
* bias currents ivco_a, ivbuf_a, iq1_a and iq2_a.
Vcore vddc 0 {vdd}
Vamp vdda 0 {vdd}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {ctrl_v}
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Ven en 0 PULSE({en_start*vdd} {vdd} 1n 100p 100p 1 2)

* bias currents
* A transient takes bias_gen's output currents as sources, which halves its CPU time. The bench sets
* them from an operating point of this deck with the sources at zero and vco_bias.spice added.
Iivco vdd ivco {ivco_a}
Iivbuf vdd ivbuf {ivbuf_a}
Iiq1 vdd iq1 {iq1_a}
Iiq2 vdd iq2 {iq2_a}

* amplitude control, oscillator and tank
Xamp outp outn itail ivco en vdda 0 amp_ctrl
Xcore outp outn vctrl b0 b1 b2 itail vddc 0 vco_core
Xcoil outp outn vddc 0 coil
* The tank wiring is in the extracted core (make extract), so the tank has no wire estimate here.

* buffer and quadrature divider
Xbuf outp outn bufp bufn ivbuf vdd 0 vco_buffer
Cwbp bufp 0 10f ; buffer to divider wire estimate
Cwbn bufn 0 10f ; buffer to divider wire estimate
Xlati qqn qqp bufp bufn qip qin iq1 vdd 0 cml_latch
Xlatq qip qin bufn bufp qqp qqn iq2 vdd 0 cml_latch
Cwip qip 0 20f ; divider output wire and next stage estimate
Cwin qin 0 20f ; divider output wire and next stage estimate
Cwqp qqp 0 20f ; divider output wire and next stage estimate
Cwqn qqn 0 20f ; divider output wire and next stage estimate

* divider start state
.ic v(qip)={vdd} v(qin)={vdd-0.4}

.options method=trap
