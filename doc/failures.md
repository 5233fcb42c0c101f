# Design failures

Each entry is a failure met in simulation, with its cause and the fix that followed. Runs are schematic runs of the named bench.

## Dividers

**The 8 GHz latch could not drive its load.** With a mirrored 2 mA tail and 260 Ω loads the ring ran free at about 2.5 GHz with 50 mV of swing. Each output carries about 250 fF, because every lane buffer input adds about 30 fF a side and the next latch's data input about 47 fF. The lane buffer input pair was cut to 8 µm at 1 mA and the latch got 150 Ω loads.

**The 8 GHz latch stopped at slow (ss, 1.14 V, 125 °C).** The tail drain sat at about 0.23 V, so the tail was in triode and the loop gain fell to about 1. The tail device was removed. The clock pair is AC-coupled (216 fF) and biased from the ibias diode through 10 kΩ of rppd, which keeps the 50 µA bias input.

**The 2 GHz latch of div2_cml stopped at slow with its 0.22 V clock.** Without a tail it still free-ran at about 3.7 GHz, far above its 2 GHz operating point. It was given 1.8 kΩ loads and 4 µm devices, and later (under Feedback chain) 2.3 kΩ loads and 8 µm pairs.

**The feedback output never rose in the first divider bench.** The kit inverter that made rst_n was wired with its pins in the wrong order (the kit's order is Y A VDD VSS), so rst_n stayed at 0.69 V. The bench was corrected.

**The quadrature row misses at every corner (open).** With 20 mismatch samples the 3σ bounds reach −6.9° at typical, ±16° at slow and −5.9° at fast, against ±2°. Runs with one block's mismatch switched off at a time split it into a per-lane part of about 1.4° σ (lane buffer input offset, about 6 mV σ, over the bus edge rate of 12 V/ns at typical and 6.5 V/ns at slow) and a part common to all lanes of about 1.1° σ (offsets in vco_buffer and in the 8 GHz latch's clock pair). A 30 % larger 8 GHz latch current did not help at slow, because the clock from vco_buffer shrank to 0.19 V. The next step is a dedicated I and Q bus driver, so that each lane buffer can have a four to nine times larger input pair, and a larger vco_buffer swing at slow.

## Oscillator

**The tuning range was too small.** Varactors of 20 µm gave 1.6 % over the control window and a negative overlap of -0.36 steps, because the ±0.4 V swing on the varactor gates averages the C-V curve. The varactors are now 64 µm with 1.2 pF coupling capacitors, which gives 3.5 to 4.5 % of tuning.

**The first varactor bias was noisy.** A replica fed from a PMOS mirror of 1 µm devices put about 40 nV/√Hz on the varactor gate bias (about -94 dBc/Hz at 1 MHz, hand estimate), and an RC filter on the mirror gate only reached 23 nV/√Hz, because its 100 kΩ resistor dominated. That replica also had only 20 to 40 mV of headroom at ss, 1.14 V, -40 °C. The replica is now fed through 4.7 kΩ from vdd with its source on a 1 kΩ divider (5.1 nV/√Hz at 1 MHz from `.noise` at typical, oscillator stopped).

**Drift depended on the replica current.** Band 4 drifted +26 MHz over 165 °C at 25 µA of replica current, +12.5 MHz at 45 µA and +1.3 MHz at 55 µA, because a weakly inverted replica over-tracks the threshold. The replica runs at about 53 µA.

**Band 0 did not start at slow, and the bench reported a ring-down as a frequency.** The 40 µm pair had too little gain with single-size bank switches. The pair is 56 µm and the bank switches are doubled. The bench now fails a run whose amplitude changes by more than 10 % across the measurement window.

**The tail current rose with the pair width.** The higher tail node raised the mirror output to 4.25 mA. The mirror ratio is now 70.

**Kvco spreads from 408 to 996 MHz/V over the corners (open).** The tank amplitude runs from 0.51 V at slow to 1.11 V at fast, and the varactor curve is averaged over that swing. Tail amplitude regulation is the likely fix. Lowering the varactor bias narrowed the spread from 1.86 to 1.55 times but stopped band 0 at slow, so it was reverted.

## Detector, pump and bias

**The reference receiver's first draft had its inverter pins swapped.** The kit's order is Y A VDD VSS. The second stage is now an inv_4.

**The detector overlap was 388 ps at slow with a plain NAND reset,** because the kit flip-flop's reset-to-Q path is long. The outputs are now gated with the delayed reset, and an inverter chain sets the overlap (182 ps at slow in the pfdcp bench).

**The pump's matching loop oscillated.** Two high-impedance poles, at the amplifier output and at the replica node, gave 2 to 3 µA of ripple current and a 69 ps static offset. The up-source gate is now a PMOS diode at half the master current that the amplifier trims, with the dominant pole at the replica node (2 pF). The offset fell to about 1 to 6 ps.

**The steering switches left both sides off mid-transition.** The PMOS switches were oversized. They were halved, and skewed drivers make up and upb cross low and dn and dnb cross high.

**The window comparator never tripped.** Its output device was the same size as its load diode. It is now twice the size.

**lock_sense caught 200 ps pulses.** Its data input came one gate later than the clock path, on top of the flip-flop's setup time. The data input is now a NOR3 of up, dn and wide, and the delay chain has 16 inverters.

**lock_sense flagged the locked loop as wide once the kit cells carried their layout parasitics.** Its flip-flop sampled the in-lock pulse 16 inverter delays after the pulse began. In lock up and dn are both high for the detector's reset width, so the flip-flop's D falls that long after the pulse starts. With the kit cells' schematic netlists wide stayed low, but on their extracted layouts (as `signoff extract` writes them) D fell only 66.5 and 65.0 ps before the sampling edge at codes 0 and 7, against a falling-D setup of 78.9 ps, and wide was set in lock (pfdcp bench at typical, commit a4d37c2). Hand runs of the same bench code at code 7 found 50.8 against 56.8 ps at fast and 78.7 against 104.5 ps at ss, 1.14 V, -40 °C. The old margin row set a clean pulse's threshold against the detector's overlap and offset, so it read 174 ps where there was none. The delay line now has 24 inverters: D falls at least 255.9, 363.9 and 186.8 ps before the edge at typical, slow and fast, which is 170.5, 245.4 and 130.0 ps beyond the setup, and fb 400 ps early or late still sets wide within one cycle (pfdcp bench, commit ef2f44d). 26 inverters gave 219 ps at typical and 163 ps at fast, but at slow a 400 ps late fb no longer set wide within one cycle. The rows take the kit cells as `signoff extract` writes them, at pre_layout=0. Hand runs of the bench code at code 7 with the kit cells at pre_layout=1 gave 184, 242 and 406 ps of margin at fast, typical and slow, and at slow a 400 ps late fb then left wide low after one cycle, so the sensitivity to a real phase error at slow rests on that setting.

