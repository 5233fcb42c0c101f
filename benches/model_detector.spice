* Loop model bench, detector and pump with their edges aligned
* The wrapper sets ref_period and ref_edge, the reference's period and edge time, and vctrl_v, where
* vctrl and the filter start.

.include model_pump_bias.spice

* reference and feedback from one source phase, each through its own receiver
Vref rsrc 0 PULSE(0 {vdd} 1n {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref rsrc rin 50
Xrxr rin ref vdd 0 ref_rx
Rfb rsrc fin 50
Xrxf fin fb vdd 0 ref_rx
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vdd 0 0 0 ibcp vdd 0 cp
Xlf vctrl 0 loop_filter
.ic v(vctrl)={vctrl_v} v(xlf.nz)={vctrl_v}

.options method=trap
