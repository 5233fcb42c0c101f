# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own ngspice processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit 976fd62, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints no CPU time.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up and tests (`make test`, Python environment included) | about 30 s | about 20 s |
| `signoff run -j 6`, spec group | 1,291 s | |
| `signoff run -j 6`, faults | 432 s | |
| `signoff run -j 6`, in all | 1,724 s | 9,214 s |
| `.ci/run` in all | 1,746 s (29 min 6 s) | 9,238 s (9,156 s user, 82 s system) |

The budget is 30 minutes and 9,000 s (2.5 CPU-hours), so that a two-core machine finishes within 120 minutes. The wall time is within it and the CPU time is 238 s (2.6 %) over it. The CPU time of the same bench code moves by up to 15 % from run to run with the load. The loop bench took 4,880 s in the run on commit 758ad5b and 4,163 s in this one, and that whole run took 10,806 s and 33 min 45 s. The second cut's run took 78 minutes and 20,941 s on a machine that other simulations shared.

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 1,354 s | 1,395 s | 1,414 s | each corner | 4,163 s |
| divider | 47 s, samples 16 to 30 s (mean 18 s) | 44 s | 47 s | each corner and 20 mismatch samples at each | 1,215 s |
| model | 286 s | 326 s | 308 s | each corner, and again under the fault filter_resistor_half (245, 284 and 285 s) | 1,734 s |
| vco | 260 s | 254 s | 204 s | each corner | 718 s |
| pfdcp | 67 s, samples 42 to 55 s (mean 46 s) | 80 s | 67 s | each corner, ten mismatch samples at typical, and each corner under the fault window_cross_gate (57, 72 and 59 s) | 856 s |
| vco_noise | 120 s | 119 s | 120 s | each corner | 359 s |
| logic | not printed | | | once, and once under the fault window_close_timeout | about 100 s |

The bench figures add up to 9,045 s. The rest is the logic bench, signoff's own work and the tests.

## The loop bench

The whole transistor loop (`healq_top` with its eight lane loads) runs at about 7 s of CPU per simulated nanosecond, so one microsecond of it would take about two hours a corner. The loop bench therefore settles the loop with a behavioural oscillator and feedback divider fitted at the corner, and runs the whole transistor loop for 69 ns only. It runs at most three ngspice processes at once.

| Part | Simulated | CPU at slow |
|---|---|---|
| Tuning, oscillator points with amp_ctrl settled at each | 5 ns a run | 113 s |
| Pump current and filter admittance | DC and AC | 11 s |
| Settling run, 100 ps largest step | 1 µs | 366 s |
| Pump-off runs of the whole loop, two of at most three | 10 ns each | 142 s |
| Stepped run of the whole loop | 69 ns | 488 s |
| Unstepped run of the whole loop | 69 ns | 503 s |
| Total | | 1,622 s |

The slow column comes from a single loop bench run (`signoff sim signoff/healq.toml loop --corner slow`) with the code of this commit, on a machine that three other bench runs shared for part of the time.

## What was cut, and what is left

Since the second cut the benches search amp_ctrl's rest point from better first guesses (each tracked point starts from the rest point that the run before it points to) and stop by run count, the pump bench sweeps its static points instead of solving each operating point, the model bench runs its 24 bias points in one ngspice process, and the settling run takes a 100 ps largest step in place of 40 ps. Saving the loop's state after the rest cycles and resuming both whole-loop runs from it saved about 140 s a corner, but the resumed run rang at slow, so both runs start from the operating point again (Design failures, "Loop bench, second cut").

The loop bench is 45 % of the run, and its two whole-loop runs are 60 % of that. The next cuts to weigh are fewer devices in the whole-loop runs (the eight lane loads and bias_gen's unused outputs), a resume that does not ring, and a shorter model bench under its fault.
