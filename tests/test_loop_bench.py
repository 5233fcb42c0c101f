"""Loop bench reference edges and lane loads"""

import os
import subprocess

import numpy as np
import pytest

from healq.measure import MeasureError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_split_lies_in_the_quiet_span(load_bench):
    loop = load_bench("loop")
    rest = [10e-9, 14e-9, 18e-9]
    step = [10e-9, 14e-9 - 100e-12, 18e-9 - 100e-12]
    split = loop.split_time(rest, step)
    print(f"split at {split * 1e9:.4f} ns")

    # halfway from the end of the 12 ns fall to the start of the stepped 13.9 ns rise
    assert split == pytest.approx((12.015e-9 + 13.885e-9) / 2, abs=1e-15)
    assert loop.split_time(step, rest) == pytest.approx(split, abs=1e-15)


def test_split_needs_a_shared_edge_and_a_parting_one(load_bench):
    loop = load_bench("loop")
    with pytest.raises(MeasureError):
        loop.split_time([10e-9, 14e-9], [10e-9, 14e-9])
    with pytest.raises(MeasureError):
        loop.split_time([10e-9, 14e-9], [9.9e-9, 14e-9])

    # a stepped edge that comes back before the fall has ended leaves no quiet span
    with pytest.raises(MeasureError):
        loop.split_time([10e-9, 14e-9], [10e-9, 12.05e-9])


def test_branch_reference_switches_on_refsel(load_bench):
    loop = load_bench("loop")
    text = loop.reference_branches([10e-9, 14e-9], [10e-9, 13.9e-9], 1.2)
    lines = text.splitlines()
    assert lines[0].startswith("Vrefrest refrest 0 PWL(")
    assert sum(line.startswith(("Vrefrest ", "Vrefstep refstep 0 PWL(")) for line in lines) == 2
    assert "1.388500e-08 0" in text and "1.398500e-08 0" in text
    deck = open(loop.REF_STEP_DECK).read().splitlines()
    assert "Vrefsel refsel 0 0" in deck
    assert "Bref refsrc 0 V = v(refrest) + v(refsel) * (v(refstep) - v(refrest))" in deck
    assert "Rref refsrc refin 50" in deck


def test_reference_deck_matches_the_bench_timing(load_bench):
    print("loop_ref.spice edges, width and period against the bench's EDGE and PERIOD")
    loop = load_bench("loop")
    line = next(line for line in open(loop.REF_DECK) if line.startswith("Vref "))
    fields = line.split("PULSE(", 1)[1].split(")")[0].split()
    assert fields[:3] == ["0", "{vdd}", "{ref_start}"]
    rise, fall, width, period = (float(value) for value in fields[3:])
    assert rise == fall == pytest.approx(loop.EDGE, rel=1e-12)
    assert width == pytest.approx(loop.PERIOD / 2 - loop.EDGE, rel=1e-12)
    assert period == pytest.approx(loop.PERIOD, rel=1e-12)
    assert loop.reference_params(1e-9) == {"ref_start": "9.850000e-10"}


def test_lane_capacitance_of_known_loads(load_bench, tmp_path):
    loop = load_bench("loop")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    header = os.path.join(CASES, "plain_header.spice")
    for name in ("lane_load_50f.spice", "lane_load_diff_50f.spice"):
        cin, _ = loop.lane_capacitance(str(tmp_path / name), header, str(netlist), 1.2,
                                       parents=(f"tests/cases/{name}",))
        print(f"{name}: {cin * 1e15:.2f} fF a side")
        assert cin == pytest.approx(50e-15, rel=1e-3)


def test_lane_capacitance_refuses_a_garbled_run(load_bench, tmp_path, monkeypatch):
    loop = load_bench("loop")

    def fake_run(folder, deck_name, text):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "lane.log"), "w") as handle:
            handle.write(log)
        return 0.0

    monkeypatch.setattr(loop, "run_ngspice", fake_run)
    for log in ("", "point cin nan\n", "point cin -5e-14\n", "point cin 5e-14 extra\n"):
        with pytest.raises(MeasureError):
            loop.lane_capacitance(str(tmp_path), "h", "n", 1.2)


def test_preset_hold_opens_at_release(load_bench):
    loop = load_bench("loop")
    deck, params = loop.preset_hold(0.6123, 5.5e-9)
    assert params == {"preset_v": "0.612300", "hold_until": "5.500000e-09", "hold_ramp": "3e-11"}
    lines = open(deck).read().splitlines()
    assert "Vforce vforce 0 {preset_v}" in lines
    assert "Vforcectl forcectl 0 PWL(0 1 {hold_until} 1 {hold_until+hold_ramp} 0)" in lines
    assert any(line.startswith(".model forceswitch sw") and "ron=10" in line for line in lines)
    deck, params = loop.preset_hold(0.6123)
    assert params == {"preset_v": "0.612300"}
    assert [line for line in open(deck).read().splitlines() if line[:1].isalpha()] == [
        "Vforce vforce 0 {preset_v}", "Rforce vforce vctrl 10"]


