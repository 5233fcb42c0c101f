# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own simulator processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit e44fc45, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints its CPU time in its log rather than as a figure.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up and tests (`make test`, Python environment included) | about 28 s | about 28 s |
| `signoff run -j 6`, spec group | 1,186 s | |
| `signoff run -j 6`, faults | 363 s | |
| `signoff run -j 6`, in all | 1,549 s | 8,913 s (8,855 s user, 58 s system) |
| `.ci/run` in all | 1,577 s (26 min 17 s) | 8,943 s (8,883 s user, 60 s system) |

The budget is 30 minutes and 9,000 s (2.5 CPU-hours), so that a two-core machine finishes within 120 minutes. The run used 88 % of the wall time and 99.4 % of the CPU time. The CPU time of the same bench code moves by up to 15 % from run to run with the machine's load, and a bench run alone takes less than the same bench inside CI, so the next run may exceed the CPU budget without any change. The second cut's review asks for 24 minutes and 7,500 s before the layout (C1), which is not done yet.

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 1,357 s | 1,322 s | 1,366 s | each corner | 4,045 s |
| divider | 52 s, samples 15 to 25 s (mean 17.1 s) | 51 s | 56 s | each corner and 20 mismatch samples at each | 1,187 s |
| model | 288 s | 287 s | 286 s | each corner, and again under the fault filter_resistor_half (246, 266 and 246 s) | 1,619 s |
| pfdcp | 99 s, samples 43 to 62 s (mean 55.1 s) | 96 s | 101 s | each corner, ten mismatch samples at typical, and each corner under the fault window_cross_gate (79, 87 and 83 s) | 1,096 s |
| vco | 148 s | 130 s | 116 s | each corner | 394 s |
| vco_noise | 128 s | 118 s | 126 s | each corner | 372 s |
| logic | 58 s | | | once, and once under the fault window_close_timeout (52 s) | 110 s |

The bench figures add up to 8,823 s. The rest is signoff's own work and the tests.

Against the second cut's run on commit 60616f6 (8,231 s) the third cut added 327 s to the loop bench (the doublet fit and slower whole-loop branches, less one pump-off run), 295 s to the pump bench (the Kvco runs for the vctrl load, the second servo code and the lock_sense threshold), 40 s to the divider bench, 35 s to the model bench (its doublet runs) and 12 s to the vco bench, and took 4 s off the vco_noise bench. The model bench still runs its own oscillator noise estimate, about 100 s a run.

## The loop bench

The whole transistor loop (`healq_top` with each lane loaded by the lane loads' input capacitance) runs at about 7 s of CPU per simulated nanosecond, so one microsecond of it would take close to two hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for about 69 ns only. It runs at most three simulator processes at once.

| Part | Simulated | CPU at slow |
|---|---|---|
| Tuning, oscillator points with amp_ctrl settled at each | 5 ns a run | 50 s |
| Doublet, a 20 mV vctrl step of the oscillator bench deck, with and without the step | 26 ns each | 23 s |
| Lane input, pump current and filter admittance | AC and DC | 24 s |
| Settling run, 100 ps largest step | 1 µs | 387 s |
| Pump-off run of the whole loop, one of at most three | 10 ns | 71 s |
| Pump-on runs of the whole loop, shared start | 26 ns | 186 s |
| Pump-on runs, unstepped branch after the fork | 43 ns | 291 s |
| Pump-on runs, stepped branch after the fork | 43 ns | 290 s |
| Total | | 1,322 s |

The slow column comes from the CI run on commit e44fc45, at 6.8 s of CPU per simulated nanosecond of the whole loop (6.3 s on commit 60616f6).

## What was cut, and what is left

Since the second cut the benches search amp_ctrl's rest point from better first guesses and stop by run count, the pump bench sweeps its static points instead of solving each operating point, the model bench runs its 24 bias points in one ngspice process, and the settling run takes a 100 ps largest step in place of 40 ps.

The third round took the run from 9,238 s on commit 976fd62 to 8,231 s. Every transient of the oscillator bench deck, which the vco bench, the model bench's tuning, the loop bench's tuning and the pump bench's Kvco runs share, takes bias_gen's output currents as current sources, set from an operating point of the same deck with bias_gen in place. bias_gen is half of that deck's transistors, so a run takes half the CPU, and at typical every vco figure stayed within 0.05 % (vco bench at typical: 260 s in the CI run on 976fd62, 135 s in a run of that bench alone with the change, 138 s in this CI run). The stepped and unstepped whole-loop runs share one transient up to the quiet half-cycle before the step, where it is forked in memory (`healq/spice_fork.py`), so their common 21 to 26 ns are simulated once. The loop's lanes carry the lane loads' input capacitance, measured at the corner, in place of the receivers, whose 32 transistors and 24 resistor models took 11 % of the device load time in a 10 ns pump-off run. The quadrature samples leave out the 250 MHz dividers after the feedback chain's converter, a fifth of each sample's divider run (14.1 s against 11.2 s for one sample deck run by hand, with the same quadrature error to 0.0001°). The loop's tuning points take the oscillator bench's 2.5 ps step, so one pump-off run now often suffices.

Some cuts were tried and dropped, because they moved figures. A looser step control in the settling run (trtol 2 instead of 1) saved 28 % of its CPU but moved the detector lags by up to 4.8 ps and model_error_pct from 11.5 to 13.1 %. A 150 or 200 ps largest step saved nothing, because the edges of lock_sense's 16-inverter delay line and the detector's reset set most of its 36,000 time points. A 2.5 ps step in the ISF run moved the varactor gate sensitivity from -431 to -291 MHz/V, and shorter warm-up, gate hold or kick spacing there moved the gate or tail sensitivity by 2 to 7 %. Looser Newton tolerances and KLU did not lower the 3.3 iterations a time point of the whole loop. The oscillator ISF runs (about 130 s a corner, in the vco_noise bench and again in the model bench) and the settling run (about 350 s a corner) are now the largest parts that no cut has reached.