**The pump measurement lost charge.** Resampling the pump current lost 4 % of the pulse charge, and least-squares drift removal took 2.4 % off the ripple tone. Both were fixed in the pump measurement code, whose tests cover them.

**Icp·R is not flat enough (open).** It runs from 0.909 to 1.214 V across corners and temperature, against the ±5 % that vdd alone should give. The uncascoded mirrors in bias_gen and in the pump master are the likely cause.

**The pump bench's servo operating point failed in one mismatch sample.** ngspice's default Sparse 1.3 solver returned NaN during gmin and source stepping on the full servo deck, which was ill-conditioned at every corner and sample. With the same deck and KLU, the same operating point converged on gmin stepping alone, and the nominal figures agree with Sparse to 0.01 ps of offset. The servo deck uses KLU.

**The pump bench's static and servo decks drew different mismatch for the pump.** ngspice draws each device's mismatch in instance order, and the two decks placed the pump differently, so a sample's matching figure and its spur came from different draws. Both decks now place the bias, pump and filter in the same order.

## Feedback chain

**The feedback chain miscounted at slow in the whole transistor loop.** At ss, 1.14 V, 125 °C the loop bench counted 40 to 54 oscillator cycles per feedback period. The first vco_buffer was a tailed pair with its gates at the tank's common mode, which is vdd, so the conducting device went into triode and the buffer swung only 0.15 V differential peak. div2_quad still divided but gave 0.16 V, too little to lock div2_cml, which free-ran at 2 to 3 oscillator cycles a period. More current with lower loads did not help (4 mA into 100 Ω gave 0.21 to 0.245 V), and an AC-coupled tailed pair starved its tail. vco_buffer is now a tailless pair, AC-coupled through 216 fF and biased from its ibias diode, with 133 Ω loads. It swings 0.29 V at slow, 0.58 V at typical and 0.79 V at fast, and the chain counts exactly 32 at every corner with the real oscillator. It adds about 5.8 mW at typical.

**The new buffer loads the tank more and lowered the oscillator by about 1.5 %.** The fixed tank capacitor was trimmed from 10.2 µm to 9.8 µm a side to restore the band centres.

**div2_cml stayed at rest when hot at 1.14 V with bcs loads.** The fb_count bench (tank driven 0.4 V peak each side at 7.8 and 8.2 GHz, the chain from vco_buffer to fb as healq_top wires it, `signoff/healq_crossings.toml`) gave no whole fb period in 26 ns at ff, 1.14 V, 125 °C with bcs passives, where a 40 ns run had counted 64 at 7.8 GHz and 54 and 52 at 8.2 GHz, and no fb edge at all at ss, 1.14 V, 125 °C with bcs passives (commit 712ff1d). div2_cml's output swung 0.12 V and 1 mV there against a bus of 0.31 and 0.19 V. Run alone on ideal clocks with bias_gen (hand runs), the two cml_latch_lp latches divided when a forced initial state started them but stayed balanced from rest, and with no clock they ran free only at typical and fast: hot at 1.14 V the pairs' gain at rest fell below one (lower mobility, bcs loads), so nothing broke the balance. The tracking and regenerative pairs were widened from 4 to 8 µm for more gm per current and the loads raised from 1.8 to 2.3 kΩ, which changed the chain's current at typical by under 1 % (hand runs). The latch ring then ran free at 1.8 to 2.3 GHz at typical, slow, fast and both crossings and divided from rest on 0.07 V a side, and fb_count counted 32 in every period at 7.8 and 8.2 GHz at all five corners of the configuration. Hand runs of the same deck counted 32 as well at ff 1.26 V 125 °C, ff 1.14 V 125 °C with wcs passives, ff 1.14 V -40 °C with wcs passives, ss 1.14 V -40 °C with wcs and with bcs passives, ss 1.26 V -40 °C with bcs passives (at 7.8 GHz only, and with rshunt, because its operating point did not converge without), tt, sf and fs at 1.14 V 125 °C with bcs passives, and sf and fs at 1.2 V 25 °C. Widening the pairs alone also ran the ring free at every corner tried, but at 2.4 to 2.9 GHz, farther from the 1.95 to 2.05 GHz it must divide to. In the CI run on commit 95e0d51 the quadrature row's 3σ bounds at slow moved from -10.5 to 9.1° to -8.9 to 10.5°, the same spread about a mean 1.5° higher. At the README table's rounding every other row kept its figure from the run on commit ea87567 except the whole loop's lock_frequency (by up to 0.3 ppm), lock_step (up to 0.4 points) and lock_charge (up to 0.8 points, 9.6 to 8.8 % at fast).

## Phase-noise estimate

**The restarted oscillator jumped in amplitude.** Restarting a bias-point deck with `uic` left every transistor's inner nodes at 0 V, and their gate charge pulled amp_ctrl's hold node, so the amplitude jumped from 0.70 to 0.90 V and took about 100 ns to recover. A restart from one instant without `uic` put the coil's DC current into its inductors and stopped with "timestep too small". The noise bench now restarts from each node's mean over the last cycle, with a 10 ps current pulse that charges the tank to its recorded peak.

**The kicked transient stopped at slow.** bias_gen's unused outputs ran into a 0 V source, and the cascoded outputs sat in deep triode, so the run stopped with "timestep too small". The unused outputs now feed one diode the size of nineteen tail diodes.

**One kick gave a 256 mrad outlier.** The last kick's fit window ran into the bias steps. The window is capped at ten cycles, the fit carries a slow drift term, and a fit that misses by more than 2 % of a period fails.

## Logic

**Band and pump enable changed on one edge.** When a search started from lock, the band and cp_en could change on the same clk_ref4 edge, so the bench check that the band never moves with the pump on was ambiguous. Every path into the search now turns the pump off one cycle earlier, and in fixed-code mode the pump code is set at the start of the search.

**A pump-code check was tighter than the count resolution.** In the cold lock case at 243.75 MHz the model's Kvco count of 43.95 lay 0.65 count from the boundary between codes 3 and 4, and the measured count was 43. The check now accepts the code that any count within one of the model's would pick, and the tap side and the Kvco count (within two) are checked on their own.

**The Verilator build took 100 s of CPU.** An inlined checking loop in the testbench grew the generated C++ to 36 MB. Fewer calls and `-fno-inline` bring the build to 35 s.

**Two simulator limits shaped the RTL.** Verilator stopped with an internal error on hierarchical references to enum items, so the states have fixed codes, which the status register also shows. Icarus rejects an enum assigned from a conditional expression, so those assignments are if/else.

**Register writes were lost after the reset synchroniser went in.** With its own synchroniser, the clk_ref4 domain leaves reset two edges after rst_n rises, so the testbench's first register write was lost and every case stayed in BIAS. The testbench now waits two edges before writing, and the logic guide gives that timing.

