* Loop bench reference pulse, 250 MHz with 30 ps edges
* The wrapper sets ref_start, where the first rising edge begins.
* Keep the edge, width and period as literals. Through .param they differ from these by one unit in
* the last place, which moved the settling run's lock error by 1 %.

Vref refsrc 0 PULSE(0 {vdd} {ref_start} 3e-11 3e-11 1.97e-09 4e-09)
Rref refsrc refin 50
