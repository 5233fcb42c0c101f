* Loop bench vctrl preset
* The wrapper sets preset_v, which holds vctrl through 10 ohm for the whole run.

Vforce vforce 0 {preset_v}
Rforce vforce vctrl 10