**A bisection in the testbench blew up the Verilator build** to 78 MB of C++ and 4 minutes, because it was inlined into every call. It is now a pure function marked `/* verilator no_inline_task */`.

**Two cases depended on the typed-in slopes.** With the measured slope (about 1000 MHz/V against the 640 typed in), `same_band` lost lock before the drift flag rose, and the check now accepts a flag that rises after the loss and starts the search. `slipping` ramped to 267.7 MHz, which no band covers, and now starts at 243.75 MHz.

**The slope weighting added about 50 % to the cell count** in a generic synthesis (4055 cells against 2718), with a multiplier of its own. It shares the gain calibration's multiplier and shifts for the 1/64 side, which gives 3008 cells.

**`int'()` already rounds,** so `int'(x + 0.5)` rounded twice, and `band_slope` wrote a ratio of 38 instead of 37.

## Measurement code

**division_ratio hid a wrong count.** It returned the mean of the per-period counts, so a divider alternating 31 and 33 read as 32. It now raises and names the counts.

**Truncated files were read as good data.** `read_wrdata` and the loop bench's admittance reader accepted a last row cut inside a number (-1.3e4 read as -1.3). Both now require the file to end in a newline, as every ngspice wrdata file does.

**NaN passed through the pump's mean current** into the servo charge. It now raises at once.

**A second `.TEMP` line passed the header check.** `header_at_temp` counted only lower-case `.temp` lines, so a header holding `.temp 27` and `.TEMP 125` was accepted and left with two temperatures. SPICE reads both cases, so the count is now case-insensitive, as `header_temp` already was. Today's signoff headers hold one lower-case line, so no figure moved. A test covers one line in either case, none, two, and a mixed pair.

## Quadrature path, second cut

**The tailed oscillator buffer starved at slow.** A 0.2 V lift on the ibias pin left the tail and bias_gen's cascoded output without headroom, so the buffer drew 2.2 of its 4 mA, swung 0.22 V, and the feedback count failed at slow. The buffer's gates are now biased at 0.75 vdd from an rppd divider, with the tail mirrored from the ibias diode.

**The 8 GHz latch with 0.26 µm pairs stopped dividing at slow.** div2_quad ran at 3.70 GHz instead of 3.87 GHz with 0.08 V on the bus. The latch pairs went back to 0.13 µm.

**div2_cml lost lock at slow behind 80 Ω bus loads.** The bus swung 0.19 V and div2_cml free-ran at 2.93 GHz. With 120 Ω loads it swings 0.25 V and the chain counts 32.

**The divider bench started the tank with 0.16 A in the coil.** A tank forced to its peak by `.ic` also left DC on amp_ctrl's AC-coupled detector gates for 10 ns. A 0.25 pC charge kick now starts the tank, and the amplitude loop's rest point is searched over 3 to 5 ns, which cut the later drift of its control voltage from 18 mV to about 1.5 mV.

**The first feedback edge after reset came one cycle off at fast,** giving counts of 31 and 32. The count now starts at the second edge after reset.

**The quadrature row misses at every corner (open).** Each attempt ran the divider bench (schematic, the oscillator with amp_ctrl driving vco_buffer, 20 mismatch samples unless noted), and gave these 3σ bounds in degrees:

| Attempt | Change | typ | slow | fast |
|---|---|---|---|---|
| 1 | iq_driver 4 mA into 100 Ω, lane buffer pair 20/0.26 µm, tailed vco_buffer 4 mA into 100 Ω (10 samples) | -11.9 to 8.6 | -17.9 to 18.4 | -11.1 to 8.8 |
| 2 | latch clock and data pairs at 0.26 µm, iq_driver 5 mA into 80 Ω | no bounds | latch stopped | no bounds |
| 3 | latch pairs back to 0.13 µm, buffer gates at 0.75 vdd, 120 Ω bus loads | -7.4 to 7.0 | -14.9 to 12.1 | -5.3 to 7.0 |
| 4 | wider rppd loads in iq_driver, lane buffer and latch, buffer 150 Ω | -6.9 to 6.7 | -8.6 to 11.9 | -6.4 to 6.4 |
| 5 | lane buffer 0.6 mA with 16/0.26 µm pairs, iq_driver 6.5 mA into 95 Ω | -7.1 to 6.6 | -17.2 to 15.8 (15 samples) | not run |
| As built | attempt 4 circuits, final bench | -6.9 to 5.9 | -13.2 to 12.8 | -5.9 to 5.4 |

Runs at typical with one block's mismatch switched off at a time (four seeds) put the worst-lane error at about 0.3° from vco_buffer, up to 1.5° from the latch clock pair, up to 1.5° from the latch data and regenerative pairs with their loads, about 1° from iq_driver and 1.1 to 1.6° from the lane buffer. The common terms dominate. At 0.13 µm the 2 nm length mismatch puts an offset floor near 3 mV on every pair, whatever the width, and 0.26 µm latches stop at slow, while more bus current is ruled out by the power row. The bus edge rate is 6.4 V/ns at slow against the 20 V/ns that the plan asks of iq_driver.

## Quadrature analysis (open)

**At slow the error per spacing is about four and a half times what the quadrature row allows.** Four mismatch samples at slow (divider bench, schematic, seeds 1 to 4, commit 34b4b4e) gave worst signed spacings of −4.41 to +1.38° and 3σ bounds of −10.0 to +5.4°. Their 64 spacings scatter by 1.54° σ about the run without mismatch (+0.16° worst), of which 0.99° σ differs between lanes and 1.18° σ is common to all four. The row takes 3σ about the mean of the worst signed spacing of sixteen. For the sampled split that bound is about 5.8 times the σ per spacing (a numerical draw of the sixteen spacings), so the row needs about 0.34° σ per spacing. An error common to the lanes alone could reach 0.67° σ.

At slow every edge past the tank is near-sinusoidal. The edge rate is the slower of the mean rising and falling slopes at zero of each differential output, taken at the slowest output of the stage, from the run without mismatch:

| Stage output | Nodes | Edge rate (V/ns) |
|---|---|---|
| tank | outp, outn | 35.9 |
| vco_buffer, at the latch clock spine | ckp, ckn | 19.4 |
| div2_quad latches | ip, in, qp, qn | 11.4 |
| iq_driver | id_p, id_n, qd_p, qd_n | 6.44 |
| bus at the lane buffer inputs | ipl, inl, qpl, qnl | 6.30 |
| lane_buffer, at the lane loads | l0ip to l3qn | 5.16 |

