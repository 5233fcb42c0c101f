# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own ngspice processes, which every bench prints as `cpu_s` (the loop bench as its `cpu_*` figures), from the sign-off run of CI in a fresh clone on an eight-core machine that other simulations shared (`signoff run -j 6 signoff/healq.toml`).

## Benches

| Bench | typ | slow | fast | Runs in CI |
|---|---|---|---|---|
| vco | 714 s | 664 s | 522 s | each corner |
| vco_noise | 428 s | 435 s | 435 s | each corner |
| model | 1178 s | 1111 s | 1119 s | each corner, and again at each corner under the fault filter_resistor_half |
| pfdcp | 207 s | 204 s | 201 s | each corner, ten mismatch samples at typical (about 200 s each), and each corner under the fault window_cross_gate |
| divider | 63 s and 790 s for 20 samples | 62 s and 738 s | 65 s and 844 s | each corner and 20 mismatch samples at each |
| loop | 2034 s | 2375 s | 2121 s | each corner |
| logic | about 50 s | | | once, and once under the fault window_close_timeout |

The whole CI run took 78 minutes of wall time and 20,941 s (5.8 hours) of CPU (user and system time of every child, from `/usr/bin/time -v bash .ci/run`), of which `signoff run` took 4,682 s of wall time. The faults took 1,502 s of wall time. The machine also ran two other simulations for part of that time. That is over the 30 minutes and 2.5 CPU-hours that CI may take, so that a machine with two cores would not finish within 120 minutes. The loop bench, the model bench with its fault, and the divider's 60 samples take most of it.

## The loop bench

The whole transistor loop (`healq_top` with its eight lane loads) runs at about 7 s of CPU per simulated nanosecond, so one microsecond of it would take about two hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for 77 ns only: eight cycles at rest and ten after a 100 ps phase step. The bench runs at most two ngspice processes at once.

| Part | Simulated | CPU at typ | CPU at slow | CPU at fast |
|---|---|---|---|---|
| Tuning, oscillator points with amp_ctrl settled at each | 6 ns a run | 153 s | 264 s | 134 s |
| Pump current and filter admittance | DC and AC | 21 s | 35 s | 35 s |
| Settling run | 1 µs | 610 s | 719 s | 598 s |
| Pump-off runs of the whole loop | 10 ns each (13 ns at slow) | 212 s | 199 s | 233 s |
| Stepped run of the whole loop | 77 ns | 521 s (6.8 s/ns) | 603 s (7.5 s/ns) | 565 s (7.4 s/ns) |
| Unstepped run of the whole loop | 77 ns | 517 s | 555 s | 556 s |
| Total | | 2034 s | 2375 s | 2121 s |

The pump-off runs were 10 ns long in that run, and at slow the first feedback edge after reset came at 7 ns, so only one edge fell inside and the bench stopped. They are now 13 ns long, which adds about 30 % to their CPU time. The slow column comes from a single loop bench run with the 13 ns runs (`signoff sim signoff/healq.toml loop --corner slow`), the others from the sign-off run.
