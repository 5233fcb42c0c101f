* Detector and pump bench, static currents
* The wrapper sets pump_code, the code that the code source holds outside its own sweep.

.include pfdcp_supplies.spice

* pump code as tables over one swept source, code 0 to 7 in binary on icp0 to icp2
Vcode code 0 {pump_code}
Bicp0 icp0 0 V = pwl(v(code), 0, 0, 1, {vdd}, 2, 0, 3, {vdd}, 4, 0, 5, {vdd}, 6, 0, 7, {vdd})
Bicp1 icp1 0 V = pwl(v(code), 0, 0, 1, 0, 2, {vdd}, 3, {vdd}, 4, 0, 5, 0, 6, {vdd}, 7, {vdd})
Bicp2 icp2 0 V = pwl(v(code), 0, 0, 1, 0, 2, 0, 3, 0, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd})

* switch states from one source, up at 0 and down at vdd, held through 50 ohm
Vstate state 0 0
Eup up_src 0 vdd state 1
Rup up_src up 50
Eupb upb_src 0 state 0 1
Rupb upb_src upb 50
Edn dn_src 0 state 0 1
Rdn dn_src dn 50
Ednb dnb_src 0 vdd state 1
Rdnb dnb_src dnb 50

* pump into a low-impedance forcing source
Xcp up upb dn dnb pump_out s_cp icp0 icp1 icp2 ibias_cp s_cp 0 cp
Rforce pump_out force 10
Vforce force 0 {vdd/2}

* filter admittance for its resistance
Vprobe probe 0 dc 0 ac 1
Xfilter probe 0 loop_filter