The mismatch sections of the kit's low-voltage MOS corner library (mos_ss_mismatch at slow) draw once per instance a length error of 2 nm σ (sg13g2_lv_nmos_dl_mm) and a width error of 4 nm σ (sg13g2_lv_nmos_dw_mm), neither scaled by the device's size. They also draw a threshold error of 3.9 mV/√(W·L) and a mobility factor error of 0.5 %/√(W·L), with W·L in µm² (sg13g2_lv_nmos_delvto_mm and sg13g2_lv_nmos_factuo_mm). The rppd loads draw 1.5 % of sheet resistance and 0.01 µm of width and of length (smm_rsh, smm_w and smm_l in res_wcs_mismatch). DC runs of each input device at its own current per side (mos_ss, 125 °C, source and bulk at 0 V, drain at 0.5 V) turned the length error into a gate voltage. A run of 200 drawn instances of each device agreed with the sum of the device terms within 7 %, and the same run gave the loads' spread (0.11 to 0.26 % σ a resistor). The width error gives less than 0.06 mV in every pair below.

| Pair | W/L (µm) | Length term per device (mV) | Pair offset σ with loads (mV) | Input edge rate (V/ns) | Increment (° at 4 GHz) | Per spacing (° σ) |
|---|---|---|---|---|---|---|
| vco_buffer input | 30/0.13 | 0.79 | 3.20 | 35.9 | 0.128 | 0.256 |
| latch clock | 48/0.13 | 1.52 | 3.11 | 19.4 | 0.231 | 0.327 |
| iq_driver input | 32/0.26 | 0.75 | 2.33 | 11.4 | 0.293 | 0.415 |
| lane_buffer input | 20/0.26 | 0.05 | 2.51 | 6.30 | 0.573 | 0.811 |

The increment is the pair offset over the edge rate at its input. An offset at vco_buffer moves both 8 GHz half periods, so it counts twice in every spacing. The two latch clock pairs, and the I and Q pairs of each later stage, add as √2. Together the pairs give an estimated 1.0° σ per spacing, so the offsets over edge rates alone miss the row by three times.

The samples are larger still. Split into the I-to-Q skew and the I and Q duty errors, the lanes' own duty errors are 1.2 times the estimate, the shared duty errors 2.5 times and the shared skew 1.8 times. The likely cause is gain. At slow the edge rate falls from 11.4 to 6.44 V/ns through iq_driver, so its gain at the crossing is 0.56, while an offset at its input sees the DC gain. The output crossing then moves by the increment times the DC gain over 0.56, which is more than the increment whenever the DC gain is above 0.56. The DC gains were not measured. The estimate also leaves out the latches' data and hold pairs, and four samples fix the shared parts only to about ±40 %.

The next attempt, once the specification is built, is a DC-only duty servo on each lane buffer. It nulls the mean of the lane's differential output and stores no code, so it removes both the lane's own duty error and the duty error of the shared stages. It leaves the shared skew from vco_buffer and the latch clock pairs, 0.73° rms in the four samples and 0.42° σ estimated, which alone would give 3σ bounds of 2.2° and 1.25°. The servo must therefore be judged on the row's 20 samples at every corner.

## Loop model

**A three-element fit of the whole vctrl node failed.** Between 16 and 100 MHz the node showed about -18 µS, which dropping one block at a time traced to the pump (enabled, switches off). The model bench now fits R, C1 and C2 on the filter alone from 1 kHz to 100 MHz, and takes the other blocks' load as a median capacitance (0.56 to 0.73 pF) that must stay within a factor of 1.5 at every frequency. The sweep stops at 100 MHz because the rppd and cmim parasitics raise the filter's real part about 4 % by 1 GHz.

**The oscillator reached vctrl through the varactor in the AC run.** The pair's negative resistance at the unstable operating point showed on vctrl, so the filter's AC run holds the tail off.

**The first model bench took 1896 s of CPU at typical,** mostly 82 tuning points with ±25 mV slope pairs. Kvco is now the slope of the quadratic through vmid and the two gain taps, which at typical was within 1.6 % of the ±25 mV slopes. A lock point beyond a tap is still measured at ±25 mV.

**Jitter misses at fast (open).** The model bench gives 2.02 ps at fast, of which the oscillator term is 1.99 ps, because the phase-noise estimate there is -80.9 dBc/Hz (see the phase-noise note). At the -103 dBc/Hz limit the oscillator term would be about 0.16 ps.

**The gain calibration failed at fast, 125 °C, in band 7.** The model bench at fast stopped with a Kvco count of 74 (1154 MHz/V at the lock point), because the lowest pump code (110 µA) then misses the gain target by 13 % and the calibration allowed an eighth. The pump table is centred on 780 MHz/V while the measured slopes run to 1256 MHz/V at fast. The allowance is now a quarter of the target, which lets the end codes serve Kvco counts from 22 to 81. At fast the model bench then gave 6.23 MHz of bandwidth and 60.7° of phase margin as the worst cases (`signoff sim signoff/healq.toml model --corner fast`, schematic, model). Moving the pump table down by one step would centre it, but that needs a new pump code ladder.

## Loop bench, second cut

**Enabling the pump moved vctrl by ±40 mV.** With the pump enabled 20 ns into the settling deck, its 2 pF replica node slewed up from 0.1 V and the dump node swung from 0.42 to 0.85 V, so vctrl moved for 60 to 80 ns. This explains the 62 mV rise of the first cut's ten cycles. The pump is now enabled from the operating point, so its servo and dump buffer start settled.

**The detector started with DN high.** `.ic` on the detector flip-flop outputs fought their inner state, so DN rose at 0.15 ns and stayed high for 3.6 ns, vctrl fell 240 mV and the count read one off. The detector's reset is held during the operating point.

**vctrl drifted with the pump off.** Each detector pulse shared charge from the pump's idle nodes onto vctrl, about -2 mV a cycle with C2 at 1.7 pF and 57 mV in 10 ns with C2 at 1.0 pF. The pump-off runs hold vctrl through 10 Ω.

**The whole loop ran below the characterised lock point.** At a fixed vctrl the oscillator falls about 5 MHz (600 ppm) over about 30 ns after start as the varactor bias settles, so the whole loop sat 300 to 1100 ppm below 32 fref. Up to three pump-off runs now step vctrl by the measured Kvco until the whole loop is within 60 ppm. Part of that offset was the step size. The tuning runs used a 2 ps largest step and the whole loop 2.5 ps, and trapezoidal integration at 2.5 ps puts an 8 GHz oscillator about 0.05 % lower. With the tuning runs at 2.5 ps too, the first preset came within +52 ppm of 32 fref at typical, against -393 ppm before (`signoff sim signoff/healq.toml loop --corner typ`).

**Edge counts read 31 and 33 with a correct divider,** because the feedback edges sit on oscillator edges. Counts are now taken between points midway between oscillator edges.

