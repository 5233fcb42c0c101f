* Loop model bench, pump currents for every code
* The wrapper sets force_v, where the forced output sits until the control block sweeps it. The
* control block also sets the switch states and the code inputs code0 to code2, which start low.

.include model_pump_bias.spice

* switch states through 50 ohm
Vup up_src 0 0
Rup up_src up 50
Vupb upb_src 0 {vdd}
Rupb upb_src upb 50
Vdn dn_src 0 0
Rdn dn_src dn 50
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dnb 50
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0

* pump into a forcing source
Xcp up upb dn dnb out vdd code0 code1 code2 ibcp vdd 0 cp
Rforce out force 10
Vforce force 0 {force_v}
