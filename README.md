# Healq

Healq is an 8 GHz LC integer-N charge-pump PLL on IHP SG13G2 at 1.2 V. It multiplies a 243.75 to 256.25 MHz reference by 32, and a CML divide-by-two turns the 7.8 to 8.2 GHz oscillator into 4 GHz I and Q clocks for four half-rate receive lanes. It is meant to hold lock from -40 to 125 °C at 1.14 to 1.26 V. Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices, and the start-up and calibration logic, healq_ctrl, is synthesisable SystemVerilog.

```
ref_in ─ ref_rx ─┬───────────────► pfd ─┬─ cp ──┬── vctrl ──► vco_core + coil ─ vco_buffer ─ div2_quad ─┬─ I ─ iq_driver ─┬─► lane_buffer x4 (I)
                 │                  ▲    │ icp   │ loop_filter      ▲ band   ▲ itail                     │                 └─► div2_cml
                 │                  │    │       │ vctrl_ref        │        amp_ctrl                    └─ Q ─ iq_driver ─┬─► lane_buffer x4 (Q)
                 │                  │    │       │ (hold at vmid or a gain tap)                                            └─► div2_cml dummy
                 │                  │    │       └ window_cmp ─► hi, lo ───────────────┐
                 │                  │    └ lock_sense ─► wide ──────────────────────────┤
                 │         fb 250 MHz    div4_static ◄ tspc_div2 ◄ cml2cmos ◄ div2_cml  │
                 │                  └─── div4_static ─► clk_fb4 ────────────────────────┤
                 └─► div4_static ─► clk_ref4 ──────────────────────────────────────────► healq_ctrl
bias_gen: vdd/4 across an rppd, cascoded mirrors to every block
```

## Results

This is the third cut. The amplitude loop is slow (crossover 1.3 to 3.5 kHz), so amp_ctrl's own noise stays off the tail at 1 MHz, the varactor gates are biased from a filtered replica, and the pump's matching amplifier no longer follows each pulse on vctrl. healq_ctrl calibrates the band and the loop gain around real-number models of the blocks, whose typical parameters are generated from block runs, and waits for the amplitude loop where it matters. The oscillator core is drawn, and every bench simulates its extracted netlist with the schematics of the other blocks, so the figures of vco_core come from the extracted layout and the rest from the schematic. Every figure below comes from one run of `.ci/run` in a fresh clone on commit c43de51 (`signoff run -j 6` on `signoff/healq.toml`, `signoff/healq_crossings.toml` and `signoff/vco_core.toml`), and each row names its bench. signoff's own table calls every row of the models configuration "met on the schematic", because the blocks around the core are schematics. Rows that are not met, or not built, stand in `signoff/pending` and are listed under Open items. Noise and jitter figures are estimates.