**A resumed run rang at slow.** To save CPU, the stepped and unstepped runs once resumed from one state saved after the rest cycles (`snsave` and `snload`). At slow the resumed run's supply current alternated between -85 and +10 mA from point to point, and the tank amplitude jumped from 0.79 to 1.0 V, so the unstepped run drifted by 240 ps over ten cycles and lock_step read -71.7 % (`signoff sim signoff/healq.toml loop --corner slow`). At typical the jump was too small to see. The two runs now start once from the operating point and are forked in memory after the rest cycles, through ngspice's shared library, so nothing is saved to a file or restored. At slow the forked pair gave the same lags and figures as two separate runs (lock_step +35.28 %, lock_charge +34.70 %, `signoff sim signoff/healq.toml loop --corner slow`).

**The pump-on runs started 494 ps off at slow.** Left free from the operating point, vctrl took an 8 mV kick as the oscillator started, and at slow the feedback divider then left reset one 2 GHz cycle (494 ps) later than in the pump-off run whose edges place the reference. The rest cycles began far from lock and showed 4.2 µA of rest current (`signoff sim signoff/healq.toml loop --corner slow`). The pump-on runs now hold vctrl at the preset through 10 Ω until a nanosecond before the first reference edge, as the pump-off runs do throughout, and the bench fails when the first detector lag exceeds 30 ps. The first lags then came to -0.1, 0.0 and +0.2 ps at typical, slow and fast (one loop bench run at each corner).

**The lag falls short in the first cycle after a step (open).** In the stepped-minus-unstepped comparison at typical the first cycle after a 100 ps step recovered 3.28 ps against the 4.93 ps that Icp, R and Kvco predict (-33.5 % against ±30 %), while later cycles were within -17 to +28 %. Earlier runs gave -24.6 % (first-cut circuits), -41.5 % and -32.6 %. In an oscillator-only run a 10 mV step of vctrl gave 690 MHz/V at once against 825 MHz/V static, so the oscillator's response to a fast vctrl change is weaker than its static Kvco, likely through the varactor gate bias network.

**A rest current flows into vctrl (open).** About 0.8 to 0.9 µA flows into vctrl at rest beyond what the pump delivers, of which the varactor draws about 0.2 µA. In lock this would shift the static phase by roughly -20 ps.

## Oscillator, second cut

**The first DC-coupled peak detector let the amplitude follow temperature.** It held 0.71 V at -40 °C and 0.83 V at 125 °C (typical, band 4), because of a body-effect mismatch between detector and replica, and a replica from 0.5 to 10 µm wide did not fix it. amp_ctrl's detector gates are now AC-coupled and centred on a divider voltage, with the replica at that voltage plus the set point, so both share one source voltage at balance. The detector alone then holds 0.806, 0.806 and 0.808 V at -40, 25 and 125 °C.

**A 0.3 pF detector hold capacitor biased the bench's rest point** (0.91 V against 0.95 V), because the peak node decayed too slowly for the short runs. It is 0.1 pF.

**An all-cmim fixed capacitor split the corners apart.** Band 0 at fast sat at 7.802 GHz at vmid while the steps at slow reached 142 to 148 MHz, and an all-MOS fixed capacitor put band 7 at fast at 8.202 GHz. The fixed capacitance is now 70 % MOS gate and 30 % cmim, because the gate oxide moves against the cmim at the process corners and the split brings the slow and fast band centres together.

**The upper half of the window was flat.** Band 0 at typical gave 645 MHz/V below vmid and 522 MHz/V above it. The varactor was widened from 56 to 96 µm and its bias raised from 0.46 to 0.52 vdd, which gives 805 MHz/V or more on every half at every corner.

**A ±0.15 V start condition drove 60 mA through the coil.** The start kick stays at ±0.05 V.

**The vco bench overstates the settled amplitude (open).** The bench finds amp_ctrl's rest point in 5 ns runs. A 0.8 µs enable run of band 4 at vmid settles at 0.802 V at typical and 0.730 V at slow, while the bench reads 0.813 and 0.767 V, and a 40 ns run from the bench's rest point at slow still falls from 0.767 to 0.751 V. A smaller detector gate resistor (50 to 10 kΩ) and smaller set-point filter capacitors (1 to 0.1 pF) did not change the drift. The slow nodes left are the varactor bias (vgb, vrs) and the tail capacitor. The tank_amplitude row reads 0.741 V at worst at slow, so the true amplitude at slow and -40 °C may lie near 0.70 V, below its 0.72 V limit.

**Band drift over temperature is larger than planned (open).** Each band at vmid moves -36 to -73 MHz from -40 to 125 °C over the three corners, against the 25 MHz that the plan's drift inequality allows, and the mean slopes run from 805 to 1256 MHz/V against the plan's 780 MHz/V. The drift rows of the model will judge whether the window holds.

## Pump, bias and window, second cut

**bias_gen's cascoded outputs shared node names with its divider.** The first cascoded outputs had inner nodes nd1 and nd2, which the vdd/4 divider also uses, so vref came out at 0.42 V and the outputs at 70 µA. The output nodes are now named after their ports.

**The pump master's cascode sat in triode.** With a wide-swing bias the NMOS master had 0.09 V across it, which added up to 4 % of error that moved with the code. A self-biased cascode that followed failed at fast and 125 °C, where vn fell to 0.235 V, the cascode was left with 0.07 V and Icp·R reached +14 %. Each master (input, PMOS and NMOS) now has a diode-connected cascode at its top, with a ninth of the current through a resistor setting the mirror gates, which makes the spread nearly flat over the codes.

**The down mirror carried 4.5 % of mismatch** in one draw at 0.5 µm length. The NMOS master and down mirror are 1 µm long, which cut it to about 0.6 % in the same draw.

**bias_gen's amplifier had 2.3 to 5.1 mV of systematic offset** from unequal load drain voltages. Cascoded loads, self-biased through 32 kΩ, cut it to 1.4 mV.

**Icp·R needed three attempts.** Cascoded bias with self-biased pump mirrors and a 22.6 µm reference resistor gave -8.88 % at slow. Diode-connected cascodes in both pump masters with a 21.85 µm reference gave -7.72 % at slow and +7.46 % at fast, which meets ±8 %. Two ways to keep the outputs at 50 µA (a 5 % narrower pump input, a 19-finger PMOS copy) reached +9.0 and +9.5 % at fast and 125 °C in single runs, so every bias_gen output now gives 52.5 µA at typical. The remaining spread is mostly vdd (±5 % from the vdd/4 reference) plus about 2 % from process and temperature.

**The window comparator tripped early with little hysteresis.** With a ratioed pair and a ratioed cross pair (1.3), hi asserted 2.5 to 8 mV early with about 10 mV of hysteresis, because the pair's drains swing with the latch. Cascodes at the rails fixed hi, and lo, then 4 to 10 mV late at slow, was fixed by 2 µm NMOS loads.

