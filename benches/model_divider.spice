* Loop model bench, feedback divider delay
* The wrapper sets fclk, the frequency of the I and Q clocks, and includes div2_cml and fb_divider.

* supply and the divider's bias
Vdd vdd 0 {vdd}
Xbias vdd sp_ivco sp_ivbuf sp_iq1 sp_iq2 sp_iqd1 sp_iqd2 id1 id2 idm1 idm2 sp_il0 sp_il1 sp_il2
+ sp_il3 sp_il4 sp_il5 sp_il6 sp_il7 ic2c sp_icp sp_icmp vdd 0 bias_gen
Vsp_ivco sp_ivco 0 0
Vsp_ivbuf sp_ivbuf 0 0
Vsp_iq1 sp_iq1 0 0
Vsp_iq2 sp_iq2 0 0
Vsp_iqd1 sp_iqd1 0 0
Vsp_iqd2 sp_iqd2 0 0
Vsp_il0 sp_il0 0 0
Vsp_il1 sp_il1 0 0
Vsp_il2 sp_il2 0 0
Vsp_il3 sp_il3 0 0
Vsp_il4 sp_il4 0 0
Vsp_il5 sp_il5 0 0
Vsp_il6 sp_il6 0 0
Vsp_il7 sp_il7 0 0
Vsp_icp sp_icp 0 0
Vsp_icmp sp_icmp 0 0

* I and Q at CML levels through 50 ohm, peaks 50 mV below vdd
Vckp s_ckp 0 SIN({vdd-0.25} 0.2 {fclk} 0)
Rckp s_ckp ckp 50
Vckn s_ckn 0 SIN({vdd-0.25} 0.2 {fclk} {0.5/fclk})
Rckn s_ckn ckn 50
Vdckp s_dckp 0 SIN({vdd-0.25} 0.2 {fclk} {0.25/fclk})
Rdckp s_dckp dckp 50
Vdckn s_dckn 0 SIN({vdd-0.25} 0.2 {fclk} {0.75/fclk})
Rdckn s_dckn dckn 50

* reset, divider and detector input load
Vrst rst_n 0 PULSE(0 {vdd} 0.3n 30p 30p 1 2)
Xfb ckp ckn dckp dckn fb id1 id2 idm1 idm2 ic2c rst_n vdd 0 fb_divider
Cfb fb 0 10f ; detector input and wire estimate

.options method=trap
