# Simulation time of the whole loop

The whole transistor loop (`healq_top` with its eight lane loads) was timed in the loop bench's two whole-loop runs, one ngspice thread each, with a 2.5 ps maximum step, on an eight-core machine that other simulations shared. The CPU time is that of the ngspice process.

| Corner | Pump off, 12 ns | Pump on, about 52 ns |
|---|---|---|
| typ | 16.4 s/ns | 13.7 s/ns |
| slow | 13.8 s/ns | 12.4 s/ns |
| fast | 14.5 s/ns | 13.9 s/ns |

The figures come from the loop bench runs at each corner (`signoff sim signoff/healq.toml loop --corner CORNER`, schematic) on the current circuits. At about 14 s per nanosecond, one microsecond of the whole loop takes about four hours of CPU a corner, far past the 30 minutes that one run may take. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner (about 560 s of CPU for 0.6 µs), and runs the whole transistor loop for ten reference cycles only. A whole loop of one loop bench takes about 25 minutes a corner in all.