| Row (limit) | typ | slow | fast | Bench, source |
|---|---|---|---|---|
| range_low (≤ 7.8 GHz) | 7.426 GHz | 7.307 GHz | 7.490 GHz | vco, extracted core |
| range_high (≥ 8.2 GHz) | 8.578 GHz | 8.535 GHz | 8.559 GHz | vco, extracted core |
| core_range_high (≥ 8.2 GHz) | 8.579 GHz | 8.536 GHz | 8.561 GHz | core in `signoff/vco_core.toml`, extracted core |
| band_overlap (≥ 0.25 steps) | 3.65 | 3.03 | 4.37 | vco, extracted core |
| end_band_low, own (≤ 7.8 GHz) | 7.648 GHz | 7.525 GHz | 7.704 GHz | vco, extracted core |
| end_band_high, own (≥ 8.2 GHz) | 8.335 GHz | 8.300 GHz | 8.303 GHz | vco, extracted core |
| band_step, own (≤ 140 MHz) | 106.7 MHz | 124.4 MHz | 92.2 MHz | vco, extracted core |
| tuning_slope, own (≥ 720 MHz/V) | 815 MHz/V | 804 MHz/V | 817 MHz/V | vco, extracted core |
| tank_amplitude, own (0.72 to 0.88 V) | 0.821 V | 0.747 V | 0.858 V | vco, extracted core |
| vctrl_load, own (±0.4 µA) | -0.045 µA | -0.050 µA | -0.052 µA | vco, extracted core, worst over the bands and temperature points |
| gate_bias_drop, own (±5 mV) | 0.72 mV | 0.24 mV | 1.59 mV | vco, extracted core, as vctrl_load |
| phase_noise (≤ -103 dBc/Hz), estimate | -106.7 | -104.6 | -108.1 | vco_noise, extracted core |
| phase_noise_closed_form, stretch | -111.7 | -109.2 | -113.6 | vco_noise, extracted core |
| amp_loop_crossover, own (1 to 4 kHz) | 2.24 kHz | 1.35 kHz | 3.47 kHz | vco_noise, model from stage gains measured on the extracted core |
| amp_loop_margin, own (≥ 60°) | 67.0° | 74.8° | 62.6° | vco_noise, as amp_loop_crossover |
| amp_loop_settle, own (≤ 1 ms) | 0.30 ms | 0.33 ms | 0.20 ms | vco_noise, as amp_loop_crossover |
| jitter (≤ 1.5 ps), estimate | 0.50 ps | 0.62 ps | 0.39 ps | model, oscillator noise from the extracted core |
| jitter_stretch (≤ 1.0 ps), estimate | 0.50 ps | 0.62 ps | 0.39 ps | model, as jitter |
| bandwidth (3.5 to 7 MHz) | 5.87 MHz | 5.92 MHz | 6.13 MHz | model, worst over 7.8 to 8.2 GHz and -40 to 125 °C |
| phase_margin (≥ 55°) | 61.1° | 61.6° | 59.5° | model, as bandwidth |
| spur (≤ -42 dBc) | -69.1 dBc | -69.4 dBc | -68.5 dBc | pfdcp, schematic, worse of codes 4 and 0 with the oscillator's vctrl current |
| spur_mismatch (≤ -42 dBc, 10 samples) | -66.6 dBc | | | pfdcp, schematic, worst sample |
| icpr_spread, own (±8 %) | -1.3 % | -7.7 % | +7.5 % | pfdcp, schematic, worst code at -40, 25 and 125 °C |
| code_step_min and max, own (8 to 16 %) | 10.1 to 14.4 % | 10.1 to 14.2 % | 10.1 to 14.4 % | pfdcp, schematic |
| window_trip_hi and lo, own (±10 mV) | -1.9, +2.1 mV | -4.4, +5.6 mV | -0.2, +1.0 mV | window, schematic |
| window_hysteresis_hi and lo, own (10 to 30 mV) | 17.8, 24.9 mV | 19.8, 24.1 mV | 16.5, 23.4 mV | window, schematic |
| wide_in_lock, own (0 runs) | 0 | 0 | 0 | pfdcp, kit cells from their extracted layouts, codes 0 and 7 in lock, six cycles after clear |
| lock_sense_margin, own (≥ 100 ps) | 170.5 ps | 245.4 ps | 130.0 ps | pfdcp, as wide_in_lock: shortest D fall to sampling edge less the flip-flop's falling-D setup |
| wide_on_phase_error, own (0 runs) | 0 | 0 | 0 | pfdcp, as wide_in_lock, fb 400 ps late and early at code 0, one cycle after clear |
| quadrature (±2°, 3σ of 20 samples) | -4.9 to 5.5° | -8.9 to 10.5° | -3.7 to 4.6° | divider, extracted core and schematic divider, not met |
| divider_count, own (32) | 32 | 32 | 32 | divider, extracted core and schematic divider |
| fb_count_low and fb_count_high, own (32 at 7.8 and 8.2 GHz) | 32, 32 | 32, 32 | 32, 32 | fb_count in `signoff/healq_crossings.toml`, schematic chain from vco_buffer to fb, tank driven by sources |
| power (≤ 50 mW, typical) | 48.4 mW | | | loop, whole loop with the extracted core, the lanes loaded by the lane loads' input capacitance |
| lock_typ and lock (≤ 50 ps) | 1.00 ps | 1.80 ps | 1.66 ps | loop, settling run with the vctrl load |
| lock_flags, own (0) | 0 | 0 | 0 | loop, settling run |
| model_agreement (≤ 20 %) | 2.8 % | 3.4 % | 2.6 % | loop, settling run against the model |
| lock_count (0 cycles) | 0 | 0 | 0 | loop, whole loop with the extracted core |
| lock_sign (1) | 1 | 1 | 1 | loop, as lock_count |
| lock_frequency, own (±100 ppm) | -11.3 ppm | -4.2 ppm | -19.2 ppm | loop, as lock_count, pump off |
| lock_step, own (±30 %) | -17.3 % | -18.0 % | -16.5 % | loop, as lock_count |
| lock_charge, own (±30 %) | +10.8 % | +8.5 % | +8.8 % | loop, as lock_count |
| logic_bench (0 failures) | 0 | | | logic, RTL with block models, 23 cases |
| logic_reset (0 unknown outputs) | 0 | | | logic, RTL in Icarus, 13 outputs and 332 state bits |
| drift rows, logic_routed, logic slack | | | | not built |

