* Window comparator trips
* The wrapper sets win_lo and win_hi, the control window's ends, and span and ramp, the triangle's
* reach past each end and the time of one slope.

* supply and bias
* Every bias_gen output but the comparator's ends in a diode like its consumer's own.
Vdd vdd 0 {vdd}
Xbias vdd b_ivco b_ivbuf b_iq1 b_iq2 b_iqd1 b_iqd2 b_id1 b_id2 b_idm1 b_idm2 b_il0 b_il1 b_il2 b_il3
+ b_il4 b_il5 b_il6 b_il7 b_ic2c b_icp ibias_cmp vdd 0 bias_gen
XMl_ivco b_ivco b_ivco 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_ivbuf b_ivbuf b_ivbuf 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_iq1 b_iq1 b_iq1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_iq2 b_iq2 b_iq2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_iqd1 b_iqd1 b_iqd1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_iqd2 b_iqd2 b_iqd2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_id1 b_id1 b_id1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_id2 b_id2 b_id2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_idm1 b_idm1 b_idm1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_idm2 b_idm2 b_idm2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il0 b_il0 b_il0 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il1 b_il1 b_il1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il2 b_il2 b_il2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il3 b_il3 b_il3 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il4 b_il4 b_il4 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il5 b_il5 b_il5 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il6 b_il6 b_il6 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_il7 b_il7 b_il7 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_ic2c b_ic2c b_ic2c 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMl_icp b_icp b_icp 0 0 sg13_lv_nmos w=4u l=1u ng=2

* slow triangles on vctrl through 1 kohm, first across vhi, then across vlo
Vramp ramp 0 PWL(0 {win_hi-span} {ramp} {win_hi+span} {2*ramp} {win_hi-span}
+ {2.5*ramp} {win_lo+span} {3.5*ramp} {win_lo-span} {4.5*ramp} {win_lo+span})
Rramp ramp vctrl 1k

* ladder and comparators, the ladder's hold and gain switches at rest
Xref vctrl 0 vdd 0 vdd 0 vmid vlo vhi vdd 0 vctrl_ref
Xwindow vctrl vlo vhi hi lo ibias_cmp vdd 0 window_cmp
