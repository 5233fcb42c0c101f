# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own simulator processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit 60616f6, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints its CPU time in its log rather than as a figure.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up and tests (`make test`, Python environment included) | about 20 s | about 20 s |
| `signoff run -j 6`, spec group | 1,173 s | |
| `signoff run -j 6`, faults | 419 s | |
| `signoff run -j 6`, in all | 1,592 s | 8,211 s (8,128 s user, 82 s system) |
| `.ci/run` in all | 1,611 s (26 min 51 s) | 8,231 s (8,147 s user, 84 s system) |

The budget is 30 minutes and 9,000 s (2.5 CPU-hours), so that a two-core machine finishes within 120 minutes. The run used 90 % of the wall time and 91 % of the CPU time. The CPU time of the same bench code moves by up to 15 % from run to run with the machine's load, and a bench run alone takes less than the same bench inside CI (the model bench's tuning took 49 s alone at typical and 82 s in CI).

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 1,171 s | 1,256 s | 1,291 s | each corner | 3,718 s |
| divider | 51 s, samples 14 to 27 s (mean 16.6 s) | 50 s | 48 s | each corner and 20 mismatch samples at each | 1,147 s |
| model | 269 s | 293 s | 277 s | each corner, and again under the fault filter_resistor_half (252, 268 and 226 s) | 1,584 s |
| pfdcp | 52 s, samples 35 to 56 s (mean 43.8 s) | 66 s | 56 s | each corner, ten mismatch samples at typical, and each corner under the fault window_cross_gate (59, 72 and 58 s) | 801 s |
| vco | 138 s | 136 s | 108 s | each corner | 382 s |
| vco_noise | 127 s | 123 s | 125 s | each corner | 376 s |
| logic | 54 s | | | once, and once under the fault window_close_timeout | about 110 s |

The bench figures add up to 8,118 s. The rest is signoff's own work and the tests.

## The loop bench

The whole transistor loop (`healq_top` with each lane loaded by the lane loads' input capacitance) runs at about 6.3 s of CPU per simulated nanosecond, so one microsecond of it would take close to two hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for about 69 ns only. It runs at most three simulator processes at once.

| Part | Simulated | CPU at slow |
|---|---|---|
| Tuning, oscillator points with amp_ctrl settled at each | 5 ns a run | 54 s |
| Lane input, pump current and filter admittance | AC and DC | 27 s |
| Settling run, 100 ps largest step | 1 µs | 346 s |
| Pump-off runs of the whole loop, one or two of at most three | 10 ns each | 125 s |
| Pump-on runs of the whole loop, shared start | 26 ns | 168 s |
| Pump-on runs, unstepped branch after the fork | 43 ns | 264 s |
| Pump-on runs, stepped branch after the fork | 43 ns | 272 s |
| Total | | 1,256 s |

The slow column comes from the CI run on commit 60616f6.

## What was cut, and what is left

Since the second cut the benches search amp_ctrl's rest point from better first guesses and stop by run count, the pump bench sweeps its static points instead of solving each operating point, the model bench runs its 24 bias points in one ngspice process, and the settling run takes a 100 ps largest step in place of 40 ps.

The third round took the run from 9,238 s on commit 976fd62 to 8,231 s. Every transient of the oscillator bench deck, which the vco bench, the model bench's tuning, the loop bench's tuning and the pump bench's Kvco runs share, takes bias_gen's output currents as current sources, set from an operating point of the same deck with bias_gen in place. bias_gen is half of that deck's transistors, so a run takes half the CPU, and at typical every vco figure stayed within 0.05 % (vco bench at typical: 260 s in the CI run on 976fd62, 135 s in a run of that bench alone with the change, 138 s in this CI run). The stepped and unstepped whole-loop runs share one transient up to the quiet half-cycle before the step, where it is forked in memory (`healq/spice_fork.py`), so their common 21 to 26 ns are simulated once. The loop's lanes carry the lane loads' input capacitance, measured at the corner, in place of the receivers, whose 32 transistors and 24 resistor models took 11 % of the device load time in a 10 ns pump-off run. The quadrature samples leave out the 250 MHz dividers after the feedback chain's converter, a fifth of each sample's divider run (14.1 s against 11.2 s for one sample deck run by hand, with the same quadrature error to 0.0001°). The loop's tuning points take the oscillator bench's 2.5 ps step, so one pump-off run now often suffices.

Some cuts were tried and dropped, because they moved figures. A looser step control in the settling run (trtol 2 instead of 1) saved 28 % of its CPU but moved the detector lags by up to 4.8 ps and model_error_pct from 11.5 to 13.1 %. A 150 or 200 ps largest step saved nothing, because the edges of lock_sense's 16-inverter delay line and the detector's reset set most of its 36,000 time points. A 2.5 ps step in the ISF run moved the varactor gate sensitivity from -431 to -291 MHz/V, and shorter warm-up, gate hold or kick spacing there moved the gate or tail sensitivity by 2 to 7 %. Looser Newton tolerances and KLU did not lower the 3.3 iterations a time point of the whole loop. The oscillator ISF runs (about 130 s a corner, in the vco_noise bench and again in the model bench) and the settling run (about 350 s a corner) are now the largest parts that no cut has reached.
