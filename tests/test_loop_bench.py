"""Loop bench reference edges and lane loads"""

import os

import pytest

from healq.measure import MeasureError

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
    assert any(line.startswith("Vrefstep refstep 0 PWL(") for line in lines)
    assert "Vrefsel refsel 0 0" in lines
    assert "Bref refsrc 0 V = v(refrest) + v(refsel) * (v(refstep) - v(refrest))" in lines
    assert lines[-1] == "Rref refsrc refin 50"
    assert "1.388500e-08 0" in text and "1.398500e-08 0" in text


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
    lines = loop.preset_hold(0.6123, 5.5e-9).splitlines()
    assert "Vforce vforce 0 0.612300" in lines
    assert "Vforcectl forcectl 0 PWL(0 1 5.500000e-09 1 5.530000e-09 0)" in lines
    assert any(line.startswith(".model forceswitch sw") and "ron=10" in line for line in lines)
    assert loop.preset_hold(0.6123).splitlines() == ["Vforce vforce 0 0.612300", "Rforce vforce vctrl 10"]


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
    tuning = {"fit": [-300e6, 1.2e9, 7.5e9], "vlock": 0.55, "kvco": 850e6, "vctrl_load": 0.67e-6}
    deck = loop.settling_deck("header.spice", "cells.spice", tuning, 10e-9)
    assert "vctrl_load=6.700000e-07" in deck
    assert "Iosc 0 vctrl {vctrl_load}" in open(loop.SETTLE_DECK).read()