The model rows take the pump code that the gain calibration picks, and the oscillator's noise estimate from `models/osc_noise.json`, which `make osc-noise` writes from the vco_noise bench at every corner and which the model bench refuses when the oscillator's circuits, the corner header or the estimate's code have changed since. The spur takes the larger Kvco at vmid of bands 0 and 7. The three planted faults (window_cross_gate, filter_resistor_half and window_close_timeout) are caught in the same run. With the filter resistor halved the phase margin falls to between 41.1 and 47.5° over the corners. The layout fault (bank switch XS2 at half its width) is caught by LVS in the vco_core configuration, which ends SIGNOFF PASS.

## Oscillator core layout

![Oscillator core layout](doc/vco_core_layout.png)

The oscillator core is drawn by `layout/vco_core.py`, a klayout.db script that places the kit's PCells and draws the wires. It is 217.2 by 208.2 µm (45,221 µm²). The switching pair is common-centroid on the centre line, the two tank halves are mirrored about it, and the bank switches sit on the centre line with the two sides of each switch leaving in opposite directions. The tail filter capacitor (three 7.2 pF MIM units) and the thick-oxide replica filter fill the lower half. The coil and amp_ctrl are outside. `scripts/layout_plot.py` draws the plot above from the GDS (`make layout-plot`).

`signoff/vco_core.toml` signs the core off as an analog block with DRC, LVS, extraction and the core bench, which runs every band at vhi on the extracted core with the coil, amp_ctrl, bias_gen and the vco_buffer load, and prints the highest frequency (core_range_high, at least 8.2 GHz). Its fault draws bank switch XS2 at half its width, which LVS refuses.

