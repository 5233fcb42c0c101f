* Loop filter probe on the settling run
* The wrapper sets probe_v and probe_henry. The inductor holds vctrl at probe_v at DC, Iprobe drives
* it with 1 A of AC, and the behavioural phase stays at zero.

Lprobe vctrl probe_dc {probe_henry}
Vprobe probe_dc 0 {probe_v}
Iprobe 0 vctrl dc 0 ac 1
Vphase ph 0 0
