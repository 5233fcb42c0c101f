* Loop bench vctrl preset, released
* The wrapper sets preset_v, which holds vctrl through 10 ohm until hold_until, and hold_ramp, the
* time the switch takes to open.

Vforce vforce 0 {preset_v}
Sforce vforce vctrl forcectl 0 forceswitch
Vforcectl forcectl 0 PWL(0 1 {hold_until} 1 {hold_until+hold_ramp} 0)
.model forceswitch sw vt=0.5 vh=0.2 ron=10 roff=1e12
