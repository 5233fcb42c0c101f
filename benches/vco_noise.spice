* oscillator noise fixture
* The wrapper sets vdd, vctrl_v and the band bits bit0 to bit2, and adds the analysis.

* supplies, core and coil apart from the rest
Vcore vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_v}
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}

* bias, unused outputs into one diode of their 19 consumers' size
* A 0 V sink here stops the kicked transient at the slow corner (timestep too small), because
* the cascoded outputs then sit in deep triode.
Xbias vdd iamp ivbuf nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare vdd 0 bias_gen
XMspare nspare nspare 0 0 sg13_lv_nmos w=38u l=0.26u ng=19 ; 19 units of the core's tail diode

* oscillator, amplitude control and tank
Xamp outp outn itail iamp vdd vddc 0 amp_ctrl
Xcore outp outn vctrl b0 b1 b2 itail vddc 0 vco_core
Xcoil outp outn vddc 0 coil
* The tank wiring is in the extracted core (make extract), so the tank has no wire estimate here.

* buffer into the quadrature divider's clock inputs
Xbuf outp outn bufp bufn ivbuf vdd 0 vco_buffer
Cwbp bufp 0 10f ; buffer to divider wire estimate
Cwbn bufn 0 10f ; buffer to divider wire estimate
Cckp bufp 0 30f ; two latch clock inputs, estimate
Cckn bufn 0 30f ; two latch clock inputs, estimate

.options method=trap
