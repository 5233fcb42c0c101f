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

This is the first closed loop. The loop locks on transistors at the typical corner, and the start-up and calibration logic, the loop model and the oscillator layout are not built yet. Every figure below comes from the schematic (no block is drawn yet), from the bench and corner named. Rows that are not met, or not built, stand in `signoff/pending` and are listed under Open items.

| Row (limit) | Figure | Run |
|---|---|---|
| lock_typ (≤ 50 ps) | RESULT_LOCK ps | loop bench, typ, settling run (behavioural oscillator and dividers, transistor detector, pump, filter, control window and bias) |
| lock_count (0 cycles) | RESULT_COUNT | loop bench, typ, ten reference cycles of the whole transistor loop |
| lock_sign (1) | RESULT_SIGN | loop bench, typ, ten reference cycles of the whole transistor loop |
| power (≤ 50 mW) | RESULT_POWER mW | loop bench, typ, ten reference cycles of the whole transistor loop, lane loads on their own supply |
| range_low (≤ 7.8 GHz) | RESULT_FLOW GHz | vco bench, typ (schematic, not extracted) |
| range_high (≥ 8.2 GHz) | RESULT_FHIGH GHz | vco bench, typ (schematic, not extracted) |
| band_overlap (≥ 0.25 steps) | RESULT_OVERLAP | vco bench, typ (schematic, not extracted) |
| spur (≤ -42 dBc) | RESULT_SPUR dBc | pfdcp bench, typ |
| quadrature (±2°, 3σ) | RESULT_QUAD | divider bench, typ, 20 mismatch samples (not met) |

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

The whole transistor loop took RESULT_CPU s of CPU per simulated nanosecond at the typical corner (loop bench, typ, one ngspice thread, on a shared eight-core machine). One microsecond of it would take about RESULT_CPU_US hours, so the settling run uses behavioural oscillator and dividers.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, each with its reason. CI prints it after the sign-off run.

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
