# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own simulator processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit c43de51, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints its CPU time in its log rather than as a figure.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up, tests and `make extract` | about 31 s | about 33 s |
| `signoff run -j 6 signoff/healq.toml`, spec group | 1,263 s | |
| `signoff run -j 6 signoff/healq.toml`, faults and the rest | about 238 s | |
| `signoff run -j 6 signoff/healq.toml`, in all | 1,501 s | 8,004 s (7,926 s user, 78 s system) |
| `signoff run -j 6 signoff/healq_crossings.toml` | 71 s | 345 s |
| `signoff run -j 6 signoff/vco_core.toml` | 60 s | 168 s |
| `.ci/run` in all | 1,663 s (27 min 43 s) | 8,550 s (8,463 s user, 88 s system) |

The budget is 35 minutes and 10,800 s on an idle eight-core machine, and this run kept within both. Its host ran the window bench at typical in 6.2 s, about as fast as the host of the runs before commit 2a6c1d7 (6 s); whether it is the same machine was not checked. The runs on commits 2a6c1d7, ea87567 and 95e0d51 ran on a host about 2.3 times slower, with the window bench at 13.4 to 16 s, and took 53 minutes 56 s and 17,232 s, 59 minutes 10 s and 18,699 s, and 64 minutes 19 s and 19,985 s. The earlier runs on the faster host, on commits 72b093c, c19c1e2 and 4108fcb, took 26 minutes 9 s and 8,256 s, 25 minutes 36 s and 8,118 s, and 26 minutes 51 s and 7,991 s. Since then the pump bench's runs of lock_sense in lock and the crossings configuration were added.

The previous runs, before the layout, took 17 minutes 11 s and 5,636 s (commit a7822bf) and 23 minutes 35 s and 7,604 s (commit 83a3e04, the same code). The extracted core carries the core's wire capacitors and the nodes of its drawn resistor segments, so the vco and vco_noise benches took about twice their earlier CPU per corner, and the whole loop about 38 % more.

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 1,181 s | 1,208 s | 1,278 s | each corner | 3,667 s |
| divider | 44 s, samples mean 11.7 s | 45 s | 53 s | each corner and 20 mismatch samples at each | 844 s |
| pfdcp | 246 s, samples mean 42.4 s | 259 s | 254 s | each corner and ten mismatch samples at typical | 1,183 s |
| model | 171 s | 163 s | 163 s | each corner, and again under the fault filter_resistor_half | 498 s, and 534 s under the fault |
| vco | 212 s | 181 s | 161 s | each corner | 554 s |
| vco_noise | 151 s | 154 s | 146 s | each corner | 452 s |
| window | 6 s | 5 s | 5 s | each corner, and again under the fault window_cross_gate | 16 s, and 17 s under the fault |
| logic | 70 s | | | once, and once under the fault window_close_timeout | 144 s |
| fb_count (`signoff/healq_crossings.toml`) | 66 s | 66 s | 68 s | each corner, and at fast_hot_low (69 s) and slow_bcs (70 s) | 339 s |
| core (`signoff/vco_core.toml`) | 52 s | 42 s | 49 s | each corner | 143 s |

The bench figures add up to about 8,390 s. The rest is signoff's own work, the extraction and the tests.

signoff starts the benches in the order of the rows that name them, so the loop bench, whose rows come late in the specification, starts after the oscillator, model, pump and divider runs and their mismatch samples, and its three corners then run side by side and set the spec group's length.

## The loop bench