Every bench of `signoff/healq.toml` simulates the extracted core too. Magic extracts each gate finger as a device of its own, 386 MOS devices for the core's 19. The kit's RF model adds 40 nm to the charge model's gate length (dlq) of a device with fewer than three fingers, so on the first drawing Magic's netlist put about 20 % more capacitance on the tank and ran about nine times slower. `make extract` therefore takes Magic's netlist from `signoff extract` and merges each group of parallel fingers into one device with their summed width, their own junction areas and ng fingers, names each device after the schematic's where the nets say which it is, and keeps every wire capacitor (`scripts/merge_fingers.py`). Both configurations simulate that netlist (`extracted` in the cell's entry), and signoff checks that it matches the schematic and carries Magic's capacitance.

Every MOS device of the merged netlist is simulated at pre_layout=1, because `signoff extract` writes pre_layout=0, with which the kit's models leave out the gate-to-contact and part of the overlap capacitance for the extractor to add back, and Magic extracts wires only. At pre_layout=0 the re-trimmed core would run band 7 at vhi at 9.21 GHz instead of 8.58 GHz at typical, about 46 fF of differential tank capacitance short (core bench, run outside CI on commit ac8e49a).

| Tank node | Extracted wiring | Schematic estimate |
|---|---|---|
| outp | 42.8 fF | 15 fF |
| outn | 46.2 fF | 15 fF |
| outp to outn | 3.9 fF | none |

The fixed tank capacitance is trimmed on this netlist. XCFP and XCFN (36 µm of MOS gate each) and XCF (47 fF of MIM) put band 7 at vmid at 8.30 GHz at both slow and fast, because the MOS gate and the MIM move in opposite directions over the process corners. The bank units of 33 fF then keep band 0 at vmid at or below 7.70 GHz, so both end bands keep at least 96 MHz of margin at every corner (vco bench figures in the table above).

## Tools

You need ngspice 45 and its shared library `libngspice` with the IHP SG13G2 kit under `PDK_ROOT`, Verilator 5 and Icarus Verilog 13 for the logic bench, Python 3 with `venv`, and `signoff`, the project's sign-off command. The make targets build a Python environment in `build/venv` from `requirements.txt` before they run. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, `signoff run` ends with `SIGNOFF OPEN`.

## Running

Make the Python environment, draw and extract the oscillator core, run the loop at the typical corner and print its figures:

```
make loop
```

Run the tests:

```
make test
```

`make vco`, `make divider`, `make pfdcp`, `make window`, `make model` and `make logic` run the other benches, and `CORNER=slow` or `CORNER=fast` picks another corner. `make fb-count` runs the feedback count of `signoff/healq_crossings.toml` at `CORNER` (typ, slow, fast, fast_hot_low or slow_bcs), and `make crossings` signs that configuration off. `make pfdcp` and `make quadrature` also run their mismatch samples. `make pair-sweep` runs the phase-noise estimate at slow for four widths of the switching pair. `make sideband` injects a 3 mV tone at 10 MHz on the tail gate (or, with `SIDEBAND_NODE=gate`, on the varactor gate bias) and compares the measured FM sideband with the estimate for that node, and fails beyond 3 dB. `make vctrl-currents` places an ammeter on every terminal of vctrl in the whole loop at the lock point, at the corner and at -40 and 125 °C, prints each DC current with the pump disabled and idle and the total in lock with the running oscillator's conducted current, and fails above 0.4 µA. Neither runs in CI. `make params` reruns the vco, model, pfdcp and window benches at typical and writes the logic bench's parameters (`models/model_typ.json`), and `make osc-noise` writes the model bench's oscillator noise table. Both files name their generator, commit and runs. `make layout` draws the oscillator core into `build/layout/vco_core.gds`, and `make extract` extracts it into the netlist that every bench simulates. CI runs `make extract` before the sign-off. `make signoff` runs every bench at every corner and judges each row, which took 25 minutes on eight cores. `make plots` redraws the tuning and lock plots in `doc/` from the last typical runs, and `scripts/phase_noise_plot.py` draws the phase-noise plot from a slow vco_noise run.

Every bench writes a short wrapper deck in its run folder, which includes the corner's header, the netlist and a plain deck from `benches/` and sets that deck's parameters in one `.param` line. To run a deck by hand, copy such a wrapper (for example `runs/b3_v600_nom/run0/vco.spice` under the vco bench's folder in `build/signoff`), change its parameters and run it with `ngspice -b`. The first comment lines of each deck in `benches/` name the parameters that it takes.

## The loop bench

The loop bench first measures the oscillator at the corner with amp_ctrl settled, finds the band nearest 32·fref at vmid, and fits a quadratic tuning curve whose local slope at the lock point is the Kvco that the bench reports. It then steps vctrl by 20 mV in the oscillator bench deck, with the varactor gates preset, and fits the varactor bias network's doublet and the step's own gain (about 10 % below the tuning slope at typical and fast, because amp_ctrl does not settle again within the loop's time constants). The settling run's oscillator, the linear model and the expected step take that gain and doublet. It also measures the pump current of the code in use, fits R, C1 and C2 to an AC admittance of vctrl, and carries the oscillator's DC current into vctrl from the tuning run nearest the lock point.

Two runs follow, because the whole transistor loop runs at about 6 to 14 s of CPU per simulated nanosecond, depending on the host.

1. The settling run has a behavioural oscillator and feedback divider fitted to the measured tuning curve, with ref_rx, pfd, cp, loop_filter, vctrl_ref, window_cmp, lock_sense and bias_gen as transistors. It starts with the feedback edge about 240 ps late at the detector and runs 0.5 µs. lock_error_ps is the largest detector phase error over the last ten reference cycles, settle_flags counts hi, lo and wide over those cycles, and model_error_pct is the largest difference between the detector phase error and the linear model's response (`healq/loop_model.py`) over the half microsecond, as a share of the initial error.
2. The whole-loop runs have every block as transistors. Each of the eight lane buffers drives the capacitance that a lane load (receiver pair and wire) shows at 4 GHz, which the bench measures at the corner with an AC run (62.8 fF a side at typical, 60.1 at slow and 65.3 at fast). The receivers themselves run in the divider bench. Up to three runs with the pump off step vctrl by the step's gain until the oscillator is within 60 ppm of 32·fref (free_run_ppm), starting from the whole loop's offset at the corner as a first guess. Two runs with the pump on from the operating point follow, so that its servo and dump buffer start settled. They hold vctrl at the preset through 10 Ω until a nanosecond before the first reference edge, as the pump-off runs do throughout, so that the feedback divider leaves reset as it did in the pump-off run whose edges place the reference, and the bench fails if the first detector lag exceeds 30 ps. Both have three cycles at rest, and in one the reference then steps 100 ps ahead for ten cycles. They are one transient up to the quiet half-cycle before the step, where `healq/spice_fork.py` forks the ngspice shared library in memory and the stepped branch switches its reference source, so the shared start is simulated once. The difference of the two cancels the start-up drift, and it gives step_error_pct (the fall of the lag in each cycle against the expected step through the doublet, with the feedback divider's latency measured from the oscillator's phase in both runs) and charge_error_pct (the change of vctrl against the pump's charge). count_error counts oscillator cycles in each feedback period, correction_sign is 1 when the lag shrinks, and power_mw is the mean supply power over the ten stepped cycles.

`doc/simulation_time.md` gives the CPU time of each part and of every bench. The `.ci/run` in a fresh clone on commit c43de51 took 27 minutes 43 s and 8,550 s of CPU, against 35 minutes and 10,800 s.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source at slow](doc/phase_noise_slow.png)

`scripts/plots.py` drew the lock transient from the loop bench's settling run at typical on commit ac8e49a, whose oscillator is behavioural and fitted to the extracted core's tuning run, and the tuning curves from the vco bench run at typical that `make params` made on commit fb7c7d6. `scripts/phase_noise_plot.py` drew the phase noise by source from the vco_noise run at slow that `make osc-noise` made on commit ac8e49a. The tuning curves and the phase noise come from the extracted core with the schematics of the other blocks, and the phase noise is an estimate.

## The pump bench's lock detector runs

The pfdcp bench runs lock_sense behind the detector as healq_top wires them, with every kit cell taken from its extracted layout as `signoff extract` writes it (`healq/kit_cells.py`). fb sits where the pump's net charge is zero, servoed on that netlist, at codes 0 and 7. lock_sense's clear falls half a period after the first edges and six reference cycles follow. wide_in_lock counts the runs that end with wide set. lock_sense_margin is the shortest time from the flip-flop's D falling to its clock edge in those runs, less the flip-flop's falling-D setup, which a bisection of lone up and dn pulses on the same netlist gives. Two more runs put fb 400 ps (a tenth of the reference period) late and early, and wide_on_phase_error counts those that leave wide low one cycle after clear. The other pump rows run on the kit cells' schematic netlists.

## The crossings configuration

`signoff/healq_crossings.toml` is a second configuration of kind models, not locked, for rows at conditions inside the specification's supply and temperature ranges that the locked corners leave out. It has the three locked corners and two crossings, fast_hot_low (ff, 1.14 V, 125 °C, bcs passives) and slow_bcs (ss, 1.14 V, 125 °C, bcs passives). Its one bench, fb_count, drives the tank nodes with sources of 0.4 V peak on each side about vdd, the level that amp_ctrl holds, at 7.8 and 8.2 GHz. They feed vco_buffer, div2_quad, both iq_drivers with the bus wire estimates and 100 fF for the four lane buffers on each bus node, fb_divider with the detector's input load, and bias_gen, as healq_top wires them, with no initial state forced. rst_n is released at 2 ns and each run ends at 26 ns. fb_count_low and fb_count_high take, at 7.8 and 8.2 GHz, the count of tank cycles in the whole fb period farthest from 32, and must be 32. In the run on commit 95e0d51 every period counted 32 at all five corners. The bus carried 0.19 V differential peak at slow_bcs and 0.31 V at fast_hot_low, and div2_cml's output 0.41 to 0.78 V over the five corners (8.2 and 7.8 GHz).

## Blocks

| Block | Ports | Typical current |
|---|---|---|
| vco_core | outp outn vctrl b0 b1 b2 itail vdd vss | 4.7 mA with the varactor bias (extracted), tail gate filtered at 5.2 kHz |
| amp_ctrl | outp outn itail ibias en vdd vss | 0.08 mA, holds 0.8 V differential peak, loop crossover 1.3 to 3.5 kHz |
| coil | outp outn ct vss | pi model, 1.0 nH, Q = 10 at 8 GHz and 25 °C |
| vco_buffer | inp inn outp outn ibias vdd vss | 4.2 mA |
| cml_latch, cml_latch_lp | dp dn ckp ckn qp qn ibias vdd vss | div2_quad 9.6 mA for both latches |
| iq_driver | inp inn outp outn ibias vdd vss | 4.3 mA each |
| lane_buffer | inp inn outp outn ibias en vdd vss | 0.97 mA each |
| cml2cmos | inp inn out ibias vdd vss | feedback chain 2.1 mA with div2_cml |
| tspc_div2, div4_static | clk q vdd vss; clk out rst_n vdd vss | |
| ref_rx | in out vdd vss | |
| pfd | ref fb up upb dn dnb vdd vss | |
| cp | up upb dn dnb out en icp0 icp1 icp2 ibias vdd vss | 112.5 to 250 µA in eight codes, 175 µA at code 4 |
| lock_sense | up dn clear wide vdd vss | |
| loop_filter | vctrl vss | 6.2 kΩ, 28 pF, 1.0 pF |
| vctrl_ref | vctrl hold holdb gain gainb gain_up vmid vlo vhi vdd vss | taps at vmid ∓ 0.12·vdd/1.2 |
| window_cmp | vctrl vlo vhi hi lo ibias vdd vss | trips within 10 mV of vlo and vhi, 16 to 25 mV of hysteresis |
| bias_gen | en, 21 outputs, vdd vss | 52.5 µA per output, vdd/4 over an rppd |

Each ibias or itail input takes a current from bias_gen (or, for vco_core, from amp_ctrl), and the block mirrors it to its own current. A set band bit removes its bank capacitor, so band 0 is the lowest in frequency. The currents come from the divider, vco and pfdcp benches at typical.

## Logic

healq_ctrl runs on clk_ref4 and counts clk_fb4 in its own domain. After reset it enables the bias, searches the band by successive approximation over 256-cycle windows, compares the two nearest bands over 1024-cycle windows, measures Kvco between vmid and the gain tap on the lock point's side, picks the pump code, closes the loop and supervises lock and drift. The clk_ref4 side leaves reset through its own synchroniser, and the choice between the two fine bands weighs each count error by the tuning slope on its side of vmid. `doc/healq_ctrl.md` gives its ports, registers, sequence and times, and the block models of the logic bench.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, each with its reason, and CI prints it after the sign-off run. In short:

- Quadrature is not met after five recorded attempts (3σ bounds of -8.9 to +10.5° at slow on the extracted core). The next attempt, once the specification is built, is a DC-only duty servo on each lane buffer. `doc/failures.md` gives the analysis per stage.
- The drift rows wait for the model's temperature sweeps, and the flow rows for the stock flow of healq_ctrl.
- Apart from the feedback count, the blocks' shortest benches have not been run at the crossings of the specification's ranges. The window comparator's lo side already fails its trip row at ff and 125 °C at both supplies, and its hysteresis row there at 1.14 V.
- The run on commit c43de51 took 27 minutes 43 s and 8,550 s of CPU against 35 minutes and 10,800 s, which leaves about 2,250 s of CPU for the logic flow and the drift sweeps (`doc/simulation_time.md`).
- lock_sense's rows take the kit cells' extracted netlists at pre_layout=0, as `signoff extract` writes them. With pre_layout=1 (hand runs at code 7) the margin grows to 184 to 406 ps, but at slow a 400 ps late fb then leaves wide low after one cycle, so the delay line's spread over corners is the next thing to narrow.
- The feedback edge reaches the detector in 50 ps against 23 ps for the reference, which leaves a static phase offset of about 21 ps at the detector inputs. It loads no node, and a buffer on fb is not in the circuits yet.
- On the second cut the vco bench read the settled amplitude up to 5 % high at slow, because it finds amp_ctrl's rest point in short runs. This has not been rechecked with the slow amplitude loop, so tank_amplitude at slow (0.747 V) may be closer to its 0.72 V limit than it shows.
- The model bench takes the settled tuning slope as Kvco, about 10 % above the gain with which the oscillator answers inside the loop at typical and fast.

`doc/failures.md` notes each design failure met so far, with its cause and fix, and `doc/design_review.rst` maps each finding of the plan's reviews to the run that covers it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block; parents `div2_quad`, `div2_cml`, `fb_divider`, `healq_top` |
| `layout/` | the oscillator core's layout script |
| `benches/` | bench scripts, their plain ngspice decks and the lane load |
| `rtl/` | healq_ctrl in SystemVerilog |
| `models/` | real-number SystemVerilog models of the analog blocks |
| `tb/` | the Verilator logic bench and the Icarus reset test |
| `healq/` | measurement, characterisation and loop model code |
| `tests/` | tests of the measurement and model code, their cases, and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `scripts/` | plot generators and the vctrl current audit |
| `doc/` | logic guide, design review table, design failures, simulation time, plots |
