# healq_ctrl

healq_ctrl is the start-up, calibration and supervision logic of the Healq PLL. It runs on clk_ref4, the reference divided by four (61 to 64 MHz), and counts clk_fb4, the oscillator divided by 128, in its own clock domain. At lock both clocks run at the same rate, so a window of N clk_ref4 cycles counts N clk_fb4 edges and one count is 1/N of the oscillator frequency. The RTL is in `rtl/`, with `healq_ctrl.sv` as the top and one file for each submodule.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref4 | in | 1 | logic clock, reference divided by four |
| clk_fb4 | in | 1 | feedback divided by four, counted only, asynchronous to clk_ref4 |
| rst_n | in | 1 | asynchronous reset, active low. Each clock domain enters reset at once and leaves it through its own two-flop synchroniser, so registers accept writes from the third rising clk_ref4 edge after rst_n rises |
| vctrl_hi, vctrl_lo | in | 1 each | window_cmp outputs, asynchronous |
| wide | in | 1 | sticky lock_sense flag, asynchronous |
| reg_addr | in | 3 | register address |
| reg_write | in | 1 | write strobe, sampled on the rising clk_ref4 edge |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, registered, valid one cycle after reg_addr |
| bias_en | out | 1 | bias_gen enable, which also starts amp_ctrl and the oscillator. High in every state but off |
| band | out | 3 | oscillator band, band 0 lowest in frequency |
| hold | out | 1 | vctrl_ref holds vctrl at vmid |
| gain | out | 1 | vctrl_ref holds vctrl at a gain tap |
| gain_up | out | 1 | selects the upper gain tap (vmid + 0.12·vdd/1.2) rather than the lower |
| cp_en | out | 1 | charge pump enable |
| icp | out | 3 | pump current code |
| wide_clear | out | 1 | clears lock_sense |
| lane_en | out | 4 | lane buffer enables, low while bias_en is low |
| locked | out | 1 | lock indication |
| cal_fail | out | 1 | calibration or lock has failed, and the loop is parked |
| drift | out | 1 | debounced drift flag |

hold, gain and gain_up are single-ended. The complements that vctrl_ref needs (holdb, gainb) are made by kit inverters at the analog boundary.

## Start-up and calibration

After reset is released the sequencer runs the steps below. The times are for a 250 MHz reference (16 ns clk_ref4 cycle), and W is the amplitude wait in cycles (80000 at reset, 1.28 ms).

| Step | What happens | Length |
|---|---|---|
| Bias | bias_en rises, everything else stays off while amp_ctrl brings the tank amplitude up | W cycles, at least 64 |
| Coarse search | hold at vmid, pump off, band starts at 4. A successive approximation sets each band bit in turn and clears it when the count exceeds 256 | 3 × (96 + 256) cycles |
| Fine search | the two bands around the coarse result are counted again, each after the amplitude has settled in its band, and the one nearer vmid in vctrl is kept (see below) | 2 × (W + 1024) cycles |
| Band check | cal_fail if the kept band's count error exceeds the error limit (12 counts of 1024 by default) | |
| Gain at vmid | count at vmid in the kept band once the amplitude has settled | W + 4096 cycles |
| Gain at the tap | gain tap on the lock point's side, which is the upper tap when the vmid count was below 4096 | 96 + 4096 cycles |
| Pump code | Kvco count = tap count minus vmid count on that side. The code whose Kvco count times current is nearest the gain target is chosen | 16 cycles |
| Close | once the window engine is idle, hold and gain low, pump on, lock_sense cleared | |

Every change of band, hold or gain is followed by 96 cycles (1.5 µs) before a count starts. Each window adds about six cycles for its handshake. With the reset value of the amplitude wait the logic bench locks 5.32 ms after reset at 250 MHz (logic bench, no corner, model, case amplitude_wait).

### Choosing between the two fine bands

The band below the target locks above vmid and the band above it locks below, and the tuning slope differs from one side of vmid to the other. The search therefore divides each band's count error by the slope on the side where that band will lock, and keeps the band with the smaller result, which is the one whose lock point lies nearer vmid in vctrl. The slopes enter as their ratio, the slope ratio field of the search limits register (slope above vmid over slope below, in 1/64). When both counts lie on the same side of the target the ratio cancels and the smaller count error wins. A tie goes to the lower band.

