* Detector and pump bench, lock_sense threshold and its flip-flop's setup
* The wrapper sets clear_at, where clear falls, and the up and dn pulses' start pulse_at, edge time
* pulse_edge and period pulse_period, and pulse_width, their width until the control block alters it.

Vsup vdd 0 {vdd}
Vlow low 0 0
* clear holds the flags low until the delay lines have settled.
Vclear clear 0 PWL(0 {vdd} {clear_at} {vdd} {clear_at+pulse_edge} 0)

* pulses through two kit inverters, for the edges of a logic output
Vup up_src 0 PULSE(0 {vdd} {pulse_at} {pulse_edge} {pulse_edge} {pulse_width} {pulse_period})
Xupa up_mid up_src vdd 0 sg13g2_inv_1
Xupb up up_mid vdd 0 sg13g2_inv_1
Vdn dn_src 0 PULSE(0 {vdd} {pulse_at} {pulse_edge} {pulse_edge} {pulse_width} {pulse_period})
Xdna dn_mid dn_src vdd 0 sg13g2_inv_1
Xdnb dn dn_mid vdd 0 sg13g2_inv_1

Xsense_up up low clear wide_up vdd 0 lock_sense
Xsense_dn low dn clear wide_dn vdd 0 lock_sense

.options method=trap
