"""Tests of the logic bench parameters from block runs"""

import pytest

from healq.block_params import logic_figures, read_figures
from healq.measure import MeasureError
from healq.model_params import check

LOGS = {bench: f"tests/cases/params_{bench}.log" for bench in ("vco", "model", "pfdcp", "window")}


def log_text(bench):
    with open(LOGS[bench]) as handle:
        return handle.read()


def figures_of(texts):
    logs = {bench: read_figures(text, bench) for bench, text in texts.items()}
    return logic_figures(logs["vco"], logs["model"], logs["pfdcp"], logs["window"], 1.2, 25, -40, 125)


def known():
    return figures_of({bench: log_text(bench) for bench in LOGS})


def test_read_figures_skips_progress_lines():
    print("figure lines of a bench log")
    text = "bench at typ: vdd 1.2 V\nwidth = 1.5\nband 0 at 0.6 V: 7.5 GHz\noffset = -2e-3\n"
    assert read_figures(text, "vco") == {"width": 1.5, "offset": -0.002}


@pytest.mark.parametrize("text", [
    "",
    "bench at typ\n",
    "width = 1.5x\n",
    "width = 1.5 GHz\n",
    "width = nan\n",
    "width = 1.5\nwidth = 1.6\n",
])
def test_garbled_or_empty_logs_raise(text):
    print("garbled, repeated and empty figure lines")
    with pytest.raises(MeasureError):
        read_figures(text, "vco")


def test_known_logs_give_known_parameters():
    print("known logs of the four benches")
    figures = known()
    assert figures["tuning_ghz"]["-40"][3] == pytest.approx([7.58, 7.83, 8.03])
    assert figures["tuning_ghz"]["125"][3] == pytest.approx([7.52, 7.77, 7.97])
    assert figures["pump_ua"] == [110, 130, 150, 170, 190, 210, 230, 250]
    assert figures["pump_mismatch_pct"] == 0.5
    assert figures["filter"]["r_ohm"] == pytest.approx(6200)
    assert figures["filter"]["c1_f"] == pytest.approx(28.1e-12)
    assert figures["filter"]["c2_f"] == pytest.approx(1.1e-12)
    assert figures["filter"]["c_vctrl_f"] == pytest.approx(0.7e-12)
    assert figures["comparator"]["vhi_trip_v"] == 0.848
    assert figures["comparator"]["vlo_trip_v"] == 0.352
    assert figures["comparator"]["hi_hysteresis_v"] == pytest.approx(0.018)
    assert figures["comparator"]["lo_hysteresis_v"] == pytest.approx(0.025)
    assert figures["lock_sense_ps"] == 305
    assert figures["pfd_overlap_ps"] == 150
    assert "within 2.22 %" in figures["sources"]["headroom_v"]

    # 1000 MHz/V below vmid and 800 above give 900 MHz/V and -400 MHz/V^2 at vmid
    params = check(figures)
    assert params["curves"][0][3][1] == pytest.approx(900e6)
    assert params["curves"][0][3][2] == pytest.approx(-400e6)
    assert params["slope_ratio"] == 61
    assert params["error_limit"] == 8


@pytest.mark.parametrize("bench, name", [
    ("vco", "band7_vhi_ghz"),
    ("vco", "band0_cold_ghz"),
    ("model", "vctrl_c_hot_pf"),
    ("model", "pump_overlap_ps"),
    ("pfdcp", "icp_code3_ua"),
    ("window", "lo_release_v"),
    ("window", "hi_assert_v"),
    ("pfdcp", "lock_sense_threshold_ps"),
])
def test_missing_figure_raises(bench, name):
    print(f"{bench} log without {name}")
    texts = {b: log_text(b) for b in LOGS}
    lines = [line for line in texts[bench].splitlines() if not line.startswith(f"{name} = ")]
    assert len(lines) == len(texts[bench].splitlines()) - 1
    texts[bench] = "\n".join(lines)
    with pytest.raises(MeasureError):
        figures_of(texts)


def test_garbled_figure_in_a_log_raises():
    print("one garbled figure line")
    texts = {b: log_text(b) for b in LOGS}
    texts["pfdcp"] = texts["pfdcp"].replace("mismatch_pct = 0.5", "mismatch_pct = 0.5 %")
    with pytest.raises(MeasureError):
        figures_of(texts)
    texts["pfdcp"] = log_text("pfdcp").replace("icp_code2_ua = 150", "icp_code2_ua = 15O")
    with pytest.raises(MeasureError):
        figures_of(texts)
