* Loop bench reference pulse
* The wrapper sets ref_start, where the first rising edge begins, ref_edge, the edge time, and
* ref_period.

Vref refsrc 0 PULSE(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref refsrc refin 50
