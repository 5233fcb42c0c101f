* Lane receiver input at 4 GHz
* The wrapper sets vcm and drives inp and inn half a volt each in antiphase.

Vlane vlane 0 {vdd}
Vp inp 0 dc {vcm} ac 0.5
Vn inn 0 dc {vcm} ac -0.5
Xload inp inn vlane 0 lane_load

.options method=trap