With the typical curves the ratio is 62/64, so it decides only between counts that are equal or nearly so. At 243.75 MHz, for example, bands 1 and 2 lie 5.95 and 5.85 counts from the target, and the search now keeps band 2 (lock point 47 mV below vmid) where it used to keep band 1 (50 mV above). Write a value measured at your corner if the curves there are less even.

### Waiting for the amplitude

amp_ctrl crosses over at 1 to 4 kHz, so the tank amplitude takes up to 1 ms to come within 1 % of rest after enable. A band step moves the open-loop amplitude by 2 to 3 %, and the tank turns amplitude into frequency, so a fine count taken before amp_ctrl has settled again is biased by 1 to 4 MHz. The sequencer therefore waits W cycles in four places: after bias_en rises, before each of the two fine windows, and before the vmid window of the gain calibration. Each wait runs from the same point as the 96-cycle settle (the band change, or the end of the previous window), so the longer of the two applies. The coarse windows do not wait, because one coarse count is 31 MHz. The tap window does not wait either, because the band is unchanged by then.

W is set by the amplitude wait register in steps of 16 cycles. The reset value of 5000 gives 80000 cycles, which is 1.25 ms at the fastest clk_ref4 (64.06 MHz, from a 256.25 MHz reference) and 1.31 ms at the slowest, so it covers the 1 ms settling with 25 % to spare. A search after loss of lock or on request waits three times (3.84 ms at 250 MHz), because it skips only the bias step. If amp_ctrl settles more slowly at a corner, write a larger value (up to 65535, about 16 ms). A value below 6 leaves only the 96-cycle settle.

The gain calibration raises cal_fail when a gain window times out, when the Kvco count is zero or negative, or when the best code still misses the gain target by more than a quarter. A quarter lets the end codes serve Kvco counts from 22 to 81. The highest count met so far is 74 on code 0 (model bench at fast, 125 °C, band 7), where the model gives 6.23 MHz of bandwidth and 60.7° of phase margin. The pump code changes only while the pump is off, and the band changes only while the pump is off.

## Lock and loss of lock

With the loop closed, the logic counts 256-cycle windows back to back and clears lock_sense at the start of each.

- Lock is declared after two successive windows within one count of 256 with no wide pulse.
- A loop that has not locked within 16 windows (about 67 µs) has failed to lock. The first failure starts a new search. A second failure raises cal_fail.
- In lock, a window more than two counts from 256, or a wide pulse in four successive windows, is a loss of lock. A loop that slips slowly stays within two counts, so the wide pulses are what catch it.
- After a loss of lock with the drift flag set, a new search starts at once. If that search picks the band that was lost and the loop then fails to lock, cal_fail rises without a further search.
- After a loss of lock with the drift flag low, the loop stays closed and the 16-window lock timeout applies. If the drift flag rises before the loop has locked again, the search starts at once, as it does for a flag present at the loss.

While cal_fail is high the loop is parked with hold at vmid and the pump off, and the band is left where the search put it. A write of the search bit, or a disable and enable, starts again and clears cal_fail. A disable also clears the retry and every record of a loss, so the next start gets its own two searches.

## Drift monitor

vctrl_hi and vctrl_lo are synchronised, and the drift flag follows their OR once it has held for 64 cycles (about 1 µs). In lock the flag changes nothing. It is reported in status and only decides whether a loss of lock starts a search.

## Clock domains

Each domain has its own reset synchroniser, asserted with rst_n and released on two edges of its own clock, so every flop of a domain leaves reset on the same edge. bias_en is also set again on every cycle with enable high, so a flop that left reset a cycle late cannot leave the bias off. The clk_fb4 domain holds its reset synchroniser, a two-flop synchroniser for the window request, the 14-bit counter and its acknowledge. Each window is a four-phase handshake. The clk_ref4 side waits for the acknowledge to be low, raises the request for the window length, waits for the acknowledge to rise and fall, and then reads the count. Each of the three waits times out after two window lengths and returns a count of 0, so a stopped clk_fb4 can never hang the sequencer.

| Crossing | From | To | Scheme |
|---|---|---|---|
| window request | clk_ref4 | clk_fb4 | two flops |
| acknowledge | clk_fb4 | clk_ref4 | two flops |
| count bus | clk_fb4 | clk_ref4 | held still by the handshake, read only after the acknowledge falls |
| vctrl_hi, vctrl_lo, wide | analog | clk_ref4 | two flops each |

