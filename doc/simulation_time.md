# Simulation time

Every ngspice run has one thread. The CPU time below is that of each bench's own ngspice processes, which every bench prints as `cpu_s`. It comes from one run of `.ci/run` in a fresh clone on commit 758ad5b, on an eight-core machine that nothing else used, timed with `/usr/bin/time -v bash .ci/run`. The logic bench prints no CPU time.

## Whole run

| Part | Wall time | CPU time |
|---|---|---|
| Set-up and tests (`make test`, Python environment included) | about 30 s | about 30 s |
| `signoff run -j 6`, spec group | 1,537 s | |
| `signoff run -j 6`, faults | 457 s | |
| `signoff run -j 6`, in all | 1,995 s | 10,774 s |
| `.ci/run` in all | 2,025 s (33 min 45 s) | 10,806 s (10,706 s user, 100 s system) |

The budget is 30 minutes and 9,000 s (2.5 CPU-hours), so that a two-core machine finishes within 120 minutes. This run is 3.8 minutes and 1,806 s over it. The second cut's run took 78 minutes and 20,941 s on a machine that other simulations shared.

## Benches

| Bench | typ | slow | fast | Runs in CI | CPU in CI |
|---|---|---|---|---|---|
| loop | 1,618 s | 1,602 s | 1,661 s | each corner | 4,880 s |
| divider | 64 s, samples 17 to 51 s (mean 23 s) | 66 s | 60 s | each corner and 20 mismatch samples at each | 1,559 s |
| model | 310 s | 356 s | 343 s | each corner, and again under the fault filter_resistor_half (263, 302 and 295 s) | 1,870 s |
| vco | 306 s | 298 s | 259 s | each corner | 863 s |
| pfdcp | 68 s, samples 42 to 63 s (mean 50 s) | 102 s | 86 s | each corner, ten mismatch samples at typical, and each corner under the fault window_cross_gate (55, 74 and 74 s) | 953 s |
| vco_noise | 144 s | 141 s | 143 s | each corner | 429 s |
| logic | not printed | | | once, and once under the fault window_close_timeout | about 100 s |

The bench figures add up to 10,554 s. The rest is the logic bench, signoff's own work and the tests.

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

Since the second cut the benches search amp_ctrl's rest point from better first guesses and stop by run count, the pump bench sweeps its static points instead of solving each operating point, the model bench runs its 24 bias points in one ngspice process, and the settling run takes a 100 ps largest step in place of 40 ps. Saving the loop's state after the rest cycles and resuming both whole-loop runs from it saved about 140 s a corner, but the resumed run rang at slow, so both runs start from the operating point again (Design failures, "Loop bench, second cut").

The loop bench is 45 % of the run, and its two whole-loop runs are 60 % of that. The next cuts to weigh are fewer devices in the whole-loop runs (the eight lane loads and bias_gen's unused outputs), a resume that does not ring, and a shorter model bench under its fault.