# varactor bias doublet

def doublet_lines():
    """The settling deck's doublet network, from its comment line to the blank line after it."""
    lines = open(os.path.join(ROOT, "benches", "loop_settle.spice")).read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("* varactor bias doublet"))
    stop = next(k for k in range(start, len(lines)) if not lines[k].strip())
    return "\n".join(lines[start:stop])


@pytest.mark.parametrize("fraction, tau", [(0.85, 5e-9), (0.6, 10e-9)])
def test_settling_deck_doublet_answers_a_step(tmp_path, fraction, tau):
    print(f"the settling deck's doublet, {fraction} at once and {tau * 1e9:.0f} ns, under a 20 mV step")
    deck = f"""doublet network
.param doublet_fraction={fraction} doublet_tau={tau:.6e}
Vctrl vctrl 0 PWL(0 0.6 1n 0.6 1.001n 0.62)
{doublet_lines()}
.control
set wr_singlescale
set wr_vecnames
tran 10p 60n 0 50p
wrdata doublet.txt v(vtune)
quit
.endc
.end
"""
    (tmp_path / "doublet.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "doublet.cir"], cwd=tmp_path, capture_output=True, check=True)
    data = read_wrdata(str(tmp_path / "doublet.txt"), ["v(vtune)"])
    t, tune = data["time"], data["v(vtune)"] - 0.6
    assert np.interp(0.9e-9, t, tune) == pytest.approx(0, abs=1e-9)
    assert np.interp(1.01e-9, t, tune) == pytest.approx(0.02 * fraction, rel=0.01)
    later = 1.001e-9 + tau
    assert np.interp(later, t, tune) == pytest.approx(0.02 * (1 - (1 - fraction) / np.e), rel=0.005)
    assert tune[-1] == pytest.approx(0.02 * (1 - (1 - fraction) * np.exp(-(t[-1] - 1.001e-9) / tau)), rel=1e-3)


def test_settling_run_takes_the_fitted_doublet(load_bench):
    print("settling parameters with a fitted doublet")
    loop = load_bench("loop")
    tuning = {"fit": [-100e6, 0, 0], "vlock": 0.63, "kvco": 1e9, "loop_gain": 0.9e9, "doublet": (0.8312, 9.5e-9),
              "vctrl_load": 2e-9}
    params = loop.settle_params(tuning)
    slope = float(params["a1"]) + 2 * float(params["a2"]) * 0.63
    assert slope == pytest.approx(0.9e9, rel=1e-6)
    assert params["doublet_fraction"] == "0.831200"
    assert float(params["doublet_tau"]) == pytest.approx(9.5e-9)
    deck = open(os.path.join(ROOT, "benches", "loop_settle.spice")).read()
    assert "v(vtune)" in deck.split("Bph", 1)[1].splitlines()[0]
    assert "v(vctrl)" not in deck.split("Bph", 1)[1].splitlines()[0]


def test_step_deck_steps_vctrl_before_the_transient():
    print("oscillator deck with a vctrl step and preset gates")
    from healq import vco_char
    bias = {"ivco": 52.5e-6, "ivbuf": 52.4e-6, "iq1": 52.3e-6, "iq2": 52.2e-6}
    deck = vco_char.step_deck("h.spice", "n.spice", 3, 0.632, bias, 0.56, 0.622, 0.642, 2e-9, 26e-9)
    lines = deck.splitlines()
    alter = lines.index("alter @vctrl[pulse] = [ 0.622000 0.642000 2e-09 10p 10p 1 2 ]")
    assert lines[alter + 1].startswith("tran 2.5e-12 2.6e-08 ")
    flat = vco_char.step_deck("h.spice", "n.spice", 3, 0.632, bias, 0.56, 0.622, 0.622, 2e-9, 26e-9)
    assert "alter @vctrl[pulse] = [ 0.622000 0.622000 2e-09 10p 10p 1 2 ]" in flat
    quiet = {"vgb": 0.31, "resistance": 4e5}
    gates = {"offsets": (0.04, -0.02), "current": 5e-9, "step": 1e-3}
    preset = vco_char.step_deck("h.spice", "n.spice", 3, 0.632, bias, 0.56, 0.622, 0.642, 2e-9, 26e-9,
                                presets=vco_char.gate_presets(quiet, gates))
    assert ".ic v(xcore.vgb)=0.309000" in preset.splitlines()
    assert ".ic v(xcore.vgp)=0.349000" in preset.splitlines()
    assert ".ic v(xcore.vgn)=0.289000" in preset.splitlines()


def test_nearest_run_to_the_lock_point_in_both_orders(load_bench):
    print("tuning run nearest the lock point")
    loop = load_bench("loop")
    runs = [(0.35, {"vctrl_current": 0.2e-6}), (0.6, {"vctrl_current": 0.5e-6}), (0.85, {"vctrl_current": 1.1e-6}),
            (0.5, {"vctrl_current": 0.4e-6}), (0.55, {"vctrl_current": 0.45e-6})]
    assert loop.nearest_run(runs, 0.528) == runs[4]
    assert loop.nearest_run(runs[::-1], 0.528) == runs[4]
    assert loop.nearest_run(runs, 0.52)[1]["vctrl_current"] == pytest.approx(0.4e-6)
    assert loop.nearest_run(runs[::-1], 0.59)[0] == 0.6
    with pytest.raises(MeasureError):
        loop.nearest_run([], 0.5)
    with pytest.raises(MeasureError):
        loop.nearest_run([(float("nan"), {}), (0.6, {})], 0.5)


def test_settling_deck_carries_the_load(load_bench):
    print("settling deck with the oscillator's vctrl current")
    loop = load_bench("loop")
    tuning = {"fit": [-300e6, 1.2e9, 7.5e9], "vlock": 0.55, "kvco": 850e6, "loop_gain": 800e6, "vctrl_load": 0.67e-6,
              "doublet": (0.9, 2.5e-9)}
    deck = loop.settling_deck("header.spice", "cells.spice", tuning, 10e-9)
    assert "vctrl_load=6.700000e-07" in deck
    assert "Iosc 0 vctrl {vctrl_load}" in open(loop.SETTLE_DECK).read()


# settling run windows

def pulse_wave(middles, high, width):
    """Breakpoints of pulses that rise through high/2 at each middle and stay up for width."""
    edge = 30e-12
    points = [(0.0, 0.0)]
    for middle in middles:
        points += [(middle - edge / 2, 0.0), (middle + edge / 2, high), (middle + width - edge / 2, high),
                   (middle + width + edge / 2, 0.0)]
    return points


def settle_file(path, loop, lags, flags):
    """settle.txt of a run whose feedback edges lag the reference by lags, with flag pulses at given times."""
    vdd, period = 1.2, loop.PERIOD
    stop = loop.SETTLE_STOP
    ref = loop.SETTLE_REF_AT + period * np.arange(lags.size)
    fb = ref + lags

    # advance the divider phase by one cycle at each feedback edge
    cycles = np.arange(1, fb.size + 1) - loop.FREF * fb - loop.settle_phase0()
    waves = {"v(ref)": pulse_wave(ref, vdd, period / 2), "v(fb)": pulse_wave(fb, vdd, period / 2),
             "v(ph)": [(0.0, cycles[0])] + list(zip(fb, cycles)) + [(stop, cycles[-1])],
             "v(vctrl)": [(0.0, 0.6), (stop, 0.6)]}
    for name in ("hi", "lo", "wide"):
        waves[f"v({name})"] = pulse_wave(flags.get(name, []), vdd, 1e-9)
    t = np.unique(np.concatenate([np.linspace(0, stop, 4001)] + [[p[0] for p in w] for w in waves.values()]))
    t = t[t <= stop]
    columns = [t] + [np.interp(t, *zip(*waves[name])) for name in waves]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(waves) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


@pytest.mark.parametrize("outside, inside", [(200e-12, 30e-12), (30e-12, 200e-12)])
def test_settling_figures_take_the_last_ten_cycles(load_bench, tmp_path, monkeypatch, outside, inside):
    print(f"settling run with {outside * 1e12:.0f} ps eleven cycles from the end and {inside * 1e12:.0f} ps "
          "in the last cycle, and a flag pulse either side of the flag window")
    loop = load_bench("loop")
    count = int((loop.SETTLE_STOP - loop.PERIOD / 2 - loop.SETTLE_REF_AT) / loop.PERIOD) + 1
    lags = np.zeros(count)
    lags[0] = loop.INITIAL_LAG
    lags[-11] = outside
    lags[-1] = -inside
    end = loop.SETTLE_STOP
    flags = {"hi": [end - 10.5 * loop.PERIOD], "wide": [end - 9.5 * loop.PERIOD]}

    def fake_run(folder, deck_name, text):
        settle_file(os.path.join(folder, "settle.txt"), loop, lags, flags)
        return 0.0

    monkeypatch.setattr(loop, "run_ngspice", fake_run)
    tuning = {"fit": [-300e6, 1.2e9, 7.5e9], "vlock": 0.6, "kvco": 850e6, "loop_gain": 800e6, "vctrl_load": 0.0,
              "doublet": (0.9, 2.5e-9)}
    filter_values = {"icp": 150e-6, "r": 6.2e3, "c1": 28e-12, "c2_settle": 2.2e-12}
    result = loop.settle(str(tmp_path), "header.spice", "cells.spice", 1.2, tuning, filter_values)
    assert result["lock_error"] == pytest.approx(inside, abs=1e-15)
    assert result["flags"] == 1
