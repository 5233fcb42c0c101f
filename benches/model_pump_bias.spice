* Loop model bench supply and pump bias
* bias_gen feeds the pump alone, and every other output sinks into its own 0 V source.

Vdd vdd 0 {vdd}
Xbias vdd sp_ivco sp_ivbuf sp_iq1 sp_iq2 sp_iqd1 sp_iqd2 sp_id1 sp_id2 sp_idm1 sp_idm2 sp_il0 sp_il1
+ sp_il2 sp_il3 sp_il4 sp_il5 sp_il6 sp_il7 sp_ic2c ibcp sp_icmp vdd 0 bias_gen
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
Vsp_icmp sp_icmp 0 0