The whole transistor loop (`healq_top` with each lane loaded by the lane loads' input capacitance) ran at about 5.6 s of CPU per simulated nanosecond on the faster host and 13.6 to 14.0 s on the slower host (run on commit 95e0d51), so one microsecond of it would take one and a half to four hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for about 57 ns only. It runs at most three simulator processes at once.

The parts below come from the run on commit a7822bf, before the layout. With the extracted core the loop bench took 1,243 s at slow.

| Part | Simulated | CPU at slow |
|---|---|---|
| Tuning, oscillator points with amp_ctrl settled at each | 5 ns a run | 50 s |
| Doublet, a 20 mV vctrl step of the oscillator bench deck, with and without the step | 14 ns each | 12 s |
| Lane input, pump current and filter admittance | AC and DC | 19 s |
| Settling run, 100 ps largest step | 0.5 µs | 171 s |
| Pump-off run of the whole loop, one of at most three | 10 ns | 65 s |
| Pump-on runs of the whole loop, shared start | 14 ns | 110 s |
| Pump-on runs, unstepped branch after the fork | 43 ns | 237 s |
| Pump-on runs, stepped branch after the fork | 43 ns | 236 s |
| Total | | 899 s |

## What was cut for the layout and the flow (C1)

The run on commit e44fc45 took 26 minutes 17 s and 8,943 s. A first round of cuts, run on commit a111a52, took 26 minutes 34 s and 7,753 s, and missed both targets of the review. The fault on phase_margin still reran the model bench's own oscillator noise estimate at every corner (317 s of CPU a run under the load of the faults), so the faults took 464 s, and the loop benches ran at 8.4 s per simulated nanosecond at the end of the spec group. The second round moved the noise estimate out of the model bench, which took the run to 17 minutes 11 s and 5,636 s (commit a7822bf). The cuts were:

- The model bench takes the oscillator's noise estimate from `models/osc_noise.json`, which `scripts/osc_noise_table.py` (`make osc-noise`) writes from vco_noise bench runs at every corner. Each entry holds a fingerprint of the corner header, the subcircuits of vco_core, coil, amp_ctrl, vco_buffer and bias_gen, and the estimate's code, and the model bench fails when the fingerprint of its own header and netlist differs, so a change to the oscillator or to the estimate needs the table written again. The model figures at slow were the same to every printed digit as with the estimate run inside the bench (model bench at slow, commit a7822bf). The fault on the loop filter now reruns a model bench of about 125 s. The locked limits name jitter, bandwidth and phase margin all on the model bench, so the noise budget could not move to a bench of its own as the review proposed.
- The window comparator has its own bench (`benches/window.py` and `benches/window.spice`), with the same trips and hysteresis as the pump bench printed to every digit at typical. The fault window_cross_gate reruns that 5 s bench in place of the 80 s pump bench.
- The divider bench starts the amplitude loop at its rest guess and lets the divider run's own slope check move it, in place of a search run that accepted the guess in all 63 runs of the CI run on e44fc45. Every figure was the same at typical and in two samples.
- The pump bench's servo takes its first step at the measured charge gain (1.04 to 1.10 times the pump current), so every servo settles in two runs, and a mismatch sample measures Kvco in band 7 alone. The spur moved by under 0.1 dB.
- The settling run lasts 0.5 µs in place of 1 µs. The last ten cycles read 1.2 to 2.1 ps against 0.02 to 1.6 ps before, and the model agreement moved by under 0.1 percentage point.
- The whole loop has three rest cycles before the step in place of five, which takes 8 ns off the shared start. The stepped and unstepped branches already part at the quiet half-cycle before the step, the latest point they can share, so they could not share more of their start. With this cut and the shorter doublet runs, lock_step and lock_charge moved by under one percentage point (CI runs on e44fc45 and a7822bf).
- The doublet runs stop 12 ns after the step in place of 24 ns. Refitting the CI run's records of every corner over the shorter span moved the gains by under 0.1 % and the time constants by under 4 %.

Some cuts were tried and dropped, because they moved figures. The ISF kick run at a 2.5 ps step saved 50 s of the vco_noise bench but moved the upconverted flicker from -153.1 to -136.5 dBc/Hz. Earlier, a looser step control in the settling run (trtol 2) moved the detector lags by up to 4.8 ps, a 150 or 200 ps largest step there saved nothing, and looser Newton tolerances and KLU did not lower the 3.3 iterations a time point of the whole loop.
