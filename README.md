# Healq

Healq is an 8 GHz LC integer-N charge-pump PLL on IHP SG13G2 at 1.2 V. It multiplies a 243.75 to 256.25 MHz reference by 32, and a CML divide-by-two turns the 7.8 to 8.2 GHz oscillator into 4 GHz I and Q clocks for four half-rate receive lanes. It is meant to hold lock from -40 to 125 °C at 1.14 to 1.26 V. Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices.

```
ref_in ─ ref_rx ─┬────────────► pfd ─┬─ cp ──┬── vctrl ──► vco_core + coil ─ vco_buffer ─ div2_quad ─┬─ I, Q ─► lane_buffer x8 ─► lanes 0..3
                 │               ▲    │       │ loop_filter      ▲ band[2:0]                            │
                 │               │    │       │ vctrl_ref ───────┘ (hold: vctrl to vmid)               ├─ I ─► div2_cml
                 │               │    │       └ window_cmp ─► hi, lo                                  └─ Q ─► div2_cml dummy
                 │               │    └ lock_sense ─► wide
                 │      fb 250 MHz    div4_static ◄ tspc_div2 ◄ cml2cmos ◄ div2_cml
                 │               └─── div4_static ─► clk_fb4
                 └─► div4_static ─► clk_ref4
bias_gen: vdd/4 across an rppd, mirrored to every block
```

## Results

This is the first closed loop. It locks on transistors at the typical, slow and fast corners, while the start-up and calibration logic, the loop model and the oscillator layout are not built yet. Every figure below comes from the schematic (no block is drawn yet), from the bench named, run with `signoff sim signoff/healq.toml BENCH --corner CORNER` on the committed circuits. Rows that are not met, or not built, stand in `signoff/pending` and are listed under Open items.

| Row (limit) | typ | slow | fast | Run |
|---|---|---|---|---|
| lock_typ, lock (≤ 50 ps) | 1.1 ps | 3.4 ps | 1.5 ps | loop bench, settling run (behavioural oscillator and dividers, transistor detector, pump, filter, control window and bias) |
| lock_count (0 cycles) | 0 | 0 | 0 | loop bench, ten reference cycles of the whole transistor loop |
| lock_sign (1) | 1 | 1 | 1 | loop bench, ten reference cycles of the whole transistor loop |
| power (≤ 50 mW, typical) | 36.1 mW | 25.0 mW | 49.9 mW | loop bench, whole transistor loop, lane loads on their own supply |
| range_low (≤ 7.8 GHz) | 7.32 GHz | 7.06 GHz | 7.50 GHz | vco bench (schematic, not the extracted core) |
| range_high (≥ 8.2 GHz) | 8.70 GHz | 8.58 GHz | 8.69 GHz | vco bench (schematic, not the extracted core) |
| band_overlap (≥ 0.25 steps) | 0.92 | 1.16 | 0.62 | vco bench (schematic, not the extracted core) |
| spur (≤ -42 dBc) | -73.6 dBc | -70.0 dBc | -77.1 dBc | pfdcp bench, with the largest Kvco at vmid over the eight bands (697, 1048 and 488 MHz/V) |
| spur_mismatch (≤ -42 dBc, 10 samples) | -70.0 dBc | | | pfdcp bench, worst of ten mismatch samples |
| quadrature (±2°, 3σ) | -5.6 to 3.8° | -11.9 to 10.6° | -5.7 to 4.7° | divider bench, 20 mismatch samples, not met |

The spur takes the largest local Kvco at vmid, while the loop locks at typical where the local Kvco is 825 MHz/V, which would raise the spur by about 1.5 dB. The slow and fast figures of spur and quadrature come from the whole sign-off run (`signoff run signoff/healq.toml`, which ended SIGNOFF OPEN), the others from single bench runs on the same circuits. Power is a row at the typical corner only, and the other corners are shown for information. The project's own rows end_band_low and end_band_high hold the lowest band at vmid at or below 7.8 GHz and the highest at or above 8.2 GHz (7.51 and 8.57 GHz at typical, 7.28 and 8.44 GHz at slow, 7.63 and 8.59 GHz at fast), so that every reference in range locks near mid-window.

The loop bench measured a local Kvco at the lock point of 825 MHz/V at typical, 1200 MHz/V at slow and 468 MHz/V at fast, which is wider than the 500 to 800 MHz/V that the planned filter needs for the bandwidth row. The tank amplitude, which runs from about 0.5 V at slow to 1.1 V at fast, sets how much of the varactor's C-V curve is averaged, and amplitude regulation of the tail is the planned fix.

## Tools

You need ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand on the pending list, `signoff run` ends with `SIGNOFF OPEN`.

## Running

