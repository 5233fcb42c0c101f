Design review
=============

The plan was reviewed before design work by reading and hand calculation, from the requirements and the plan alone, and a second review of the plan added four cases (S1 to S4). The first transistor cut was then reviewed by reading, hand arithmetic, single-block runs and planted mutations of the measurement code (R1 to R5 and T1), and the revised plan by reading and arithmetic (P1 to P5). Each finding below held for what was reviewed, and the design carries its fix. A test or run marked pending belongs to a part that is not built yet or a row that is not met, and its row stands in ``signoff/pending``. Runs are schematic runs of the named bench (``signoff sim signoff/healq.toml BENCH --corner CORNER``) unless they are marked as the model.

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
     - ``pfdcp`` bench at typical: Icp·R is 1.072 V at 25 °C, 1.054 V at -40 °C and 1.096 V at 125 °C. Over all three corners it spans 0.909 to 1.214 V, wider than vdd alone explains, and the mirrors are to be cascoded. Bandwidth and phase margin rows: pending (model).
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
     - ``pfdcp`` bench: overlap 129 ps at typical and 182 ps at slow, static offset -1.2 ps at typical, up/down mismatch 0.3 % (up to 5.3 % in the ten mismatch samples, against the 3 % target). ``loop`` rows lock_typ and lock.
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
     - The oscillator core gets a drawn layout and a configuration of kind analog; until then the oscillator rows stay pending.
     - Pending (layout of ``vco_core``).
   * - S4
     - A coil loss fixed over temperature hides 26 to 55 MHz of drift.
     - Drift rows can pass falsely
     - The coil's series resistance follows its metal's temperature coefficient, nominal at 25 °C.
     - ``vco`` bench band figures at -40 and 125 °C.
