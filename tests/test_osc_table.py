"""Oscillator noise table"""

import json

import pytest

from healq import osc_table
from healq.measure import MeasureError

HEADER = ".lib models.lib mos_tt\n.option seed=1\n.temp 25\n.param vdd=1.2\n"


def netlist(core_width="56u", pump_width="10u"):
    cells = [f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in ("coil", "amp_ctrl", "vco_buffer",
                                                                          "bias_gen")]
    cells.append(f".subckt vco_core outp outn\nXM1 outp outn 0 0 sg13_lv_nmos w={core_width} l=0.13u\n.ends\n")
    cells.append(f".subckt cp up dn\nXM1 up dn 0 0 sg13_lv_nmos w={pump_width} l=0.5u\n.ends cp\n")
    return "\n".join(cells)


@pytest.fixture
def code_root(tmp_path):
    for name in ("a.py", "b.spice"):
        (tmp_path / name).write_text(f"contents of {name}\n")
    return tmp_path


def test_fingerprint_follows_the_oscillator_and_not_the_pump(code_root):
    print("fingerprint against a changed core, pump, header and code file")
    code = ("a.py", "b.spice")
    base = osc_table.fingerprint(HEADER, netlist(), code_root, code)
    assert osc_table.fingerprint(HEADER, netlist(pump_width="20u"), code_root, code) == base
    assert osc_table.fingerprint(HEADER, netlist(core_width="48u"), code_root, code) != base
    assert osc_table.fingerprint(HEADER.replace("tt", "ss"), netlist(), code_root, code) != base
    (code_root / "b.spice").write_text("changed\n")
    assert osc_table.fingerprint(HEADER, netlist(), code_root, code) != base


def test_fingerprint_needs_every_cell_once_and_every_code_file(code_root):
    text = netlist()
    with pytest.raises(MeasureError):
        osc_table.fingerprint(HEADER, text.replace(".subckt coil", ".subckt coil2"), code_root, ("a.py",))
    with pytest.raises(MeasureError):
        osc_table.fingerprint(HEADER, text + "\n.SUBCKT Coil a b\n.ends\n", code_root, ("a.py",))
    with pytest.raises(MeasureError):
        osc_table.fingerprint(HEADER, text, code_root, ("a.py", "missing.py"))


def result(total=-106.7, flicker=-153.1):
    return {"pn_1mhz_dbc": total, "sources": {"upconverted": flicker, "pair": -112.2},
            "hold_zero_error_v": 0.4948, "temp_c": 25}


def test_entry_takes_the_total_and_the_upconverted_flicker():
    values = osc_table.entry(result())
    assert values == {"pn_1mhz_dbc": -106.7, "flicker_1mhz_dbc": -153.1, "hold_zero_error_v": 0.4948,
                      "temp_c": 25.0}


@pytest.mark.parametrize("bad", [
    result(flicker=-100.0),
    result(total=float("nan")),
    {"pn_1mhz_dbc": -106.7, "sources": {}, "hold_zero_error_v": 0.49, "temp_c": 25},
    {"pn_1mhz_dbc": "-106.7x", "sources": {"upconverted": -150}, "hold_zero_error_v": 0.49, "temp_c": 25},
])
def test_entry_refuses_a_garbled_result(bad):
    with pytest.raises(MeasureError):
        osc_table.entry(bad)


def write_table(path, corners, generator=osc_table.GENERATOR):
    path.write_text(json.dumps({"generator": generator, "commit": "abc1234", "corners": corners}))


def test_lookup_returns_the_entry_of_a_matching_fingerprint(tmp_path, code_root, monkeypatch):
    print("table lookup at two corners, then with the other corner's circuits")
    monkeypatch.setattr(osc_table, "CODE", ("a.py",))
    typ = dict(osc_table.entry(result()), fingerprint=osc_table.fingerprint(HEADER, netlist(), code_root, ("a.py",)))
    slow = dict(osc_table.entry(result(-104.5, -149.0)),
                fingerprint=osc_table.fingerprint(HEADER, netlist("60u"), code_root, ("a.py",)))
    table = tmp_path / "osc.json"
    write_table(table, {"typ": typ, "slow": slow})

    def lookup(corner, text):
        return osc_table.lookup(corner, HEADER, text, table, code_root)
    assert lookup("typ", netlist())["pn_1mhz_dbc"] == -106.7
    assert lookup("slow", netlist("60u"))["flicker_1mhz_dbc"] == -149.0
    with pytest.raises(MeasureError):
        lookup("typ", netlist("60u"))
    with pytest.raises(MeasureError):
        lookup("fast", netlist())


def test_lookup_refuses_a_table_without_its_generator_or_garbled(tmp_path, code_root, monkeypatch):
    monkeypatch.setattr(osc_table, "CODE", ("a.py",))
    good = dict(osc_table.entry(result()), fingerprint=osc_table.fingerprint(HEADER, netlist(), code_root, ("a.py",)))
    table = tmp_path / "osc.json"
    write_table(table, {"typ": good}, generator="by hand")
    with pytest.raises(MeasureError):
        osc_table.lookup("typ", HEADER, netlist(), table, code_root)
    write_table(table, {"typ": dict(good, pn_1mhz_dbc=None)})
    with pytest.raises(MeasureError):
        osc_table.lookup("typ", HEADER, netlist(), table, code_root)
    table.write_text('{"generator": "scripts/osc_noise_table.py", "corners": {')
    with pytest.raises(MeasureError):
        osc_table.lookup("typ", HEADER, netlist(), table, code_root)
    with pytest.raises(MeasureError):
        osc_table.lookup("typ", HEADER, netlist(), tmp_path / "none.json", code_root)
