* Healq top level
.subckt healq_top ref_in
+ l0ip l0in l0qp l0qn l1ip l1in l1qp l1qn l2ip l2in l2qp l2qn l3ip l3in l3qp l3qn
+ b0 b1 b2 hold gain gain_up cp_en icp0 icp1 icp2 bias_en lane_en0 lane_en1 lane_en2 lane_en3 rst_n clear
+ vctrl hi lo wide clk_ref4 clk_fb4 vdd vss

* bias
Xbias bias_en ivco ivbuf iq1 iq2 iqd1 iqd2 id1 id2 idm1 idm2 il0 il1 il2 il3 il4 il5 il6 il7 ic2c icp icmp vdd vss bias_gen

* reference and detector
Xrx ref_in ref vdd vss ref_rx
Xpfd ref fb up upb dn dnb vdd vss pfd
Xls up dn clear wide vdd vss lock_sense

* pump, filter and control window
Xcp up upb dn dnb vctrl cp_en icp0 icp1 icp2 icp vdd vss cp
Xlf vctrl vss loop_filter
Xholdb holdb hold vdd vss sg13g2_inv_1
Xgainb gainb gain vdd vss sg13g2_inv_1
Xvref vctrl hold holdb gain gainb gain_up vmid vlo vhi vdd vss vctrl_ref
Xcmp vctrl vlo vhi hi lo icmp vdd vss window_cmp

* oscillator
Xamp outp outn itail ivco bias_en vdd vss amp_ctrl
Xcore outp outn vctrl b0 b1 b2 itail vdd vss vco_core
Xcoil outp outn vdd vss coil
* The tank wiring is in the extracted core, so the tank has no wire estimate here.

* buffer and quadrature divider
Xvbuf outp outn bp bn ivbuf vdd vss vco_buffer
Rwbp bp ckp 10 ; wire estimate, 60 um
Rwbn bn ckn 10 ; wire estimate, 60 um
Cwbp ckp vss 12f ; wire estimate, 60 um
Cwbn ckn vss 12f ; wire estimate, 60 um
Xquad ckp ckn ip in qp qn iq1 iq2 vdd vss div2_quad

* bus drivers
Xdi ip in idp idn iqd1 vdd vss iq_driver
Xdq qp qn qdp qdn iqd2 vdd vss iq_driver

* quadrature bus
Rwip idp ipl 15 ; wire estimate, 100 um
Rwin idn inl 15 ; wire estimate, 100 um
Rwqp qdp qpl 15 ; wire estimate, 100 um
Rwqn qdn qnl 15 ; wire estimate, 100 um
Cwip ipl vss 20f ; wire estimate, 100 um
Cwin inl vss 20f ; wire estimate, 100 um
Cwqp qpl vss 20f ; wire estimate, 100 um
Cwqn qnl vss 20f ; wire estimate, 100 um

* lane buffers
Xl0i ipl inl l0ip l0in il0 lane_en0 vdd vss lane_buffer
Xl0q qpl qnl l0qp l0qn il1 lane_en0 vdd vss lane_buffer
Xl1i ipl inl l1ip l1in il2 lane_en1 vdd vss lane_buffer
Xl1q qpl qnl l1qp l1qn il3 lane_en1 vdd vss lane_buffer
Xl2i ipl inl l2ip l2in il4 lane_en2 vdd vss lane_buffer
Xl2q qpl qnl l2qp l2qn il5 lane_en2 vdd vss lane_buffer
Xl3i ipl inl l3ip l3in il6 lane_en3 vdd vss lane_buffer
Xl3q qpl qnl l3qp l3qn il7 lane_en3 vdd vss lane_buffer

* feedback divider and logic clocks
Xfb ipl inl qpl qnl fb id1 id2 idm1 idm2 ic2c rst_n vdd vss fb_divider
Xref4 ref clk_ref4 rst_n vdd vss div4_static
Xfb4 fb clk_fb4 rst_n vdd vss div4_static
.ends
