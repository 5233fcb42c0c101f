"""vctrl current audit: netlist walk, ammeters and sums"""

import importlib.util
import math
import os

import pytest

from healq.measure import MeasureError, read_points

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "vctrl_currents.py")

CELLS = """* two blocks on vctrl
.subckt pumpish out en vdd vss
XMsw out en mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch
XMin mid
+ en vss vss sg13_lv_nmos w=2u l=1u
XMgate vdd out vdd vdd sg13_lv_pmos w=4u l=1u ; gate on out
.ends
.subckt varish vctrl vg vss
XMV vctrl vg vctrl vss sg13_lv_nmos w=96u l=0.25u rfmode=1
Rleak vctrl vss 1g
.ends
.subckt untouched a b
R1 a b 1k
.ends
.subckt wrapper
+ vctrl en vdd vss
Xp vctrl en vdd vss pumpish
Xv vctrl vg vss varish
Xu vctrl 0 untouched
.ends
"""

TOP = """* top
Vdd vdd 0 1.2
Xtop vctrl en vdd 0 wrapper
Cextra vctrl 0 1p
"""


@pytest.fixture
def audit():
    spec = importlib.util.spec_from_file_location("vctrl_currents_script", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_statements_join_continuations_and_drop_comments(audit):
    found = audit.statements("* title\nR1 a b 1k ; load\n+ tc1=0\n\nC1 a 0 1p\n")
    print(found)
    assert found == [["r1", "a", "b", "1k", "tc1=0"], ["c1", "a", "0", "1p"]]
    with pytest.raises(MeasureError):
        audit.statements("+ a b\n")


def test_every_terminal_on_vctrl_is_found(audit):
    terminals = audit.terminals_on(audit.statements(TOP), audit.subcircuits(CELLS), "vctrl")
    names = sorted((item["path"], item["pin"]) for item in terminals)
    print(names)

    # the switch's drain, the PMOS gate, both varactor ends, the leak, the untouched resistor's end, the top cap
    assert names == [("cextra", 0), ("xtop.xp.xmgate", 1), ("xtop.xp.xmsw", 0), ("xtop.xu.r1", 0),
                     ("xtop.xv.rleak", 0), ("xtop.xv.xmv", 0), ("xtop.xv.xmv", 2)]
    blocks = {item["path"]: audit.block_of(item["chain"]) for item in terminals}
    assert blocks["xtop.xp.xmsw"] == "pumpish" and blocks["cextra"] == "top"


def test_a_wrong_port_count_or_an_empty_node_fails(audit):
    cells = audit.subcircuits(CELLS)
    with pytest.raises(MeasureError):
        audit.terminals_on(audit.statements("Xtop vctrl en vdd wrapper\n"), cells, "vctrl")
    with pytest.raises(MeasureError):
        audit.terminals_on(audit.statements(TOP), cells, "nowhere")
    with pytest.raises(MeasureError):
        audit.terminals_on(audit.statements("Q1 vctrl b e npn\n"), cells, "vctrl")


def test_ammeters_sit_in_series_with_each_terminal(audit):
    terminals = audit.terminals_on(audit.statements(TOP), audit.subcircuits(CELLS), "vctrl")
    text = audit.ammeter_text(CELLS, terminals)
    print(text)
    cells = audit.subcircuits(text)

    # the varactor keeps its gate and bulk and gets one ammeter on each end
    body = [" ".join(fields) for fields in cells["varish"]["body"]]
    assert "vam_xmv_0 vctrl vctrl_am_xmv_0 0" in body
    assert "vam_xmv_2 vctrl vctrl_am_xmv_2 0" in body
    assert any(line.startswith("xmv vctrl_am_xmv_0 vg vctrl_am_xmv_2 vss ") for line in body)

    # a gate pin is the second node, and a continued statement is rewritten whole
    body = [" ".join(fields) for fields in cells["pumpish"]["body"]]
    assert "vam_xmgate_1 out out_am_xmgate_1 0" in body
    assert "xmin mid en vss vss sg13_lv_nmos w=2u l=1u" in body

    # the wrapper holds no terminal and keeps its continued header
    assert cells["wrapper"]["ports"] == ["vctrl", "en", "vdd", "vss"]
    assert "+ vctrl en vdd vss" in text

    top = audit.ammeter_text(TOP, terminals, top=True)
    assert "vam_cextra_0 vctrl vctrl_am_cextra_0 0" in top
    assert audit.ammeter_probe("xtop.xv.xmv", 2) == "i(v.xtop.xv.vam_xmv_2)"
    assert audit.ammeter_probe("cextra", 0) == "i(vam_cextra_0)"


PROBES = [{"name": "a", "block": "pump", "key": "term0"}, {"name": "b", "block": "varactor", "key": "term1"},
          {"name": "c", "block": "pump", "key": "term2"}]


def test_currents_turn_each_reading_into_vctrl_and_sum(audit):
    # The ammeters read 3 nA into a, 1 nA out of b and 0.5 nA into c, so 2.5 nA leaves vctrl.
    points = {"idle_term0": 3e-9, "idle_term1": -1e-9, "idle_term2": 0.5e-9, "idle_hold": -2.5e-9}
    rows, total, blocks = audit.currents(points, PROBES, "idle")
    print(rows, total, blocks)
    assert [row[0] for row in rows] == ["a", "b", "c"]
    assert rows[0][2] == pytest.approx(-3e-9)
    assert rows[1][2] == pytest.approx(1e-9)
    assert total == pytest.approx(-2.5e-9)
    assert blocks == pytest.approx({"pump": -3.5e-9, "varactor": 1e-9})

    # the largest magnitude leads whichever order the probes come in
    points = {"idle_term0": 0.5e-9, "idle_term1": -1e-9, "idle_term2": 3e-9, "idle_hold": -2.5e-9}
    rows, _, _ = audit.currents(points, PROBES, "idle")
    assert [row[0] for row in rows] == ["c", "b", "a"]


def test_a_missing_path_or_reading_fails(audit):
    # a hold that takes twice what the terminals give
    points = {"idle_term0": 3e-9, "idle_term1": -1e-9, "idle_term2": 0.5e-9, "idle_hold": -5e-9}
    with pytest.raises(MeasureError, match="missing"):
        audit.currents(points, PROBES, "idle")

    # a hold of the wrong sign
    points["idle_hold"] = 2.5e-9
    with pytest.raises(MeasureError):
        audit.currents(points, PROBES, "idle")

    # a reading or the hold not printed, or the other state's points only
    points = {"idle_term0": 3e-9, "idle_term1": -1e-9, "idle_hold": -2e-9}
    with pytest.raises(MeasureError, match="term2"):
        audit.currents(points, PROBES, "idle")
    with pytest.raises(MeasureError):
        audit.currents({"idle_term0": 1.0, "idle_term1": 1.0, "idle_term2": 1.0}, PROBES, "idle")
    with pytest.raises(MeasureError):
        audit.currents({"idle_term0": 1.0, "idle_term1": 1.0, "idle_term2": 1.0, "idle_hold": 3.0}, PROBES,
                       "disabled")
    with pytest.raises(MeasureError):
        audit.currents({"idle_hold": 0.0}, [], "idle")


def test_garbled_log_lines_fail():
    with pytest.raises(MeasureError):
        read_points("point idle_term0 \n")
    with pytest.raises(MeasureError):
        read_points("point idle_term0 nan\n")
    with pytest.raises(MeasureError):
        read_points("Error: no such vector\n")


def test_the_pump_must_be_idle(audit):
    points = {"idle_up": 0.0, "idle_dn": 0.0, "idle_upb": 1.2, "idle_dnb": 1.2}
    audit.check_idle(points, "idle", 1.2)
    for signal, value in (("up", 1.2), ("dn", 1.2), ("upb", 0.0), ("dnb", 0.0)):
        with pytest.raises(MeasureError, match=signal):
            audit.check_idle(dict(points, **{f"idle_{signal}": value}), "idle", 1.2)
    with pytest.raises(MeasureError):
        audit.check_idle({"idle_up": 0.0}, "idle", 1.2)


def test_in_lock_takes_the_running_oscillator(audit):
    blocks = {"pump": 2e-9, "varactor": -40e-12, "vctrl_ref": 3e-9}
    assert audit.in_lock(blocks, 0.3e-9) == pytest.approx(5.3e-9)
    assert audit.in_lock(blocks, -0.3e-9) == pytest.approx(4.7e-9)
    with pytest.raises(MeasureError):
        audit.in_lock({"pump": 2e-9}, 0.3e-9)
    with pytest.raises(MeasureError):
        audit.in_lock(blocks, math.nan)


def test_temperature_tags(audit):
    assert audit.temperature_tag(-40.0) == "m40c"
    assert audit.temperature_tag(125.0) == "125c"
    assert audit.temperature_tag(25.0) == "25c"


def test_corner_header_needs_a_known_corner(audit):
    limits = '[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\nvdd = 1.2\n'
    text = audit.corner_header("typ", limits, "/models")
    print(text)
    assert ".lib /models/cornerMOSlv.lib mos_tt" in text
    assert ".temp 25" in text and ".param vdd=1.2" in text
    with pytest.raises(MeasureError):
        audit.corner_header("nokit", limits, "/models")
