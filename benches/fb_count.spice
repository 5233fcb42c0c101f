* feedback count bench, the tank nodes driven by sources
* The wrapper sets vdd and f_tank, and includes the cells and the parents.

* supplies, one per block group
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vquad vdd_quad 0 {vdd}
Viqd vdd_iqd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* bias, every block enabled
Xbias vdd ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd 0 bias_gen
XLVCO ivco ivco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; oscillator bias input stand-in
XLCP icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; pump bias input stand-in
XLCMP icmp icmp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; comparator bias input stand-in
XLL0 il0 il0 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL1 il1 il1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL2 il2 il2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL3 il3 il3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL4 il4 il4 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL5 il5 il5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL6 il6 il6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in
XLL7 il7 il7 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ; lane bias input stand-in

* tank, 0.4 V peak on each side about vdd, the level that amp_ctrl holds
Vtp outp 0 SIN({vdd} 0.4 {f_tank} 0 0 0)
Vtn outn 0 SIN({vdd} 0.4 {f_tank} 0 0 180)

* buffer and quadrature divider, wired as in healq_top
Xvbuf outp outn bp bn ivbuf vdd_buf 0 vco_buffer
Rwbp bp ckp 10 ; wire estimate, 60 um
Rwbn bn ckn 10 ; wire estimate, 60 um
Cwbp ckp 0 12f ; wire estimate, 60 um
Cwbn ckn 0 12f ; wire estimate, 60 um
Xquad ckp ckn ip in qp qn iq1 iq2 vdd_quad 0 div2_quad

* bus drivers
Xdi ip in id_p id_n iqd1 vdd_iqd 0 iq_driver
Xdq qp qn qd_p qd_n iqd2 vdd_iqd 0 iq_driver

* wire estimates, bus to the lane buffers
Rwip id_p ipl 15 ; wire estimate, 100 um
Rwin id_n inl 15 ; wire estimate, 100 um
Rwqp qd_p qpl 15 ; wire estimate, 100 um
Rwqn qd_n qnl 15 ; wire estimate, 100 um
Cwip ipl 0 20f ; wire estimate, 100 um
Cwin inl 0 20f ; wire estimate, 100 um
Cwqp qpl 0 20f ; wire estimate, 100 um
Cwqn qnl 0 20f ; wire estimate, 100 um

* the four lanes' buffer inputs
Clip ipl 0 100f ; four lane buffer inputs
Clin inl 0 100f ; four lane buffer inputs
Clqp qpl 0 100f ; four lane buffer inputs
Clqn qnl 0 100f ; four lane buffer inputs

* reset, released at 2 ns through kit inverters
Vrs rs 0 PULSE(0 {vdd} 2n 30p 30p 1 2)
Xrs1 rsb rs vdd 0 sg13g2_inv_1
Xrs2 rst_n rsb vdd 0 sg13g2_inv_1

* feedback divider, I clocks it and Q its dummy
Xfb ipl inl qpl qnl fb id1 id2 idm1 idm2 ic2c rst_n vdd_div 0 fb_divider
Xfbl fbl fb vdd 0 sg13g2_inv_1 ; detector input load

.options method=trap