Run the loop at the typical corner and print its figures:

```
make loop
```

Run the tests:

```
make test
```

`make vco`, `make divider` and `make pfdcp` run the other benches, and `CORNER=slow` or `CORNER=fast` picks another corner. `make signoff` runs every bench at every corner and judges each row, which takes about forty minutes on eight cores. `make plots` redraws the plots in `doc/` from the last typical runs.

## The loop bench

The loop bench first measures the oscillator at the corner. It runs every band at vmid, picks the band nearest 8 GHz, measures that band at vlo, vhi and the lock point ±25 mV, and fits a quadratic tuning curve. The local slope at the lock point is the Kvco that the bench reports.

Two runs follow, because the whole transistor loop is too slow to settle in ngspice within the time of a CI run.

1. The settling run has a behavioural oscillator and feedback divider, fitted to the tuning curve just measured, with ref_rx, pfd, cp, loop_filter, vctrl_ref, window_cmp, lock_sense and bias_gen as transistors. It starts with the band and vctrl preset and the feedback edge about 240 ps late at the detector, and runs 0.6 µs. lock_error_ps is the largest detector phase error over the last ten reference cycles.
2. The whole-loop run has every block as transistors, with the eight lane buffers driving eight lane loads. A first run with the pump off finds the feedback phase. The second run places the reference 100 ps ahead of the feedback edge and enables the pump, then runs ten reference cycles. count_error is the largest deviation from 32 oscillator cycles in a feedback period, correction_sign is 1 when vctrl moves the oscillator so that the late edge catches up, and power_mw is the mean supply power over the ten cycles.

The whole transistor loop took 13.7 s of CPU per simulated nanosecond at the typical corner (loop bench, typ, one ngspice thread, on a shared eight-core machine), so one microsecond of it would take about four hours. `doc/simulation_time.md` has the figures of every corner.

The closed loop was built in two steps rather than one block at a time. The settling run closed the loop first with the oscillator and dividers behavioural and every other block as transistors, and the whole-loop run then replaced the oscillator and dividers with theirs.

The two plots are drawn by `scripts/plots.py` from the typical runs of the loop and vco benches.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Blocks

| Block | Ports | Typical current (block benches) |
|---|---|---|
| vco_core | outp outn vctrl b0 b1 b2 itail vdd vss | 3.5 mA tail |
| coil | outp outn ct vss | pi model, 1.0 nH, Q = 10 at 8 GHz and 25 °C |
| vco_buffer | inp inn outp outn ibias vdd vss | about 3 mA |
| cml_latch, cml_latch_lp | dp dn ckp ckn qp qn ibias vdd vss | 4.3 mA, 0.43 mA |
| lane_buffer | inp inn outp outn ibias en vdd vss | 0.83 mA |
| cml2cmos | inp inn out ibias vdd vss | 0.3 mA |
| tspc_div2, div4_static | clk q vdd vss; clk out rst_n vdd vss | |
| ref_rx | in out vdd vss | |
| pfd | ref fb up upb dn dnb vdd vss | |
| cp | up upb dn dnb out en icp0 icp1 ibias vdd vss | 175 µA at icp1 = 0, icp0 = 1 |
| lock_sense | up dn clear wide vdd vss | |
| loop_filter | vctrl vss | 6.2 kΩ, 28 pF, 1.7 pF |
| vctrl_ref | vctrl hold holdb vmid vlo vhi vdd vss | |
| window_cmp | vctrl vlo vhi hi lo ibias vdd vss | |
| bias_gen | en, 19 outputs of 50 µA, vdd vss | 50 µA reference, vdd/4 over an rppd |

Each ibias or itail input takes 50 µA that bias_gen sources, and the block mirrors it to its own current. A set band bit removes its bank capacitor, so band 0 is the lowest in frequency.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, each with its reason, and CI prints it after the sign-off run. In short:

- The quadrature row is not met (3σ bounds reach ±12° at slow and about ±5° at typical and fast).
- Phase noise, jitter, bandwidth, phase margin, the drift rows and the model's agreement wait for the noise bench and the loop model.
- The logic, its bench and its flow are not written yet.
- The oscillator core is not drawn, so the range rows are judged on the schematic and not on the extracted core.
- The four planted faults come with the parts they test.

`doc/failures.md` notes each design failure met so far, with its cause and fix, and `doc/design_review.rst` maps each finding of the plan's review to the run that covers it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block; parents `div2_quad`, `div2_cml`, `fb_divider`, `healq_top` |
| `benches/` | bench scripts and the lane load |
| `healq/` | measurement and characterisation code |
| `tests/` | tests of the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `scripts/` | plot generator |
| `doc/` | design review table, design failures, plots |