The count bus needs a bounded-delay exception rather than a timed path in the flow. clk_ref4 is constrained at 15.6 ns and clk_fb4 is asynchronous to it.

## Registers

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read, write | 0x00f1 | [0] enable, [1] fixed band, [2] fixed code, [3] search (write 1, reads 0), [7:4] lane enables |
| 1 | override | read, write | 0x0034 | [2:0] band, [6:4] pump code |
| 2 | status | read | 0x0340 | [0] locked, [1] searching, [2] cal_fail, [3] drift, [6:4] band, [10:8] pump code, [15:12] state |
| 3 | count | read | 0 | [13:0] count of the last window |
| 4 | kvco | read | 0 | [13:0] Kvco count of the last gain calibration, two's complement |
| 5 | search limits | read, write | 0x3e0c | [5:0] error limit, the largest band error accepted, in counts of a 1024-cycle window. [15:8] slope ratio, the tuning slope above vmid over the slope below, in 1/64 |
| 6 | gain target | read, write | 7188 | [15:0] Kvco count times pump current in µA |
| 7 | amplitude wait | read, write | 5000 | [15:0] wait for amp_ctrl in steps of 16 clk_ref4 cycles |

With the fixed band bit set, the search is skipped and the override band is used. With the fixed code bit set, the gain calibration is skipped and the override code is used. Both take effect at once while the pump is off:

- The pump code follows the override code in every state with the pump off, so a fixed code set during a search or a gain calibration closes the loop with the override code, and the gain calibration's own pick and verdict are dropped.
- A fixed band set during a search or a gain calibration, or a new override band written while the bit is set, starts the sequence again at the search start, which moves to the override band.

While the pump is on (locking or locked), a new fixed band or code takes effect at the next search, which the search bit starts. The pump code and the band never change with the pump on. Clearing enable turns off the bias, the pump and the lanes, clears the retry and loss records, and returns to the first step when enable is set again.

The error limit is half the largest band step plus one count. The default of 12 covers steps up to about 170 MHz near 8 GHz, and the typical block runs give 8 (largest step 107 MHz). The slope ratio's reset value of 62 comes from the same runs (see Block models). The logic bench loads the generated error limit and slope ratio as reset values, so it reads 0x3e08 there. The gain target is 150 µA times the count of 780 MHz/V over the 0.12 V tap at 8 GHz, which is the loop gain of the Healq architecture plan (Loop dynamics).

| State code | Name | State code | Name |
|---|---|---|---|
| 0 | off | 8 | vmid count |
| 1 | bias | 9 | tap settle |
| 2 | search start | 10 | tap count |
| 3 | coarse settle | 11 | pump code |
| 4 | coarse count | 12 | close |
| 5 | fine settle | 13 | locking |
| 6 | fine count | 14 | locked |
| 7 | vmid settle | 15 | failed (cal_fail) |

## Block models

The logic bench wraps healq_ctrl in real-number models of the analog blocks, in `models/`. Each model checks its own inputs with assertions, and every failed assertion counts as a bench failure.

