# Design failures

Each entry is a failure met in simulation, with its cause and the fix that followed. Runs are schematic runs of the named bench.

## Dividers

**The 8 GHz latch could not drive its load.** With a mirrored 2 mA tail and 260 Ω loads the ring ran free at about 2.5 GHz with 50 mV of swing. Each output carries about 250 fF, because every lane buffer input adds about 30 fF a side and the next latch's data input about 47 fF. The lane buffer input pair was cut to 8 µm at 1 mA and the latch got 150 Ω loads.

**The 8 GHz latch stopped at slow (ss, 1.14 V, 125 °C).** The tail drain sat at about 0.23 V, so the tail was in triode and the loop gain fell to about 1. The tail device was removed. The clock pair is AC-coupled (216 fF) and biased from the ibias diode through 10 kΩ of rppd, which keeps the 50 µA bias input.

**The 2 GHz latch of div2_cml stopped at slow with its 0.22 V clock.** Without a tail it still free-ran at about 3.7 GHz, far above its 2 GHz operating point. It now has 1.8 kΩ loads and 4 µm devices, which puts its free-running rate near 2 GHz.

**The feedback output never rose in the first divider bench.** The kit inverter that made rst_n was wired with its pins in the wrong order (the kit's order is Y A VDD VSS), so rst_n stayed at 0.69 V. The bench was corrected.

**The quadrature row misses at every corner (open).** With 20 mismatch samples the 3σ bounds reach −6.9° at typical, ±16° at slow and −5.9° at fast, against ±2°. Runs with one block's mismatch switched off at a time split it into a per-lane part of about 1.4° σ (lane buffer input offset, about 6 mV σ, over the bus edge rate of 12 V/ns at typical and 6.5 V/ns at slow) and a part common to all lanes of about 1.1° σ (offsets in vco_buffer and in the 8 GHz latch's clock pair). A 30 % larger 8 GHz latch current did not help at slow, because the clock from vco_buffer shrank to 0.19 V. The next step is a dedicated I and Q bus driver, so that each lane buffer can have a four to nine times larger input pair, and a larger vco_buffer swing at slow.
