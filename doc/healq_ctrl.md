# healq_ctrl

healq_ctrl is the start-up, calibration and supervision logic of the Healq PLL. It runs on clk_ref4, the reference divided by four (61 to 64 MHz), and counts clk_fb4, the oscillator divided by 128, in its own clock domain. At lock both clocks run at the same rate, so a window of N clk_ref4 cycles counts N clk_fb4 edges and one count is 1/N of the oscillator frequency. The RTL is in `rtl/`, with `healq_ctrl.sv` as the top and one file for each submodule.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref4 | in | 1 | logic clock, reference divided by four |
| clk_fb4 | in | 1 | feedback divided by four, counted only, asynchronous to clk_ref4 |
| rst_n | in | 1 | asynchronous reset, active low, for both domains |
| vctrl_hi, vctrl_lo | in | 1 each | window_cmp outputs, asynchronous |
| wide | in | 1 | sticky lock_sense flag, asynchronous |
| reg_addr | in | 3 | register address |
| reg_write | in | 1 | write strobe, sampled on the rising clk_ref4 edge |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, registered, valid one cycle after reg_addr |
| bias_en | out | 1 | bias_gen enable, which also starts amp_ctrl and the oscillator |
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

After reset is released the sequencer runs the steps below. The times are for a 250 MHz reference (16 ns clk_ref4 cycle).

| Step | What happens | Length |
|---|---|---|
| Bias | bias_en rises, everything else stays off | 64 cycles (1.0 µs) |
| Coarse search | hold at vmid, pump off, band starts at 4. A successive approximation sets each band bit in turn and clears it when the count exceeds 256 | 3 × (96 + 256) cycles |
| Fine search | the two bands around the coarse result are counted again, and the one with the smaller error is kept | 2 × (96 + 1024) cycles |
| Band check | cal_fail if the kept band's error exceeds the error limit (12 counts of 1024 by default) | |
| Gain at vmid | count at vmid | 96 + 4096 cycles |
| Gain at the tap | gain tap on the lock point's side, which is the upper tap when the vmid count was below 4096 | 96 + 4096 cycles |
| Pump code | Kvco count = tap count minus vmid count on that side. The code whose Kvco count times current is nearest the gain target is chosen | 16 cycles |
| Close | hold and gain low, pump on, lock_sense cleared | |

Every change of band, hold or gain is followed by 96 cycles (1.5 µs) before a count starts. Each window adds about six cycles for its handshake. The logic bench locks 197 to 207 µs after reset (logic bench, no corner, model).

The gain calibration raises cal_fail when a gain window times out, when the Kvco count is zero or negative, or when the best code still misses the gain target by more than a quarter. A quarter lets the end codes serve Kvco counts from 22 to 81. The highest count met so far is 74 on code 0 (model bench at fast, 125 °C, band 7), where the model gives 6.23 MHz of bandwidth and 60.7° of phase margin. The pump code changes only while the pump is off, and the band changes only while the pump is off.

## Lock and loss of lock

With the loop closed, the logic counts 256-cycle windows back to back and clears lock_sense at the start of each.

- Lock is declared after two successive windows within one count of 256 with no wide pulse.
- A loop that has not locked within 16 windows (about 67 µs) has failed to lock. The first failure starts a new search. A second failure raises cal_fail.
- In lock, a window more than two counts from 256, or a wide pulse in four successive windows, is a loss of lock. A loop that slips slowly stays within two counts, so the wide pulses are what catch it.
- After a loss of lock with the drift flag set, a new search starts at once. If that search picks the band that was lost and the loop then fails to lock, cal_fail rises without a further search. After a loss of lock with the drift flag low, the loop stays closed and the 16-window lock timeout applies.

While cal_fail is high the loop is parked with hold at vmid and the pump off, and the band is left where the search put it. A write of the search bit, or a disable and enable, starts again and clears cal_fail.

## Drift monitor

vctrl_hi and vctrl_lo are synchronised, and the drift flag follows their OR once it has held for 64 cycles (about 1 µs). In lock the flag changes nothing. It is reported in status and only decides whether a loss of lock starts a search.

## Clock domains

The clk_fb4 domain holds a reset synchroniser (asserted with rst_n, released on clk_fb4), a two-flop synchroniser for the window request, the 14-bit counter and its acknowledge. Each window is a four-phase handshake. The clk_ref4 side waits for the acknowledge to be low, raises the request for the window length, waits for the acknowledge to rise and fall, and then reads the count. Each of the three waits times out after two window lengths and returns a count of 0, so a stopped clk_fb4 can never hang the sequencer.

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
| 5 | error limit | read, write | 12 | [5:0] largest band error accepted, in counts of a 1024-cycle window |
| 6 | gain target | read, write | 7188 | [15:0] Kvco count times pump current in µA |
| 7 | | read | 0 | |

With the fixed band bit set, the search is skipped and the override band is used. With the fixed code bit set, the gain calibration is skipped and the override code is used. Clearing enable turns off the bias, the pump and the lanes and returns to the first step when enable is set again.