## Phase noise, second cut

**The phase_noise row missed at every corner of the second cut.** The third cut meets it (see Amplitude loop and varactor bias, third cut). The vco_noise bench (schematic, estimates) gives -91.5 dBc/Hz at typical, -100.1 at slow and -80.9 at fast in the sign-off run. amp_ctrl's own noise reaches the tail at 80 to 134 nV/√Hz at 1 MHz, and the tank turns the resulting amplitude noise into frequency noise with a sensitivity on itail of -351 MHz/V at typical, +57 at slow and -949 at fast. The plan's tail budget (-114 dBc/Hz) leaves this path out. At slow the replica output (-103.9) and the varactor gate resistors (-105.8) also miss their budgets, because the replica filter's pole is at 18 MHz.

Each attempt below changed amp_ctrl or vco_core in a copy of the tree and reran the vco_noise bench (totals in dBc/Hz at 1 MHz):

| Attempt | Change | Result |
|---|---|---|
| 1 | switching pair 40, 48, 56 and 64 µm (`make pair-sweep`, slow) | -98.9, -99.5, -100.5, -100.3; 56 µm kept |
| 2 | amp_ctrl's dominant capacitor 2 to 8 pF | fast -88.7, but the amplitude was still 0.885 V after 350 ns, too slow a loop |
| 3 | 5 kΩ source resistor on amp_ctrl's output device | fast -91.0 |
| 4 | as 3, with the replica filtered by 100 kΩ and 20 pF | slow -97.1 with the amplitude at 0.48 V, because amp_ctrl's output ran out of headroom; the replica source fell from -103.9 to -110.9 |
| 5 | as 4, with 4 pF and a 25 kΩ detector gate resistor | fast -94.0 |
| 6 | amp_ctrl degenerated and lengthened, 2 kΩ varactor gate resistors | fast -91.9, the sensitivity on itail rose to -1075 MHz/V at 0.867 V |
| 7 | as 6, with a longer tail diode in vco_core | fast -96.5, slow -97.4 at 0.477 V with the output at its current limit |
| 8 | as 7, tail diode restored, wider output device | slow -104.7, fast -88.4, but amp_ctrl did not settle in band 0 at vhi in the vco bench |
| 9 | replica filter 100 kΩ with 20 pF (pole at 80 kHz), 2 kΩ varactor gate resistors, 25 kΩ detector gate resistors, 4 pF dominant capacitor | -92.7 typical, -100.7 slow, -83.9 fast, every vco row still met at slow and fast, settling not measured |

The replica and varactor-gate sources fall to -116 and -111 dBc/Hz or lower with attempt 9, so the tail path is what remains. Its sensitivity follows the amplitude at fast (-578, -908, -971 and -1075 MHz/V at 0.797, 0.825, 0.821 and 0.867 V) and changes sign at slow from run to run, so lowering the tank's amplitude-to-frequency conversion is the lever left, with a filter on the tail mirror gate that the amplitude loop can tolerate. None of these changes is in the circuits.

Three things in the estimate itself are still open. The amplitude loop gain is measured with a 1 MHz signal on a forced tank through the detector's 16 MHz high-pass, which may understate it by 15 to 30 times against an amplitude change riding on the carrier. The tail device's own flicker noise is counted in no source. With a large replica filter capacitor the varactor gate sensitivity is taken from a ramp rather than a step, which read about 20 % low in attempt 9.

**The loop bench stopped at slow in the sign-off run.** Its pump-off runs were 10 ns long, and at slow the first feedback edge after reset comes near 7 ns, so only one edge fell inside the run. They were made 13 ns long, and are 10 ns again, because the pump-on runs need only the first edge and place the later ones a reference period apart once the search is within 60 ppm. The rerun at slow then met every loop row but two: lock_step read +36.6 %, an overshoot where typical and fast fall short, and lock_charge read +34.7 % against ±30 %, with 1.1 µA of rest current into vctrl at slow (open).

## Amplitude loop and varactor bias, third cut

**The second cut's amplitude loop passed amp_ctrl's noise to the tail up to about 10 MHz.** It settled in tens to hundreds of nanoseconds. The tail gate now sits behind a 1.33 MΩ and 21.6 pF low-pass, the tail device is 280/0.52 µm, and amp_ctrl's integrator is a degenerated PMOS pair of about 0.24 µS into 15 pF. The loop crosses over at 2.04, 1.29 and 3.07 kHz (typical, slow, fast) with 69.1, 75.7 and 65.6° of margin, and the phase-noise estimate is -106.7, -104.5 and -108.2 dBc/Hz at 1 MHz (vco_noise bench, schematic, estimates).

**A 1 MΩ tail filter resistor put the pole above 10 kHz at fast and 125 °C.** It is 1.33 MΩ, which gives 9.6 kHz there and 4.8 to 6.6 kHz at 25 °C.

**An NMOS input pair for the slow integrator failed at fast and 125 °C.** The pair is PMOS, with 50 nA tails and 7.8 MΩ of rhigh degeneration, so that its transconductance is set by the resistor at every corner.

**A simple mirror load gave the integrator an offset that moved with vc.** The load is a cascoded NMOS mirror with its diode side stacked, so that both devices see one drain voltage and the offset stays within about 1 mV over vc's range.

**The NMOS switch that held vc low while disabled leaked about 3 nA at fast and 125 °C,** which offset the 15 pF integrator by about 10 mV. No switch on vc is on while enabled. amp_ctrl is disabled at its PMOS mirror gate, and a PMOS clamp with a reversed gate pulls vc down only while en is low.

**A degenerated PMOS tail reference rested too low at slow,** outside the integrator's output range. The reference is an NMOS degenerated by 10 kΩ into a PMOS mirror of four, and vc rests between 0.36 and 0.69 V over the corners, bands and temperatures. A smaller mirror diode ran in triode, and the diode is 16/1 µm in four fingers.

**The vctrl current of the second cut was a measurement artefact.** The 0.67 µA at typical and 1.2 µA at slow came from a mean over a window not aligned to whole tank cycles, taken while the varactor gates still settled after a kicked start. With whole-cycle means and the gate bias preset at its loaded value, the vco bench gives -0.051, -0.034 and -0.041 µA at worst over the bands and temperature points (typical, slow, fast), and the varactors conduct under 5 nA. The pump bench's spur with that load is -68.5, -68.8 and -68.1 dBc, where the artefact's 0.4 µA had given -59 dBc at code 0.

**A 20 µm long MOS capacitor on the replica filter added noise of its own** through its channel resistance. The filter capacitor is a thick-oxide NMOS of 4 µm length, which draws no gate current.

## Phase-noise estimate, third cut

