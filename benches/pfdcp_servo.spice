* Detector and pump bench, servo transient
* The wrapper sets the pump code bits code0 to code2, iosc, the reference period and edge time
* ref_period and ref_edge, ref_at and fb_at, where the first reference and feedback edges begin, and
* clear_at, where lock_sense's clear falls.

.include pfdcp_supplies.spice

* pump code
Vicp0 icp0 0 {code0*vdd}
Vicp1 icp1 0 {code1*vdd}
Vicp2 icp2 0 {code2*vdd}

* Place the pump and filter in the static deck's order, so that both decks draw the same mismatch for them.
Xcp up upb dn dnb pump_out s_cp icp0 icp1 icp2 ibias_cp s_cp 0 cp
Vpump pump_out vctrl 0
Xfilter vctrl 0 loop_filter

* oscillator's dc current into vctrl, measured in the Kvco runs
Iosc 0 vctrl {iosc}

* reference and feedback sources behind 50 ohm
Vref ref_src 0 PULSE(0 {vdd} {ref_at} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref ref_src ref_in 50
Xrx_ref ref_in ref s_ref_rx 0 ref_rx
Vfb fb_src 0 PULSE(0 {vdd} {fb_at} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rfb fb_src fb_in 50
Xrx_fb fb_in fb s_fb 0 ref_rx
Vfb_supply vdd s_fb 0

* detector, references with hold and gain low
Xpfd ref fb up upb dn dnb s_pfd 0 pfd
Xref vctrl 0 s_vctrl_ref 0 s_vctrl_ref 0 vmid vlo vhi s_vctrl_ref 0 vctrl_ref

* next stages on up, dn and vctrl
Vclear clear 0 PWL(0 {vdd} {clear_at} {vdd} {clear_at+ref_edge} 0)
Xsense up dn clear wide s_lock_sense 0 lock_sense
Xwindow vctrl vlo vhi hi lo ibias_cmp s_window_cmp 0 window_cmp
.ic v(vctrl)={vdd/2} v(xfilter.nz)={vdd/2}

* Use KLU for this deck, because Sparse 1.3 returns NaN on its operating point for some mismatch draws.
.options klu