| Model | Behaviour | Assertions |
|---|---|---|
| healq_vco_model | frequency from band, vctrl and temperature, quadratic in vctrl about vmid, interpolated between the cold and hot curves, plus the tank amplitude's error times an AM-to-FM gain. Starts 0.5 µs after bias_en. The testbench can scale the curve above vmid alone (`upper_scale`) | band known, vctrl within the supply, temperature within the data, amplitude time scale positive |
| healq_fb_divider_model | integrates the oscillator phase and gives fb (fosc/32) and clk_fb4 (fosc/128) | each fb period is 28 to 36 oscillator cycles |
| healq_ref_divider_model | clk_ref4 = fref/4 | |
| healq_pfd_model | tristate detector with the measured up/down overlap | |
| healq_pump_filter_model | pump current per code with up/down mismatch and a roll-off near each rail, R, C1 and C2 solved exactly between events, vctrl_ref holding vctrl at vmid or a gain tap | hold and gain never together, pump code steady while the pump is on |
| healq_window_cmp_model | trips at vlo and vhi, each with its own hysteresis | never both outputs high |
| healq_lock_sense_model | sets wide when up or dn is still high WIDE_PS after it rose (lock_sense's pulse threshold from the pump bench), cleared by wide_clear | |
| healq_loop_model | the loop around healq_ctrl | band steady while the pump is on |

### Amplitude settling

The oscillator model carries amp_ctrl as a first-order loop. When the oscillator starts, the amplitude starts at zero and rises toward its rest value with the loop's time constant. At every band change it first moves by the open-loop change times the number of band steps, because the loop's integrator holds the tail current through the step, and then settles back with the same time constant. The frequency moves by the AM-to-FM gain times the amplitude's error. Right after a single band step that is 4 MHz, or half a count of a fine window, and as the oscillator starts it is 160 MHz, which misleads even the coarse search.

The parameters are `parameter real` values of `healq_vco_model`. They are the figures of the Healq architecture plan (Frequency plan and tuning) and stand until the vco and vco_noise benches measure them at each corner.

| Parameter | Value | Meaning |
|---|---|---|
| AMPLITUDE_V | 0.8 V | rest amplitude, differential peak |
| AMPLITUDE_TAU_PS | 79.6 µs | crossover at 1 to 4 kHz over the corners, 2 kHz taken for typical, so 1 % is reached 0.37 ms after the start |
| AMPLITUDE_START | 0 | amplitude as the oscillator starts, as a share of rest |
| AMPLITUDE_BAND | 0.025 | open-loop change for one band step, 2 to 3 % |
| AM_FM_HZ_PER_V | -200 MHz/V | up to 4 MHz of fine-count bias from a band step, with the sign of the tail current's effect (more swing, lower frequency) |

The amplitude is stepped every 10 ns. The testbench scales the time constant at run time (`amplitude_time_scale`).

The parameters are a SystemVerilog package, `healq_corner_pkg`, that `healq/model_params.py` writes from a JSON file of block figures:

```
python3 -m healq.model_params FIGURES.json healq_corner_pkg.sv
```

The JSON holds the supply, the tuning at vlo, vmid and vhi for every band at both temperature ends, the pump current of each code, its mismatch and headroom, the filter, each comparator's trip and hysteresis, the lock_sense width, the detector overlap, the hold gate resistance and the gain target. The writer fits each tuning curve, derives the error limit from the largest band step and the slope ratio from the fitted slopes, and refuses a file with a missing, non-numeric or out-of-order figure. The slope on each side is the mean over the span of half the largest band step from vmid, because that is where the two candidates of a close choice lock, averaged over every band and both temperature ends.

### Where the typical parameters come from

The logic bench uses `models/model_typ.json`, which `scripts/model_params_typ.py` writes from block runs at typ:

```
build/venv/bin/python scripts/model_params_typ.py
```

The script runs the vco, model and pfdcp benches one after another with `signoff sim signoff/healq.toml BENCH --corner typ --out build/params/BENCH` (the pfdcp bench with `--samples 0`), reads the `name = number` figures of each run's command.log, and writes the file with the commit it ran on, the runs and the source of every figure. A run whose rows miss is still read, but a missing figure, a figure printed twice or a line that does not parse stops the script. With `--no-run` it reads the logs already in `build/params` and says so in the file. The runs take about 8 CPU-minutes (vco 124 s, model 270 s, pfdcp 104 s of simulator CPU on commit 400dc9d).

| Figure | Bench | Source |
|---|---|---|
| tuning | vco | every band at vlo, vmid and vhi at 25 °C, moved at each temperature end by that band's own change at vmid |
| pump current of each code, mismatch | pfdcp | icp_code0_ua to icp_code7_ua at vmid, mismatch_pct |
| filter R | pfdcp | filter_r_kohm at 25 °C |
| filter C1, C2, other capacitance on vctrl | model | mean of -40 and 125 °C |
| comparator trips and hysteresis | pfdcp | hi and lo assert and release points |
| lock_sense width | pfdcp | lock_sense_threshold_ps |
| detector overlap | model | pump_overlap_ps |

Three values are not measured and the file says so. The pump headroom (0.2 V) is assumed, because no bench sweeps the pump to the rails, and the pfdcp bench's currents at vlo and vhi lie within 0.8 % of the current at vmid. The hold gate resistance (2 kΩ) is assumed. The gain target is the Healq architecture plan's design target (Loop dynamics). Run the script again whenever a block changes, and commit the file with the change. `tests/cases/model_typed.json` is an older hand-typed set that the parameter writer's tests keep as a known input.

Note that the tuning model is quadratic in vctrl and is extrapolated beyond vlo and vhi, so with the typical curves every band reaches about 500 MHz beyond its vmid frequency at the rail. The cases that push a band to the rail (slipping) therefore leave the customer's reference range.

## Logic bench

Run it with

```
make logic
```

which is `signoff sim signoff/healq.toml logic --corner typ`. The script `benches/logic.py` writes the parameter package, builds the Verilator bench (`tb/healq_ctrl_tb.sv`) with two build jobs, runs each case as its own process, and then runs the Icarus reset test (`tb/healq_ctrl_reset_tb.sv`). It prints each case as it finishes and ends with `failures` (missed checks plus model assertions over all cases) and `unknown_outputs`. It exits non-zero when a tool is missing, a build fails, or a case crashes or prints no result.

| Case | Stimulus | Expected |
|---|---|---|
| lock_243p75, lock_250, lock_256p25 | reference at 243.75, 250 and 256.25 MHz | lock within 400 µs in the band nearest vmid in vctrl (or within one fine count's worth of vctrl of it), the gain tap on the lock point's side, the Kvco count within two of the model's, the pump code that count picks, amplitude within 0.1 % of rest as each fine and gain window opens, lock held 40 µs, count within one of 256, oscillator within 0.1% of 32·fref |
| lock_between_bands | 32·fref halfway between the two bands with the largest step in range | as above, either band |
| lock_cold_243p75, lock_hot_256p25 | reference range ends at -40 and 125 °C | as above |
| cal_fail_reference | 275 MHz reference, outside every band | cal_fail, parked, pump never on |
| cal_fail_gain | a quarter of the tuning slope | cal_fail from the gain count, parked |
| fb_stop_search | clk_fb4 stopped in the second coarse window | cal_fail, pump never on, then lock after restart and a forced search |
| fb_stop_gain | clk_fb4 stopped in the tap window | as fb_stop_search |
| lock_timeout | pump up source dead from the start | one more search, then cal_fail |
| same_band | pump up source dies in lock | loss of lock, a search started by the drift flag (at the loss, or within 0.5 µs of its rise after the loss), one search in the same band, then cal_fail |
| slipping | lock at 243.75 MHz, reference ramped to 25 MHz past the band's reach at the rail | drift flag in lock, loss of lock on wide pulses with the count within two, search and relock in the band above |
| drift_in_lock | lock point moved to 0.9 V and back | drift flag rises and falls, lock, band, code and search unchanged |
| relock | 1 µs reference gap | loss of lock, relock in the same band without a search |
| registers | reset values, fixed band 5 and code 2, disable | control and search limits read their reset values, lock in band 5 with code 2, everything off when disabled |
| amplitude_wait | amp_ctrl at its own speed and a wait of 16 cycles, then a reset back to the reset value, 250 MHz reference | with 16 cycles the search or the gain calibration goes wrong, and the amplitude is more than 1 % off as a fine or gain window opens. With the reset value the register reads 5000 and the lock checks of lock_250 pass |
| amplitude_wait_register | wait written to 100 after reset | reads 5000 after reset and 100 after the write, the search starts at least 1600 cycles after bias_en, both fine windows and the vmid window open at least 1600 cycles after their change, the coarse and tap windows open after 96 cycles and before 1600, then the lock checks |
| reset_skew | the bias_en flop held in reset one clk_ref4 edge longer than the state register | bias_en high a cycle later, then the lock checks |
| disable_retry | pump up source dead, disable and enable once the first lock has failed | two searches after the enable before cal_fail |
| fixed_code_search | override code 6 and the fixed code bit written during the second coarse window | lock with the pump turned on at code 6, no gain window, band from the search |
| drift_after_loss | lock at 243.75 MHz, 1 µs reference gap, then a reference that the band meets 50 mV past vhi | loss with the drift flag low, the flag within 20 µs, a search within 0.5 µs of the flag, then the lock checks |
| band_slope | curves above vmid scaled to 0.6 and the slope ratio written to match (37), 32·fref 46 % of a step above the band below 255.9 MHz | the band above, nearer vmid in vctrl though farther in frequency, then the lock checks |

Every case but amplitude_wait runs the amplitude model 50 times faster (time constant 1.6 µs) and writes a wait of 100 (1600 cycles) as soon as the logic has left reset. The wait then still spans 16 time constants, as the reset value does at full speed, and each search is 3.8 ms shorter in simulated time. amplitude_wait is the one case that runs the reset value against the plan's time constant.

band_slope flattens the curves because with the typical curves the two choices differ only where the fine counts tie or nearly tie, so a case at the typical curves would pass or fail with the phase of its windows. With the upper slope scaled to 0.6 the band below is 48 MHz from the target in frequency and 79 mV from vmid in vctrl, the band above 56 MHz and 53 mV.

### Results

Every case passed with the generated typical parameters (logic bench, no corner, model, 23 cases, commit 31f3bc2, parameters from commit 400dc9d). The table gives the cases whose figures the guide quotes.

| Case | Result |
|---|---|
| lock_250 | locked 299.0 µs after reset in band 4, code 0, vctrl 0.567 V |
| amplitude_wait, 16-cycle wait | locked in band 3 with a Kvco count of 41 against the model's 57.3, the gain windows opening with the amplitude 51 and 22 % below rest |
| amplitude_wait, reset value | every fine and gain window opened within 0.1 % of rest, lock 5.32 ms after reset |
| same_band | loss with the drift flag low, the flag rose 0.02 µs before the search, cal_fail after two searches in band 4 |
| drift_after_loss | the drift flag rose 1.2 µs after the loss and the search started 0.02 µs later, relock in band 5 at 0.574 V |
| band_slope | locked in band 6 at 0.547 V, 53 mV below vmid |
| reset test | no unknown output and no unknown state bit of 332, cal_fail from cycle 331456 |

The reset test runs the RTL alone in Icarus. rst_n starts high and falls after four cycles with both clocks running, clk_fb4 0.5 % slower than clk_ref4 so that the counts stay within the error limit and the search reaches the gain windows. The test then walks the read address through every register until cal_fail has been high for 1000 cycles (at most 360000 cycles), which takes it through the bias wait, the search, both fine waits, the vmid wait and the tap window to the failed gain count. It marks every output and every state bit of healq_ctrl and its submodules that is ever unknown after the reset falls, prints both counts, and `unknown_outputs` is their sum. On the present RTL, the setup used before (rst_n low from time zero, so it never falls, and clk_fb4 held) reports 0 unknown outputs but 21 unknown state bits, the whole clk_fb4 domain and the acknowledge synchroniser, which the outputs hid.

The whole bench took 64.2 s of CPU on a loaded machine (commit 31f3bc2), of which 37 s was the Verilator build, 5.7 s amplitude_wait, 0.2 to 1.5 s each other case and 7 s the reset test.

The pump and filter model refreshes vctrl every 2 ns rather than every 250 ps while the pump is off and vctrl has come to rest, and the feedback divider model steps straight to its next edge while the oscillator frequency holds still. Both models solve exactly between events, so all 18 cases printed the same lock times, bands, codes and vctrl as with the short steps, at about a third of the CPU time.

With the RTL from before the amplitude wait, the two new cases missed 5 and 6 checks, and every other case that checks a lock after a search missed the amplitude check, because its fine windows opened with the amplitude up to 0.98 % off.

Each case added for the second cut's review fails on the RTL from before its fix (commit e3100b9), with the generated parameters:

| Case | Output on the earlier RTL |
|---|---|
| reset_skew | `missed: bias_en high one cycle after its late release`, then cal_fail at 440.3 µs with bias_en 0 (10 checks missed) |
| disable_retry | `cal_fail at 709.1 us after 1 searches since the enable`, `missed: two searches since the enable before cal_fail` |
| fixed_code_search | `locked at 140.2 us in band 4, pump on with code 3`, `missed: pump on and locked with override code 6` |
| drift_after_loss | `drift flag at 352.15 us, no search within 100 us`, then a lock in band 1 at 0.898 V with the drift flag set (3 checks missed) |
| band_slope | `locked at 292.4 us in band 5, code 5, vctrl 0.679 V`, `missed: band 5, the band above` |

With the generated parameters and the RTL fixed, two earlier cases missed until their stimulus was corrected. same_band lost lock before the drift flag rose, because the measured slope (about 1000 MHz/V against the typed 640) moves the count by two before vctrl reaches vlo, so its check now accepts a flag that rises after the loss and starts the search. slipping ramped to 267.7 MHz, which no band covers, and now starts at 243.75 MHz.

The planted fault `tests/faults/window_close_timeout.patch` stops the handshake's closing phase from timing out. On a patched copy the bench reported `failures = 3`, from the two stopped-clk_fb4 cases. On a patched copy of the present RTL those two cases again missed 1 and 2 checks (the other cases were not run on it).
