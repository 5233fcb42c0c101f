Design review
=============

The plan was reviewed before design work by reading and hand calculation, from the requirements and the plan alone, and a second review of the plan added four cases (S1 to S4). The first transistor cut was then reviewed by reading, hand arithmetic, single-block runs and planted mutations of the measurement code (R1 to R5 and T1), and the revised plan by reading and arithmetic (P1 to P5). The second cut was reviewed from a clean-clone CI run, single-purpose audits with single-bench runs and planted mutations (V1 to V5), and its revised plan by reading and arithmetic (P6 to P10). The second cut's logic, test and CI-time findings (L1 to L7, T2 and C1) were mended next. Each finding below held for what was reviewed, and the design carries its fix. A test or run marked pending belongs to a part that is not built yet or a row that is not met, and its row stands in ``signoff/pending``. Runs are schematic runs of the named bench (``signoff sim signoff/healq.toml BENCH --corner CORNER``) unless they are marked as the model, and since the oscillator core was drawn (S3) every bench simulates the extracted core. Figures of V1 to V5 and P6 to P10 come from the CI run on commit e44fc45, and those of L1 to L7, T2 and C1 from the CI run on commit a7822bf, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A beta-multiplier bias makes Icp·R rise about 35 % from 25 to 125 °C, which pushes the bandwidth from 5 MHz to 7.4 to 10 MHz at the hot corner.
     - Blocks bandwidth and phase margin
     - ``bias_gen`` forces vdd/4 across an rppd of the filter's unit width, so Icp·R follows vdd only. Kvco is taken as the local slope at the lock point.
     - ``pfdcp`` row icpr_spread at every corner, each of the eight codes at the corner and at -40 and 125 °C (-7.72 to +7.46 % with cascoded mirrors). ``model`` rows bandwidth and phase_margin at every corner, with the worst case over 7.8 to 8.2 GHz and both temperature ends (model), and the tests of ``healq/loop_model.py`` on known filters. Planted fault ``filter_resistor_half``.
   * - 2
     - At a reference halfway between two bands, half a step plus one count leaves vctrl 0.15 to 0.17 V from mid, and an untracked MOS varactor adds about 0.1 V over 165 °C, so the drift flag rises in the temperature sweep.
     - Blocks drift rows
     - The varactor gate bias comes from a threshold-tracking replica. The band search compares the two nearest bands over 1024-cycle windows and waits 1.5 µs after each change.
     - ``vco`` bench prints each band at vmid at -40 and 125 °C (drift -36 to -73 MHz over the three corners, above the 25 MHz allowance). ``logic`` bench case ``lock_between_bands``. Drift rows: pending (temperature sweeps of the model).
   * - 3
     - Coverage judged at 0.3 and 0.9 V, outside the comparator trips at 1.14 V, lets a band be accepted that raises the flag at once, and relock can repeat a failed band.
     - Blocks drift and lock rows
     - The control window is the comparator span scaled with vdd, and the range rows are measured at vlo and vhi. The pump currents are measured at vlo and vhi.
     - ``vco`` rows range_low, range_high and band_overlap; ``pfdcp`` currents at vlo and vhi and the window trip rows; ``logic`` bench cases ``cal_fail_reference``, ``same_band`` and ``lock_timeout``.
   * - 4
     - The divide chain on I alone adds 10 to 25 fF to I and skews I and Q by 1.5 to 4°.
     - Blocks quadrature
     - Q carries an identical dummy pair of ``cml_latch_lp`` behind a matched wire, and the divider bench includes both.
     - ``divider`` bench, quadrature row with 20 mismatch samples at each corner.
   * - 5
     - A kit flip-flop's reset path gives 0.45 to 0.7 ns of up/down overlap at slow, and with 10 % pump mismatch the static offset reaches 55 to 70 ps against the 50 ps lock rows.
     - Blocks lock rows
     - The detector resets through a NAND2 and gates its outputs with the reset. The pump has a replica branch and an OTA for matching.
     - ``pfdcp`` bench: overlap 128 ps at typical, 180 ps at slow and 90 ps at fast, static offset -2.5, -4.4 and -1.2 ps, up/down mismatch 0.11 to 2.75 % in the ten samples of spur_mismatch (mismatch × overlap about 3.5 ps). ``loop`` rows lock_typ and lock.
   * - 6
     - The whole transistor loop, about 530 PSP devices, needs one to two hours a corner for a microsecond.
     - Blocks lock rows in CI
     - The loop bench uses two runs: settling with a behavioural oscillator and dividers fitted at the corner, then ten reference cycles of the whole transistor loop started in lock.
     - ``loop`` bench; the CPU time per simulated nanosecond of the whole transistor loop is recorded in the simulation-time note in ``doc/``.
   * - 7
     - A slowly slipping loop stays within two counts, and a handshake into a stopped clk_fb4 hangs the search.
     - Blocks lock recovery
     - ``lock_sense`` catches pulses wider than 300 ps, and the logic's handshakes time out after two windows.
     - ``logic`` bench cases ``fb_stop_search``, ``fb_stop_gain`` and ``slipping``, and the Icarus reset test with clk_fb4 held still (rows logic_bench and logic_reset). Planted fault ``window_close_timeout``.
   * - 8
     - clk_ref4 reaches 64.06 MHz at a 256.25 MHz reference, faster than the 16 ns the plan timed.
     - Degrades margin
     - The flow is constrained at 15.6 ns.
     - Pending (flow rows logic_slack_slow and logic_slack_fast).
   * - S1
     - At the fast corner, with 10 % less tank capacitance, the lowest band sits near 7.97 GHz at vmid, so locking at 7.8 GHz needs vctrl near vlo and drift then raises the flag.
     - Blocks drift rows at the range ends
     - The bank is sized so that the end bands at vmid come within half a step of 7.8 and 8.2 GHz at every corner.
     - Own rows end_band_low and end_band_high on the ``vco`` bench at every corner; drift rows: pending.
   * - S2
     - Noise on the varactor gate bias modulates the frequency with the full Kvco, which the tank ISF estimate does not see.
     - Phase noise estimate low by up to 5 dB
     - The replica bias has a low-impedance, decoupled output. The noise bench must add the bias and tail sensitivities times their noise densities.
     - ``vco_noise`` bench: each source from its sensitivity times its ``.noise`` density, printed at every corner. The phase_noise row is not met (pending).
   * - S3
     - The oscillator rows are judged on the schematic, although the specification asks for the extracted core.
     - Rows can pass that fail after layout
     - The oscillator core is drawn (``layout/vco_core.py``), signed off in its own configuration of kind analog, and every bench simulates Magic's extraction of it with its parallel fingers merged (``make extract``). The tank wire estimates left the benches, and XCF grew from 41 to 61 fF.
     - ``core`` bench of ``signoff/vco_core.toml`` (core_range_high, every band at vhi on the extracted core), and the ``vco`` and ``vco_noise`` rows on the extracted core at every corner. Planted fault ``layout_switch_width`` (a bank switch drawn at half its width), caught by LVS.
   * - S4
     - A coil loss fixed over temperature hides 26 to 55 MHz of drift.
     - Drift rows can pass falsely
     - The coil's series resistance follows its metal's temperature coefficient, nominal at 25 °C.
     - ``vco`` bench band figures at -40 and 125 °C.

   * - R1
     - At slow, Kvco of 1200 MHz/V at the lock point with Icp·R of 0.91 V gives 7.65 MHz of bandwidth against 7 MHz, and C2 of 1.7 pF caps the phase margin near 60°.
     - Blocks bandwidth
     - amp_ctrl holds the tank amplitude, the gain calibration picks one of eight pump codes, C2 is 1.0 pF, and the bias and pump mirrors are cascoded.
     - ``model`` rows bandwidth and phase_margin at every corner with the calibrated code (model, CI run on 60616f6: 5.89, 5.94 and 6.24 MHz worst, 62.5, 63.2 and 60.7° at typical, slow and fast); ``pfdcp`` rows icpr_spread, code_step_min and code_step_max.
   * - R2
     - Phase noise at slow misses on bias noise. The varactor gate resistors, the replica output and the low tank amplitude give about -100.6 dBc/Hz before tail noise.
     - Blocks phase noise
     - Amplitude held at 0.8 V, a tail capacitor, an RC-filtered replica, and a noise bench that adds every bias source.
     - ``vco_noise`` row phase_noise at every corner, each source printed. Not met (pending): -92.0, -100.7 and -80.9 dBc/Hz at typical, slow and fast (CI run on 60616f6), now dominated by amp_ctrl's own noise on the tail.
   * - R3
     - Quadrature is offset over slow edges, and the divider bench drove vco_buffer with 0.9 V at every corner and judged only the rising I-to-Q spacing.
     - Blocks quadrature
     - iq_driver, offset targets for every stage, the divider bench driven by the oscillator with amp_ctrl, and the worst of the four edge spacings.
     - ``divider`` row quadrature, 20 samples at every corner. Not met (pending) after five recorded attempts.
   * - R4
     - The ten transistor cycles showed the count and the pump's polarity, not lock, and vctrl rose 62 mV from the pump's enable transient.
     - Lock rows prove less than they claim
     - The pump starts settled from the operating point, the lag's fall is judged against the proportional path, vctrl against the pump's charge, the oscillator against 32·fref with the pump off, and hi, lo and wide over the last ten settling cycles.
     - ``loop`` rows lock_flags, lock_frequency, lock_step and lock_charge, and model_agreement. lock_step is not met at any corner and lock_charge at slow (pending).
   * - R5
     - window_cmp has about 2 mV of hysteresis and trips 30 mV outside the window at slow.
     - Blocks drift flags
     - Cross pair above the load diode with cascodes at the rails, trips within 10 mV, hysteresis 10 to 30 mV.
     - ``pfdcp`` rows window_trip_hi, window_trip_lo, window_hysteresis_hi and window_hysteresis_lo at every corner. Planted fault ``window_cross_gate``.
   * - T1
     - 20 of 48 planted mutations of the measurement code survived its tests.
     - Figures can pass falsely
     - Tests with unequal values in both orders, windows and starts that change the answer, signs with a tolerance in seconds, garbled files, and figure code moved from bench scripts into tested functions. division_ratio now fails on unequal periods.
     - The project's tests (``make test``), among them ``tests/test_wrdata.py``, ``tests/test_cycle_counts.py`` and ``tests/test_windows.py``. A few worst-case picks still stand in bench scripts (vco, model, pfdcp and loop), untested.
   * - P1
     - The drift inequality assumed 130 MHz steps while the first cut's steps reached 160 to 190 MHz at slow, and a 130 MHz allowance fired cal_fail at a covered reference.
     - Blocks drift flags and lock
     - Steps of at most 140 MHz, a mean slope of at least 720 MHz/V on every band, and cal_fail's allowance from the largest measured step.
     - ``vco`` rows band_step and tuning_slope at every corner (largest step 104, 120 and 89 MHz; smallest slope 809, 805 and 827 MHz/V). ``logic`` case ``lock_between_bands``. Drift rows: pending.
   * - P2
     - The gain calibration measured from vmid to vhi while the lock point sits below vmid, and two counts 20 apart carry ±10 %.
     - Blocks bandwidth
     - Kvco is measured on the lock point's side at a tap 0.12 V from vmid over 4096-cycle windows, and the model checks lock points at both ends of the search residual.
     - ``model`` row bandwidth, with the calibration's allowance of a quarter of the gain target so that the end codes serve the fast corner; ``logic`` lock cases check the tap side, the Kvco count and the pump code; ``vctrl_ref`` gain taps at 0.48 and 0.72 V at typical.
   * - P3
     - The quadrature budget did not close, because vco_buffer and the 8 GHz latches gave most of the error and iq_driver's offset was not budgeted.
     - Blocks quadrature
     - An offset target for every stage of the 8 GHz and 4 GHz paths, power rechecked.
     - ``divider`` row quadrature, not met (pending). At 0.13 µm the latch pairs have an offset floor near 3 mV against the 2 mV target.
   * - P4
     - Settling amp_ctrl at every oscillator point would cost about 46 CPU-hours a run.
     - Blocks CI time
     - amp_ctrl's rest point is found once per band in short runs, later points start from it, and a point fails on more than 1 % of amplitude drift.
     - ``vco`` bench (108 to 138 s of CPU a corner in the CI run on 60616f6, each point starting from the rest point of the points before it, with bias_gen's output currents as sources). CI as a whole took 26 minutes 51 s and 8,231 s of CPU, within its budget.
   * - P5
     - A clk_fb4 that stops in the gain window returns a count of 0, a code is picked from a negative Kvco, and nothing searches again.
     - Blocks lock recovery
     - cal_fail on a gain count that times out or lies out of range, and a lock timeout of 16 windows after closing.
     - ``logic`` cases ``fb_stop_gain``, ``cal_fail_gain`` and ``lock_timeout``.
   * - V1
     - Phase noise missed at every corner (-92.0, -100.7 and -80.9 dBc/Hz), because the amplitude loop settled in tens to hundreds of nanoseconds and passed amp_ctrl's own noise to the tail gate up to about 10 MHz.
     - Blocks phase_noise and jitter
     - A 1.33 MΩ, 21.6 pF low-pass between the tail diode and the tail gate, a 280/0.52 µm tail device, a slow degenerated integrator in amp_ctrl, the replica filtered by 330 kΩ and 20 pF (15 to 34 kHz) and 2 kΩ varactor gate resistors.
     - ``vco_noise`` row phase_noise at every corner (-106.7, -104.5 and -108.2 dBc/Hz, estimates), with each source and each filter resistor printed. Own rows amp_loop_crossover, amp_loop_margin and amp_loop_settle (2.04, 1.29 and 3.07 kHz, 69.1, 75.7 and 65.6°, 0.31, 0.37 and 0.22 ms, model from stage gains measured at the corner). ``model`` row jitter. Every ``vco`` row at every corner.
   * - V2
     - The noise estimate read the amplitude loop's gain through the detector's high-pass on a forced tank, left the tail device out, kicked below the rest amplitude and took sensitivities from one step.
     - Estimate wrong in both directions
     - The loop gain at 1 MHz is composed from stage gains measured on the running oscillator. The detector is averaged over both half-cycles, the tail device and every filter resistor are sources, the kicks run at the rest point with the slow nodes preset, and each sensitivity comes from steps of both signs with its scatter printed.
     - ``vco_noise`` bench at every corner and the tests of ``healq/noise_char.py`` and ``healq/amp_loop.py``. ``make sideband`` (outside CI) at typical, a 3 mV tone at 10 MHz on the tail gate: 0.82 of the estimated sideband (-1.7 dB).
   * - V3
     - The oscillator was read as pushing 0.67 µA into vctrl at typical, and the whole loop as carrying 1.19 µA of rest current, which no spur or lock bench carried.
     - Spur and lock figures optimistic
     - The oscillator's figure was a measurement artefact (a window not aligned to tank cycles while the varactor gates settled). The vco bench now takes whole-cycle means with the gate bias preset, the pfdcp bench carries the largest current of its own oscillator runs on vctrl, and the settling run carries the current of the tuning run nearest the lock point.
     - Own row vctrl_load at every corner (-0.051, -0.034 and -0.041 µA). ``pfdcp`` row spur with the load at codes 4 and 0 (-68.9, -69.2 and -68.3 dBc). ``loop`` row lock_charge (+12.2, +9.6 and +9.0 %), after the pump's matching amplifier was made to ignore each pulse's step on vctrl. ``loop`` rows lock and lock_typ with the load. ``make vctrl-currents`` (outside CI), an ammeter on every terminal of vctrl in the whole loop at the lock point: at most 5.9 nA at every corner and at -40 and 125 °C. The whole loop's 1.19 µA of rest current was a timing offset at the detector (the feedback edge rises in 50 ps against 23 ps for the reference), which the rest figure read as a current.
   * - V4
     - lock_step missed at every corner, because a fast vctrl step reaches the varactor gate through the coupling capacitor and the oscillator first answers with about 85 % of its static gain.
     - lock_step compares with a wrong expectation
     - The varactor bias network's pole and zero are fitted from the oscillator's response to a vctrl step at the corner and carried in the loop model's phase margin and expected step. The expected step also takes the step's own gain, because amp_ctrl does not settle again within the ten cycles, and the feedback divider's latency measured from the oscillator's phase.
     - ``loop`` row lock_step at every corner (-19.2, -18.0 and -15.5 % in the CI run on commit e44fc45), with immediate fractions of 0.89, 0.90 and 0.86, time constants of 2.4, 2.7 and 2.1 ns, step gains of 947, 1143 and 951 MHz/V against tuning slopes of 1050, 1168 and 1065 MHz/V, and latencies of 0.49, 0.69 and 0.38 ns. ``model`` rows bandwidth and phase_margin with the doublet. Tests of ``healq/loop_meas.py`` and ``healq/loop_model.py``.
   * - V5
     - Quadrature missed by about six times at slow, where the edges past the tank are near-sinusoidal and the kit draws length and width errors once per instance.
     - Blocks quadrature
     - No new attempt. The analysis with edge rates per stage, the kit's mismatch terms and the error per spacing that the row needs is in the design failures note. The next attempt, once the specification is built, is a DC-only duty servo on each lane buffer.
     - ``divider`` row quadrature, pending. Edge rates per stage at slow from the ``divider`` bench without mismatch (35.9 V/ns at the tank down to 5.16 V/ns at the lanes), and four mismatch samples at slow (1.54° σ per spacing against about 0.34° that the row needs).
   * - P6
     - The varactor gates' only DC path runs through their resistors and the replica filter, so their gate current sets a bias drop that follows temperature and that no bench saw.
     - Blocks drift rows
     - A 330 kΩ filter resistor, a thick-oxide filter capacitor without gate current, and benches that preset the gate bias at its loaded value. The varactors conduct under 5 nA.
     - Own row gate_bias_drop at every corner, worst over the bands and temperature points (0.72, 0.20 and 1.63 mV).
   * - P7
     - A vctrl current of 1.3 µA at the 123 µA code gives about 43 ps of static offset against the 50 ps lock rows, and brings the lock pulse near lock_sense's threshold.
     - Blocks lock rows
     - The vctrl current is at most 0.4 µA, and lock_sense's threshold keeps 100 ps over the overlap plus the static offset.
     - Own rows vctrl_load (see V3) and lock_sense_margin at code 0 (173.8, 248.4 and 135.4 ps, thresholds bisected at 304.8, 434.0 and 227.0 ps).
   * - P8
     - With a slow amplitude loop, a temperature point that starts from the 25 °C rest point keeps the wrong tail current, and a closed-loop step of a 1 ms loop cannot be simulated.
     - Drift figures prove less
     - Each band and each temperature point finds its own rest point on the preset slow nodes, and the loop's gain, margin and settling come from a model of stage gains measured on the running oscillator.
     - ``vco`` bench at every corner (tank_amplitude 0.823, 0.746 and 0.857 V at worst). Own amplitude-loop rows in ``vco_noise`` (see V1) and the tests of ``healq/amp_loop.py``.
   * - P9
     - The loop gain spreads about 4 to 1 over the corners, so a 2 kHz crossover leaves slow settling in 1.5 ms, and a band step that has not settled biases the two-band comparison.
     - Blocks settling, degrades drift margin
     - The integrator's gain is set by its degeneration resistor, the crossover may reach 4 kHz at fast, and healq_ctrl waits for the amplitude loop after enable, before each fine window and before the gain calibration, with the wait in register 7.
     - Own rows amp_loop_crossover, amp_loop_margin and amp_loop_settle (see V1). ``logic`` cases ``amplitude_wait`` and ``amplitude_wait_register`` with the oscillator model's amplitude settling and its AM-to-FM gain.
   * - P10
     - The quadrature verdict overlooked a DC-only duty servo on each lane buffer.
     - Row not shown out of reach
     - The row stays pending, and the duty servo is its next attempt once the specification is built.
     - ``divider`` row quadrature, pending.
   * - L1
     - The clk_ref4 side left reset asynchronously, so a state register released one edge before bias_en left the sequencer in BIAS with the bias off, ending in cal_fail.
     - Blocks start-up
     - A two-flop reset synchroniser for the clk_ref4 side, asserted at once and released on clk_ref4, and bias_en high in every state but OFF.
     - ``logic`` case ``reset_skew`` (bias_en's flop released one clk_ref4 edge after the state register). On the logic of commit e3100b9 it missed 10 checks and ended in cal_fail at 440.3 µs.
   * - L2
     - The Icarus reset test passed through X-optimism: rst_n started low with no falling edge and clk_fb4 was held, so the clk_fb4 side was never reset.
     - logic_reset passes falsely
     - rst_n starts high and falls while clk_fb4 runs, and the test counts unknown state bits as well as outputs.
     - ``logic`` row logic_reset, 13 outputs and 332 state bits, the judged figure their sum. The old set-up on today's logic leaves 21 state bits unknown.
   * - L3
     - retry, after_loss and loss_band survived a disable and enable, so a second start reached cal_fail after one search.
     - Degrades recovery
     - A disable clears the retry and loss records.
     - ``logic`` case ``disable_retry`` (cal_fail after one search on commit e3100b9).
   * - L4
     - Setting the fixed-code bit during a search closed the loop with the reset pump code.
     - Wrong loop gain
     - A fixed code or band takes effect at once with the pump off, and a fixed band set during a search restarts it in that band.
     - ``logic`` case ``fixed_code_search`` (locked with code 3 on commit e3100b9).
   * - L5
     - A drift flag that rose after a loss of lock waited for the 16-window timeout before a search started.
     - Slow recovery
     - After a loss, the flag starts the search at once.
     - ``logic`` cases ``drift_after_loss`` (no search within 100 µs of the flag on commit e3100b9) and ``same_band``.
   * - L6
     - The search picked the band nearest in frequency, although the slopes below and above vmid differ.
     - Degrades drift margin
     - Each fine count error is weighted by the tuning slope on its side of vmid, from a slope ratio in register 5 (reset value 62/64 from the typical block runs).
     - ``logic`` case ``band_slope``, with the curve above vmid scaled to 0.6 and the matching ratio written (locked in band 5 at 0.679 V on commit e3100b9).
   * - L7
     - The logic bench's typed-in block parameters no longer matched the oscillator, and cal_fail's allowance depends on them.
     - Logic bench judged an old design
     - The typical parameters are generated from the vco, model, pfdcp and window benches at typical by ``scripts/model_params_typ.py`` into ``models/model_typ.json``, which names its generator, commit and runs. The bench refuses a parameter file without a generator.
     - ``logic`` bench with the generated set, and the tests of ``healq/block_params.py``. The model's drift and cold-start runs at each corner are pending (drift rows).
   * - T2
     - Four of 35 planted mutations of the measurement code survived: frequency from fewer than three edges, the lock window one cycle early, a duplicate .temp line in a header, and band overlap over the first step only.
     - Figures can pass falsely
     - Tests that tell each mutation apart, and a case-insensitive count of .temp lines, because a second upper-case line passed the header check.
     - The project's tests ``test_frequency_needs_three_edges``, ``test_lock_error_window_ends_at_the_last_cycle`` with ``test_settling_figures_take_the_last_ten_cycles``, ``test_header_at_temp_needs_exactly_one_line`` and ``test_overlap_takes_each_pair_over_its_own_step``, each failing under its mutation. Tests for six nearby gaps: the tone window, the pump-off edge count, a double lock point, the slope over an uneven window, a duplicate .temp in header_temp and the oscillator bench's signed largest.
   * - C1
     - A clean-clone ``.ci/run`` took about 27 to 34 minutes and 8,231 to 10,073 s of CPU, against 30 minutes and 9,000 s, leaving no room for the layout and the logic flow. The loop bench took 45 % of the CPU, and the model bench ran six times because its fault reran the whole bench.
     - Blocks CI
     - The model bench takes the oscillator's noise estimate from a table of vco_noise runs that a committed script writes, guarded by a fingerprint of the header, the oscillator's subcircuits and the estimate's code, because the locked limits name jitter, bandwidth and phase margin all on the model bench. The window comparator has its own short bench for its fault. The divider runs start at the amplitude loop's rest guess, the pump servo starts at its measured gain, the settling run lasts 0.5 µs, the whole loop has three rest cycles before its fork and the doublet runs stop 12 ns after the step.
     - ``.ci/run`` in a fresh clone on commit a7822bf on an idle eight-core machine: 17 minutes 11 s and 5,636 s of CPU (target 24 minutes and 7,500 s), each bench in the simulation-time note in ``doc/``. A second run of the same code on commit 83a3e04 took 23 minutes 35 s and 7,604 s, 1.4 % over the CPU target, with the host's speed as the only difference. The run on commit a111a52 without the noise table took 26 minutes 34 s and 7,753 s.
   * - X1
     - Every oscillator figure rested on pre_layout=0, which drops device capacitance that Magic does not extract.
     - Blocks range rows
     - Merged core at pre_layout=1, with XCFP, XCFN, XCF and the bank re-trimmed.
     - ``vco`` and ``core`` range rows at every corner.
   * - X2
     - On extracted kit cells lock_sense flagged lock as wide: D fell 65 ps before sampling, against 79 ps setup.
     - Blocks lock
     - 24 delay inverters in place of 16.
     - ``pfdcp`` rows wide_in_lock, lock_sense_margin and wide_on_phase_error.
   * - X3
     - Hot at 1.14 V with bcs passives, div2_cml stayed balanced from rest; no feedback count.
     - Blocks divider
     - Pairs 8 µm wide, loads 2.3 kΩ, so the latch ring runs free.
     - ``fb_count`` rows in ``signoff/healq_crossings.toml``.
   * - X4
     - Metal5 vss spines sat 0.48 µm from the wide filter plates for 12.28 µm, under M5.f's 0.6 µm.
     - Breaks a kit rule
     - Straps run the plates' full height, closing the notch.
     - Hand KLayout notch probe; sign-off drc passes either way.
   * - X5
     - Window comparator's lo side trips over 10 mV inside vlo at ff, 125 °C, both supplies; hysteresis under 10 mV at 1.14 V.
     - Misses own rows at a crossing
     - Listed under corner_crossings; not mended yet.
     - Window bench at that crossing, not in the project's configurations yet.
