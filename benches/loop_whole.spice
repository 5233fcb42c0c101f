* Whole loop on transistors
* The wrapper sets bit0 to bit2, pump_on and lane_cin, and drives refin.

* supplies, Healq apart from the lane loads
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

* preset codes: band, loop closed, pump code, lanes on
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vhold hold 0 0
Vcpen cp_en 0 {pump_on*vdd}
Vgain gain 0 0
Vgain_up gain_up 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 {vdd}
Ven en 0 {vdd}
Vlen len 0 {vdd}
Vrst rst_n 0 PULSE(0 {vdd} 0.2n 30p 30p 1 2)
Vclr clear 0 0

Xtop refin l0ip l0in l0qp l0qn l1ip l1in l1qp l1qn l2ip l2in l2qp l2qn l3ip l3in l3qp l3qn
+ b0 b1 b2 hold gain gain_up cp_en icp0 icp1 icp2 en len len len len rst_n clear
+ vctrl hi lo wide clk_ref4 clk_fb4 vdd 0 healq_top

* lane loads, each the receiver's input capacitance
Xload0i l0ip l0in vlane 0 lane_input cin={lane_cin}
Xload0q l0qp l0qn vlane 0 lane_input cin={lane_cin}
Xload1i l1ip l1in vlane 0 lane_input cin={lane_cin}
Xload1q l1qp l1qn vlane 0 lane_input cin={lane_cin}
Xload2i l2ip l2in vlane 0 lane_input cin={lane_cin}
Xload2q l2qp l2qn vlane 0 lane_input cin={lane_cin}
Xload3i l3ip l3in vlane 0 lane_input cin={lane_cin}
Xload3q l3qp l3qn vlane 0 lane_input cin={lane_cin}

.options method=trap
