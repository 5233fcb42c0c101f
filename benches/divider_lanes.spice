* divider bench, bus drivers and lanes
* Include after divider_tank.spice, so that the oscillator draws the same mismatch in both decks,
* and follow it with divider_fb.spice or divider_fb_front.spice.

* supplies, one per block group
Viqd vdd_iqd 0 {vdd}
Vlane vdd_lane 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vrx vdd_rx 0 {vdd}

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

* lane buffers into lane loads
Xl0i ipl inl l0ip l0in il0 vdd vdd_lane 0 lane_buffer
Xl0q qpl qnl l0qp l0qn il1 vdd vdd_lane 0 lane_buffer
Xl1i ipl inl l1ip l1in il2 vdd vdd_lane 0 lane_buffer
Xl1q qpl qnl l1qp l1qn il3 vdd vdd_lane 0 lane_buffer
Xl2i ipl inl l2ip l2in il4 vdd vdd_lane 0 lane_buffer
Xl2q qpl qnl l2qp l2qn il5 vdd vdd_lane 0 lane_buffer
Xl3i ipl inl l3ip l3in il6 vdd vdd_lane 0 lane_buffer
Xl3q qpl qnl l3qp l3qn il7 vdd vdd_lane 0 lane_buffer
Xr0i l0ip l0in vdd_rx 0 lane_load
Xr0q l0qp l0qn vdd_rx 0 lane_load
Xr1i l1ip l1in vdd_rx 0 lane_load
Xr1q l1qp l1qn vdd_rx 0 lane_load
Xr2i l2ip l2in vdd_rx 0 lane_load
Xr2q l2qp l2qn vdd_rx 0 lane_load
Xr3i l3ip l3in vdd_rx 0 lane_load
Xr3q l3qp l3qn vdd_rx 0 lane_load

* reset, released through kit inverters
* The samples keep it without the whole chain, so that the devices after it draw the same mismatch.
Vrs rs 0 PULSE(0 {vdd} 0.3n 30p 30p 1 2)
Xrs1 rsb rs vdd 0 sg13g2_inv_1
Xrs2 rst_n rsb vdd 0 sg13g2_inv_1
