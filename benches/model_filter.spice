* Loop model bench, vctrl admittance of the filter
* The wrapper sets probe_v, the DC level of the 1 V AC probe on vctrl.

Vdd vdd 0 {vdd}
Vprobe vctrl 0 dc {probe_v} ac 1
Xlf vctrl 0 loop_filter
