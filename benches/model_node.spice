* Loop model bench, every other block on vctrl
* Include after model_filter.spice.

* bias, the pump's and the comparator's outputs in use
Xbias vdd sp_ivco sp_ivbuf sp_iq1 sp_iq2 sp_iqd1 sp_iqd2 sp_id1 sp_id2 sp_idm1 sp_idm2 sp_il0 sp_il1
+ sp_il2 sp_il3 sp_il4 sp_il5 sp_il6 sp_il7 sp_ic2c ibcp ibcmp vdd 0 bias_gen
Vsp_ivco sp_ivco 0 0
Vsp_ivbuf sp_ivbuf 0 0
Vsp_iq1 sp_iq1 0 0
Vsp_iq2 sp_iq2 0 0
Vsp_iqd1 sp_iqd1 0 0
Vsp_iqd2 sp_iqd2 0 0
Vsp_id1 sp_id1 0 0
Vsp_id2 sp_id2 0 0
Vsp_idm1 sp_idm1 0 0
Vsp_idm2 sp_idm2 0 0
Vsp_il0 sp_il0 0 0
Vsp_il1 sp_il1 0 0
Vsp_il2 sp_il2 0 0
Vsp_il3 sp_il3 0 0
Vsp_il4 sp_il4 0 0
Vsp_il5 sp_il5 0 0
Vsp_il6 sp_il6 0 0
Vsp_il7 sp_il7 0 0
Vsp_ic2c sp_ic2c 0 0

* pump off, references with hold and gain low, comparators
Xcp 0 vdd 0 vdd vctrl vdd 0 0 0 ibcp vdd 0 cp
Xref vctrl 0 vdd 0 vdd 0 vmid vlo vhi vdd 0 vctrl_ref
Xcmp vctrl vlo vhi hi lo ibcmp vdd 0 window_cmp

* oscillator and vctrl wire
* Hold the tail off, because the pair's negative resistance at the unstable operating point
* reaches vctrl through the varactor and is not there while the tank oscillates.
Xcore outp outn vctrl 0 0 vdd 0 vdd 0 vco_core
Xcoil outp outn vdd 0 coil
Cwire vctrl 0 20f ; vctrl wire estimate, 100 um
