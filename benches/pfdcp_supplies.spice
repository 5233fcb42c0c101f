* Detector and pump bench supplies and bias
* Include at the top of each pump bench deck, ahead of its pump code sources.

* block supplies, each through its own sense source
Vsup vdd 0 {vdd}
Vbias_gen vdd s_bias_gen 0
Vref_rx vdd s_ref_rx 0
Vpfd vdd s_pfd 0
Vcp vdd s_cp 0
Vvctrl_ref vdd s_vctrl_ref 0
Vlock_sense vdd s_lock_sense 0
Vwindow_cmp vdd s_window_cmp 0

* bias, outputs other than the pump's and the comparator's into diodes like their consumers' own
Xbias s_bias_gen b_ivco b_ivbuf b_iq1 b_iq2 b_iqd1 b_iqd2 b_id1 b_id2 b_idm1 b_idm2 b_il0 b_il1 b_il2 b_il3
+ b_il4 b_il5 b_il6 b_il7 b_ic2c ibias_cp ibias_cmp s_bias_gen 0 bias_gen
XMload_ivco b_ivco b_ivco 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_ivbuf b_ivbuf b_ivbuf 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_iq1 b_iq1 b_iq1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_iq2 b_iq2 b_iq2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_iqd1 b_iqd1 b_iqd1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_iqd2 b_iqd2 b_iqd2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_id1 b_id1 b_id1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_id2 b_id2 b_id2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_idm1 b_idm1 b_idm1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_idm2 b_idm2 b_idm2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il0 b_il0 b_il0 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il1 b_il1 b_il1 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il2 b_il2 b_il2 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il3 b_il3 b_il3 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il4 b_il4 b_il4 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il5 b_il5 b_il5 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il6 b_il6 b_il6 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_il7 b_il7 b_il7 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMload_ic2c b_ic2c b_ic2c 0 0 sg13_lv_nmos w=4u l=1u ng=2