**Restarts read every node a few percent low.** The restart's cycle means divided the samples' integral by the whole cycle, while at a 2.5 ps step the samples span up to two steps less. The initial conditions and the tail tie were about 2.75 % low, so the kicks ran away from the rest point. Cycle means now interpolate both ends.

**Cold starts ran one detector only.** Starting from opposite tank voltages charged the detector couplings 85 mV apart for tens of nanoseconds, which biased the detector error by about 3 mV. Every cold start is now a symmetric current pulse, and the detector error is averaged over whole tank cycles.

**A rest search from chained restarts was dropped.** Errors at one hold differed by 20 mV, and the frequency crept up 2 to 4 MHz with each restart of a restart. Each band's search runs start cold and last 6 ns.

**`make sideband` could not pass as first written,** because it searched signoff's summary line for a format that line does not use. It reads the bench's own log and fails when no ratio is printed or the ratio is more than 3 dB from 1. Its run at typical on the tail gate read 0.82 (-1.7 dB) of the estimate.

## Loop bench, third cut

**lock_step missed at every corner (-37, +35 and -34 %).** The expected step took the tuning curve's slope, measured with amp_ctrl settled again at each point, which reads about 10 % high at typical and fast against the gain of a fast vctrl step. It had no varactor doublet, and it judged each feedback edge against the oscillator's phase at the same instant, although the divider reports the phase 0.4 to 0.7 ns later. The loop bench now fits the doublet and the step's gain from a 20 mV vctrl step of the oscillator bench deck with the varactor gates preset, measures the latency from the stepped and unstepped runs' oscillator and feedback edges, and takes all three into the expected step. lock_step then read -20.4, +24.1 and -16.3 % (loop bench, schematic, commit febb6df), and -19.2, -18.0 and -15.5 % once the pump fix below was in (CI run on commit e44fc45). The doublet alone left typical at -35.7 %.

**The whole loop's rest current was a timing offset at the detector.** The loop bench showed about 1.2 µA flowing into the filter beyond the pump's charge (1,175 nA at typical). Operating points of the whole loop with an ammeter on every terminal of vctrl gave at most 5.9 nA at every corner and temperature end (`make vctrl-currents`). An ammeter on the pump output in the pump-on run showed that the pump itself delivered 4.3 fC a cycle at zero measured lag. The feedback edge at the detector rises in 50 ps against 23 ps for the reference, because a 1x flip-flop in div4_static drives it, and the detector fires later on the slower edge. The rest figure subtracts only Icp times the lag, so it counted this offset of about 21 ps as a current. The offset loads no node, so neither the spur nor the lock rows carry it. A trial with the reference receiver's stage on fb cut it to 3 ps and the rest figure to 182 nA at typical. That buffer is not in the circuits yet (open).

**The whole-loop operating point failed at -40 °C from a free start.** The current audit starts it from the detector in reset, with a 1e14 Ω shunt on every node and a first solution at a raised gmin.

**The pump-off search took two or three 10 ns runs a corner.** With the pump off, the whole loop runs 272 to 949 ppm above 32 fref at the tuning runs' lock point, and the first step by the tuning slope overshot by about a tenth. The search starts from that offset at the corner and steps by the step's gain.

**The pump delivered more charge than Icp times the lag after a phase step (lock_charge).** vctrl moved 35.1 % more than the pump's charge explained over the ten stepped cycles at slow (+24.4 % at typical, +10.3 % at fast, loop bench, commit febb6df). The first stepped pulse carried Icp times its added lag within 5 %, the later ones up to 39 % more, while the stored charge stayed flat between pulses. The pump's matching amplifier compared the replica with out itself, so it followed each pulse's step on vctrl and raised the up current for tens of nanoseconds after every rise. A 500 kΩ and 1 pF low-pass on the amplifier's input brought lock_charge at slow to +10.3 % (loop bench, schematic, commit c8e9e40). Its 1 pF, though, hung on vctrl through 500 kΩ, so that below 320 kHz vctrl carried a pF more than above it, and the model bench rejected the load as no capacitance. The low-pass is now 5.5 MΩ of rhigh and 0.1 pF, with about the same time constant and a tenth of the load, and lock_charge reads +12.2, +9.6 and +9.0 % (typical, slow, fast, CI run on commit e44fc45), with model agreement at 2.5 to 3.8 %. About +10 % remains. In the pump-only deck with the first low-pass, small pulses near balance still carried up to 1.26 times Icp per ps of lag. With the filter the whole loop's operating point failed at fast from a free start, so the admittance runs solve it at a raised gmin first.

**The model bench takes the tuning slope as Kvco (open).** Inside the loop the oscillator answers with the gain of a fast vctrl step, 947, 1143 and 951 MHz/V against tuning slopes of 1050, 1168 and 1065 MHz/V (loop bench, commit febb6df), because the amplitude loop does not settle again within the loop's time constants. The model bench's bandwidth and phase_margin figures therefore take a Kvco about 10 % high at typical and fast and 2 % high at slow, which puts the bandwidth a few percent high. healq_ctrl's gain calibration measures the settled slope as well, since it waits for the amplitude loop at the gain tap. The model bench does not fit the step's gain yet.

**The settling figures moved when the deck text left Python.** Passing the reference period to the plain settling deck through a .param instead of a literal moved lock_error_ps from 2.086 to 2.065 ps and model_error_pct from 3.88 to 4.04 % at slow, with every other figure the same. The two figures carry about that much numerical noise of the solver's time steps, far inside their limits.

## Oscillator core layout

**The tail filter capacitor did not fit one MIM.** The kit's cap_cmim stops at 8 pF, so the 21.6 pF of XCTG is drawn as three 7.2 pF units in parallel (XCTG1 to XCTG3).

**The first drawing loaded the tank with more wiring than the estimate.** The benches had carried 15 fF a tank node. With both sides of each bank switch leaving towards the same bus, the buses ran side by side and coupled. The switch sides now leave in opposite directions and the pair's metal bands are narrow. The extracted tank wiring is still 50.5 fF on outp and 53.8 fF on outn.

**The core's row was first judged on the schematic.** The first vco_core configuration listed the blocks around the core as cells too, and a listed parent hides its child's layout. Only vco_core is a cell now, and the coil, amp_ctrl, bias_gen, vco_buffer and the latches come in as SPICE.

**The kit's cell library slowed every core transient by about 15 s.** Only bias_gen's enable inverter needs it, and only in the bias operating point. The core bench now includes the cell netlist in that run alone.

