* Loop filter probe on the whole loop
* The wrapper sets probe_v and probe_henry. The reference input is held low, the inductor holds
* vctrl at probe_v at DC and Iprobe drives it with 1 A of AC.

Vref refin 0 0
Lprobe vctrl probe_dc {probe_henry}
Vprobe probe_dc 0 {probe_v}
Iprobe 0 vctrl dc 0 ac 1