The error limit is half the largest band step plus one count. The default of 12 covers steps up to about 170 MHz near 8 GHz. The gain target is 150 µA times the count of 780 MHz/V over the 0.12 V tap at 8 GHz, which is the loop gain of the Healq architecture plan (Loop dynamics).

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
| healq_vco_model | frequency from band, vctrl and temperature, quadratic in vctrl about vmid, interpolated between the cold and hot curves, starts 0.5 µs after bias_en | band known, vctrl within the supply, temperature within the data |
| healq_fb_divider_model | integrates the oscillator phase and gives fb (fosc/32) and clk_fb4 (fosc/128) | each fb period is 28 to 36 oscillator cycles |
| healq_ref_divider_model | clk_ref4 = fref/4 | |
| healq_pfd_model | tristate detector with the measured up/down overlap | |
| healq_pump_filter_model | pump current per code with up/down mismatch and a roll-off near each rail, R, C1 and C2 solved exactly between events, vctrl_ref holding vctrl at vmid or a gain tap | hold and gain never together, pump code steady while the pump is on |
| healq_window_cmp_model | trips at vlo and vhi with hysteresis | never both outputs high |
| healq_lock_sense_model | sets wide when up or dn is still high 300 ps after it rose, cleared by wide_clear | |
| healq_loop_model | the loop around healq_ctrl | band steady while the pump is on |

The parameters are a SystemVerilog package, `healq_corner_pkg`, that `healq/model_params.py` writes from a JSON file of block figures:

```
python3 -m healq.model_params FIGURES.json healq_corner_pkg.sv
```

The JSON holds the supply, the tuning at vlo, vmid and vhi for every band at both temperature ends, the pump current of each code, its mismatch and headroom, the filter, the comparator trips and hysteresis, the lock_sense width, the detector overlap, the hold gate resistance and the gain target. The writer fits each tuning curve, derives the error limit from the largest band step, and refuses a file with a missing, non-numeric or out-of-order figure. A bench at a corner can write this file from its own block figures. The logic bench has no corner and uses `tests/cases/model_typ.json`, a typical set typed in from the Healq README (Results, Blocks) and the Healq architecture plan (Blocks, Loop dynamics), with the source of each figure named in the file. Several of its figures are targets or assumptions, not simulations, and the file says which.

## Logic bench

Run it with

```
make logic
```

which is `signoff sim signoff/healq.toml logic --corner typ`. The script `benches/logic.py` writes the parameter package, builds the Verilator bench (`tb/healq_ctrl_tb.sv`) with two build jobs, runs each case as its own process, and then runs the Icarus reset test (`tb/healq_ctrl_reset_tb.sv`). It prints each case as it finishes and ends with `failures` (missed checks plus model assertions over all cases) and `unknown_outputs`. It exits non-zero when a tool is missing, a build fails, or a case crashes or prints no result.

| Case | Stimulus | Expected |
|---|---|---|
| lock_243p75, lock_250, lock_256p25 | reference at 243.75, 250 and 256.25 MHz | lock within 400 µs in the nearest band, the gain tap on the lock point's side, the Kvco count within two of the model's, the pump code that count picks, lock held 40 µs, count within one of 256, oscillator within 0.1% of 32·fref |
| lock_between_bands | 32·fref halfway between the two bands with the largest step in range | as above, either band |
| lock_cold_243p75, lock_hot_256p25 | reference range ends at -40 and 125 °C | as above |
| cal_fail_reference | 275 MHz reference, outside every band | cal_fail, parked, pump never on |
| cal_fail_gain | a quarter of the tuning slope | cal_fail from the gain count, parked |
| fb_stop_search | clk_fb4 stopped in the second coarse window | cal_fail, pump never on, then lock after restart and a forced search |
| fb_stop_gain | clk_fb4 stopped in the tap window | as fb_stop_search |
| lock_timeout | pump up source dead from the start | one more search, then cal_fail |
| same_band | pump up source dies in lock | loss of lock with the drift flag, one search in the same band, then cal_fail |
| slipping | reference ramped to 25 MHz past the band's reach | drift flag in lock, loss of lock on wide pulses with the count within two, search and relock in the band above |
| drift_in_lock | lock point moved to 0.9 V and back | drift flag rises and falls, lock, band, code and search unchanged |
| relock | 1 µs reference gap | loss of lock, relock in the same band without a search |
| registers | reset values, fixed band 5 and code 2, disable | lock in band 5 with code 2, everything off when disabled |

Every case passed (logic bench, no corner, model, 16 cases). The reset test holds clk_fb4 low, walks the read address through every register for 12000 cycles, and counts outputs that are ever unknown. It reported 0. The whole bench took 53 s of CPU, of which 38 s was the Verilator build and each case about 1 s (logic bench run with `make logic`).

The planted fault `tests/faults/window_close_timeout.patch` stops the handshake's closing phase from timing out. On a patched copy the bench reported `failures = 3`, from the two stopped-clk_fb4 cases.