**Magic's finger-by-finger netlist ran nine times slower and 680 MHz low.** Magic extracts each gate finger as its own device, so the core came out as 414 MOS devices instead of 19, and one oscillator run took 41 s against 4.5 s. The kit's RF MOS model also adds 40 nm to the charge model's gate length (dlq) of a device with fewer than three fingers, so 120 one-finger varactor and replica devices carried far more gate capacitance than the 48- and 24-finger devices drawn. At typical the oscillator ran at 7.26 GHz on Magic's netlist and at 7.94 GHz with the same fingers merged. The core bench on Magic's netlist reached only 8.07 to 8.10 GHz at vhi, below the 8.2 GHz of core_range_high. The simulated netlist is now Magic's with each group of parallel fingers merged into one device with ng fingers, their summed width and their own junction areas, and with every wire capacitor kept (scripts/merge_fingers.py, `make extract`).

**The extracted core ran about 190 MHz fast although its wiring is heavier.** Post-layout devices (pre_layout=0) leave out the overlap and fringe capacitance that the extraction is meant to supply, and the drawn wiring does not make up for it. At typical, band 0 at vmid moved from 7.690 GHz on the schematic to 7.884 GHz on the extracted core, above the 7.8 GHz of end_band_low. XCF grew from 41 to 61 fF (5.23 to 6.35 µm), which brought band 0 at vmid to 7.692, 7.583 and 7.741 GHz and band 7 at vmid to 8.273, 8.240 and 8.249 GHz at typical, slow and fast. The extracted tank tunes over a narrower band (508 MHz from band 0 to band 7 at vmid at fast, against 583 MHz on the schematic), so the end bands keep only 40 to 59 MHz of margin.

**The logic bench's slipping case failed on the first extracted tank.** The case ramps the reference 25 MHz past band 2 at the rail, to 259.76 MHz, and expects a relock in a higher band. With XCF at 61 fF and the first bank, band 7 centred at about 8.25 GHz in the generated parameters, more than half a band step (the calibration's error limit of 7 counts) below 32 times that reference, so the calibration gave cal_fail. The extracted tank's span had narrowed, so the top band no longer centred high enough above band 2's reach. The bank units grew by 10 % and XCF shrank to 57 fF, which widened the span from band 0 to band 7 at vmid to 580 MHz at fast and put band 7's centre at 8.307 GHz at typical. The case then relocked in band 7 (logic bench, 23 cases, 0 failures).

**The extracted core left out the kit's own overlap and contact capacitance.** `signoff extract` writes pre_layout=0 on every MOS device, with which the kit's models shorten the charge model's length by 20 nm and the overlap by 9 nm, because they expect the extractor to add the gate-to-contact capacitance. Magic extracts wires only, so the merged netlist carried about 54 fF less differential tank capacitance than the chip will. With pre_layout=1 on the core as then drawn, band 7 at vhi fell from 8.544 to 7.958 GHz at typical, 8.506 to 7.927 at slow and 8.531 to 7.933 at fast (core bench), and the vco bench found no band step inside 7.8 to 8.2 GHz. The merged netlist now sets pre_layout=1 on every MOS device. XCFP and XCFN shrank from 64 to 36 µm and XCF from 57 to 47 fF, split so that band 7 at vmid sits alike at slow and fast, and the bank units grew 5 % in area to keep the span. A first cut with XCF at 45 fF put band 0 at vmid at 7.721 GHz at fast, because the narrower fixed capacitors also shed about 4 fF of wiring a tank node. The vco bench then gave band 0 at vmid 7.648, 7.525 and 7.704 GHz and band 7 at vmid 8.335, 8.300 and 8.303 GHz (typical, slow, fast, commit ac8e49a).

**The core broke the kit's wide-metal space rule at both Metal5 spines.** The vss straps from the spines to the tail filter capacitor's bottom plates ran from 10 to 60 µm only, so above them each spine stood 0.48 µm from a plate wider than 10 µm for 12.28 µm, where the kit's rule M5.f asks for 0.6 µm. The kit's KLayout deck, as `signoff run signoff/vco_core.toml --only drc` runs it, passed on that drawing with the notch in it. A KLayout separation probe run by hand outside the project, which counts a notch as a space, found both places. The straps now run the plates' full height and close the notch. On the new drawing that probe finds no space under the limit of M1.e, M1.f, M2.e to M5.f or TM2.bR, and the merged netlist changed in one wire capacitor only, tailg to vss, from 76.5 to 76.9 fF.

## CI time

**CI ran over its budget of 30 minutes and 9,000 s of CPU.** The second cut's `.ci/run` took 78 minutes and 20,941 s on a shared machine. The first round of cuts (shorter amp_ctrl searches and settling, fewer kicks) brought it to 37 minutes and 11,225 s, but the model bench then stopped at fast on a gain count that the calibration rejected (see Loop model). The second round (better first guesses, swept pump decks, one process for the bias points, a 100 ps settling step, a 60 ppm pump-off search) gave 33 minutes 45 s and 10,806 s in a fresh clone on commit 758ad5b. The loop bench alone takes 4,880 s, and the model bench runs six times because its fault reruns phase_margin at every corner. After the review mends (one amp_ctrl tracker whose points start from the rest point that the run before points to, and the bias points in one process for both noise benches) the run on commit 976fd62 took 29 minutes 6 s and 9,238 s, within the wall-time budget and 2.6 % over the CPU budget. The loop bench then took 4,163 s. The third round ran the oscillator transients on bias_gen's output currents as sources, which halved the vco bench, forked the stepped and unstepped whole-loop runs in memory after their shared start, loaded the loop's lanes with the lane loads' input capacitance, and left the 250 MHz dividers out of the quadrature samples. Settling-run shortcuts were tried and dropped, because a looser step control (trtol 2) moved the detector lags by up to 4.8 ps and model agreement from 11.5 to 13.1 %, and a 2.5 ps step in the ISF run moved the varactor gate sensitivity from -431 to -291 MHz/V. The run on commit 60616f6 took 26 minutes 51 s and 8,231 s, within both budgets.

**The first cuts for the layout's room missed the review's target.** With the window bench, the shorter settling and doublet runs, three rest cycles and the leaner divider and pump benches, the run on commit a111a52 took 26 minutes 34 s and 7,753 s against 24 minutes and 7,500 s. The fault on phase_margin still reran the model bench's own oscillator noise estimate, so the faults took 464 s, and the three loop benches started last and ran side by side at 8.4 s of CPU per simulated nanosecond against 6.5 s alone. The model bench now takes the estimate from a fingerprinted table of vco_noise runs, and the run on commit a7822bf took 17 minutes 11 s and 5,636 s.

**A noise-estimate cut moved the upconverted flicker by 17 dB.** Before the fourth round, the ISF kick run at the 2.5 ps step of the other oscillator runs was tried in place of 1 ps. It saved 50 s of the vco_noise bench's 128 s and moved the total at 1 MHz by only 0.03 dB, but the upconverted flicker rose from -153.1 to -136.5 dBc/Hz, because the ISF's average, which sets the upconversion, is a small difference of large phase steps and follows the integration error (vco_noise bench at typical, commit e3100b9). The kicks stay at 1 ps.
