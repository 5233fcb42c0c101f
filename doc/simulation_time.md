# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own simulator processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit a7822bf, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints its CPU time in its log rather than as a figure.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up and tests (`make test`, Python environment included) | about 25 s | about 25 s |
| `signoff run -j 6`, spec group | 837 s | |
| `signoff run -j 6`, faults | 168 s | |
| `signoff run -j 6`, in all | 1,005 s | 5,609 s (5,574 s user, 35 s system) |
| `.ci/run` in all | 1,031 s (17 min 11 s) | 5,636 s (5,600 s user, 36 s system) |

The budget is 30 minutes and 9,000 s (2.5 CPU-hours), so that a two-core machine finishes within 120 minutes, and the second cut's review asks for at most 24 minutes and 7,500 s before the oscillator layout and the logic flow are added (C1). The run used 57 % of the wall time and 63 % of the CPU time of the budget, and 72 % and 75 % of the review's target. The CPU time of the same bench code moves by up to 30 % with the machine's load, because the benches then share caches and memory: the whole loop ran at 5.6 to 5.8 s of CPU per simulated nanosecond in this run and at 7.6 to 8.4 s in the run on commit a111a52, where all three loop benches and their nine simulator processes ran at once at the end.

A second run of `.ci/run` in a fresh clone on commit 83a3e04, which differs from a7822bf in docs alone, took 23 minutes 35 s and 7,604 s of CPU (7,549 s user, 56 s system) on the same machine with no other work running. Its spec group took 1,094 s and its faults 295 s, the loop bench 3,640 s (7.1 to 7.4 s per simulated nanosecond of the whole loop), the divider bench 1,184 s and the pump bench 672 s. The same code thus took 35 % more CPU and 37 % more wall time from one run to the next, which points at the host rather than the project. That run met the review's 24 minutes but was 1.4 % over its 7,500 s, and both runs met the budget of 30 minutes and 9,000 s.

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 883 s | 899 s | 915 s | each corner | 2,697 s |
| divider | 45 s, samples 10 to 12 s (mean 10.3 s) | 43 s | 44 s | each corner and 20 mismatch samples at each | 751 s |
| pfdcp | 72 s, samples 29 to 41 s (mean 32.3 s) | 81 s | 72 s | each corner and ten mismatch samples at typical | 548 s |
| model | 126 s | 131 s | 123 s | each corner, and again under the fault filter_resistor_half (123, 127 and 120 s) | 750 s |
| vco | 124 s | 108 s | 99 s | each corner | 331 s |
| vco_noise | 99 s | 98 s | 103 s | each corner | 300 s |
| window | 6 s | 4 s | 5 s | each corner, and again under the fault window_cross_gate (4 to 5 s) | 28 s |
| logic | 63 s | | | once, and once under the fault window_close_timeout | about 125 s |

The bench figures add up to about 5,530 s. The rest is signoff's own work and the tests.

signoff starts the benches in the order of the rows that name them, so the loop bench, whose rows come late in the specification, started 346 s into the spec group, after the oscillator, model, pump and divider runs and their mismatch samples. Its three corners then ran side by side for about eight minutes and set the spec group's length.

## The loop bench

The whole transistor loop (`healq_top` with each lane loaded by the lane loads' input capacitance) runs at about 5.6 s of CPU per simulated nanosecond, so one microsecond of it would take an hour and a half a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for about 57 ns only. It runs at most three simulator processes at once.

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

The run on commit e44fc45 took 26 minutes 17 s and 8,943 s. A first round of cuts, run on commit a111a52, took 26 minutes 34 s and 7,753 s, and missed both targets of the review. The fault on phase_margin still reran the model bench's own oscillator noise estimate at every corner (317 s of CPU a run under the load of the faults), so the faults took 464 s, and the loop benches ran at 8.4 s per simulated nanosecond at the end of the spec group. The second round moved the noise estimate out of the model bench, which took the run to the figures above. The cuts were:

- The model bench takes the oscillator's noise estimate from `models/osc_noise.json`, which `scripts/osc_noise_table.py` (`make osc-noise`) writes from vco_noise bench runs at every corner. Each entry holds a fingerprint of the corner header, the subcircuits of vco_core, coil, amp_ctrl, vco_buffer and bias_gen, and the estimate's code, and the model bench fails when the fingerprint of its own header and netlist differs, so a change to the oscillator or to the estimate needs the table written again. The model figures at slow were the same to every printed digit as with the estimate run inside the bench (model bench at slow, commit a7822bf). The fault on the loop filter now reruns a model bench of about 125 s. The locked limits name jitter, bandwidth and phase margin all on the model bench, so the noise budget could not move to a bench of its own as the review proposed.
- The window comparator has its own bench (`benches/window.py` and `benches/window.spice`), with the same trips and hysteresis as the pump bench printed to every digit at typical. The fault window_cross_gate reruns that 5 s bench in place of the 80 s pump bench.
- The divider bench starts the amplitude loop at its rest guess and lets the divider run's own slope check move it, in place of a search run that accepted the guess in all 63 runs of the CI run on e44fc45. Every figure was the same at typical and in two samples.
- The pump bench's servo takes its first step at the measured charge gain (1.04 to 1.10 times the pump current), so every servo settles in two runs, and a mismatch sample measures Kvco in band 7 alone. The spur moved by under 0.1 dB.
- The settling run lasts 0.5 µs in place of 1 µs. The last ten cycles read 1.2 to 2.1 ps against 0.02 to 1.6 ps before, and the model agreement moved by under 0.1 percentage point.
- The whole loop has three rest cycles before the step in place of five, which takes 8 ns off the shared start. The stepped and unstepped branches already part at the quiet half-cycle before the step, the latest point they can share, so they could not share more of their start. With this cut and the shorter doublet runs, lock_step and lock_charge moved by under one percentage point (CI runs on e44fc45 and a7822bf).
- The doublet runs stop 12 ns after the step in place of 24 ns. Refitting the CI run's records of every corner over the shorter span moved the gains by under 0.1 % and the time constants by under 4 %.

Some cuts were tried and dropped, because they moved figures. The ISF kick run at a 2.5 ps step saved 50 s of the vco_noise bench but moved the upconverted flicker from -153.1 to -136.5 dBc/Hz. Earlier, a looser step control in the settling run (trtol 2) moved the detector lags by up to 4.8 ps, a 150 or 200 ps largest step there saved nothing, and looser Newton tolerances and KLU did not lower the 3.3 iterations a time point of the whole loop.
