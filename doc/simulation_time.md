# Simulation time of the loop bench

The whole transistor loop (`healq_top` with its eight lane loads) runs at about 7 s of CPU per simulated nanosecond, so one microsecond of it would take about two hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for 77 ns only: eight cycles at rest and ten after a 100 ps phase step.

Every ngspice run has one thread, and the bench runs at most two at once. The settling run goes on beside the pump-off runs and the stepped run, and the unstepped run follows the settling run. The CPU time of each part is that of its own ngspice processes, which the bench prints as the `cpu_*` figures.

| Part | Simulated | CPU at typ |
|---|---|---|
| Tuning, twelve oscillator points with amp_ctrl settled at each | 6 ns a run | 161 s |
| Pump current and filter admittance | DC and AC | 26 s |
| Settling run | 1 µs | 730 s |
| Pump-off runs of the whole loop (three in this run) | 10 ns each | 288 s |
| Stepped run of the whole loop | 77 ns | 539 s (7.0 s/ns) |
| Unstepped run of the whole loop | 77 ns | 510 s (6.6 s/ns) |
| Total | | 2254 s |

The figures come from one loop bench run at the typical corner (`signoff sim signoff/healq.toml loop --corner typ`, schematic) that took 24 minutes of wall time. Other simulations shared the eight cores (load average 8 to 18), which slows each run. On the first-cut circuits with a lighter load the same runs took 384 s for the settling run and 382 s for a stepped run (5.0 s/ns). The slow and fast corners were not timed.
