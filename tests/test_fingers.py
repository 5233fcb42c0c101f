"""Parallel fingers of an extracted netlist merged, and devices named after the schematic"""

import pytest

from healq.fingers import MergeError, merge_parallel, name_after, scaled, with_pre_layout
from healq.noise_char import device_of

# Three fingers of one device, the middle one drawn the other way round, a finger of another
# length on the same nets, a resistor in two segments and a wire capacitor.
EXTRACTED = """* test cell, extracted
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.3u w=2u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.1p pd=1.0u as=0.2p ps=2.0u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=3u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.26u pre_layout=0
X5 a net_1_2 vss rhigh l=10u w=0.5u b=0
X6 net_1_2 g vss rhigh l=10u w=0.5u b=0
Cw0 a b 1e-15
.ends
"""

SCHEMATIC = """* test cell
.subckt cell a b g vss
XMA a g b vss sg13_lv_nmos w=7u l=0.13u ng=3 ; three fingers
XMB b g a vss sg13_lv_nmos w=2u l=0.26u ng=1 ; the long one
XRF a g vss rhigh w=0.5u l=20u ; two segments
.ends
"""


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def params(line):
    return dict(token.split("=", 1) for token in line.split()[6:])


def test_scaled_numbers():
    print("0.38p, 2.38u, 1e-15, 3meg and 2k")
    assert scaled("0.38p") == pytest.approx(0.38e-12)
    assert scaled("2.38u") == pytest.approx(2.38e-6)
    assert scaled("1e-15") == pytest.approx(1e-15)
    assert scaled("3meg") == pytest.approx(3e6)
    assert scaled("2k") == pytest.approx(2e3)
    for bad in ("", "p", "1.2.3u", "two"):
        with pytest.raises(MergeError):
            scaled(bad)


def test_fingers_merge_with_summed_width_and_junctions():
    print("three fingers of 2, 2 and 3 um become one device of 7 um with ng 3; the long finger stays apart")
    text, groups = merge_parallel(EXTRACTED)
    lines = mos_lines(text)
    assert len(lines) == 2
    merged = params(lines[0])
    assert lines[0].split()[:6] == ["X1", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert scaled(merged["w"]) == pytest.approx(7e-6)
    assert merged["ng"] == "3" and merged["l"] == "0.13u"
    # X2 was drawn the other way round: its drain area counts as the group's source
    assert scaled(merged["ad"]) == pytest.approx(0.4e-12 + 0.2e-12)
    assert scaled(merged["as"]) == pytest.approx(0.3e-12 + 0.1e-12)
    assert scaled(merged["pd"]) == pytest.approx(2.4e-6 + 2.0e-6)
    assert scaled(merged["ps"]) == pytest.approx(2.3e-6 + 1.0e-6)
    assert groups["X1"] == ["X1", "X2", "X3"]
    assert params(lines[1])["ng"] == "1" and params(lines[1])["l"] == "0.26u"
    # every other line as it was
    for line in ("X5 a net_1_2 vss rhigh l=10u w=0.5u b=0", "Cw0 a b 1e-15", ".ends"):
        assert line in text.splitlines()


def test_a_group_without_areas_keeps_none():
    print("a group whose fingers carry no junction area gets a tiny one, which the kit takes as given")
    text, _ = merge_parallel(EXTRACTED.replace("ad=0.4p", "ad=0").replace("ad=0.1p", "ad=0")
                             .replace("as=0.3p", "as=0").replace("as=0.2p", "as=0"))
    merged = params(mos_lines(text)[0])
    assert 0 < scaled(merged["as"]) < 1e-40 and 0 < scaled(merged["ad"]) < 1e-40


def test_garbled_extraction_fails():
    print("a finger with ng 2, one with m 2, a stray word, a missing width and a continuation line")
    for bad in (EXTRACTED.replace("w=3u l=0.13u", "w=3u l=0.13u ng=2"),
                EXTRACTED.replace("w=3u l=0.13u", "w=3u l=0.13u m=2"),
                EXTRACTED.replace("w=3u l=0.13u", "w=3u l=0.13u stray"),
                EXTRACTED.replace("w=3u l=0.13u", "l=0.13u"),
                EXTRACTED.replace("Cw0 a b 1e-15", "Cw0 a b\n+ 1e-15")):
        with pytest.raises(MergeError):
            merge_parallel(bad)


def test_devices_take_the_schematic_names():
    print("the merged device, the long one and the two resistor segments take the schematic's names")
    text, _ = merge_parallel(EXTRACTED)
    named, renamed = name_after(SCHEMATIC, text, "cell")
    firsts = [line.split()[0] for line in named.splitlines() if line.startswith("X")]
    assert firsts == ["XMA", "XMB", "XRF_seg1", "XRF_seg2"]
    assert renamed == {"XMA": "X1", "XMB": "X4", "XRF_seg1": "X5", "XRF_seg2": "X6"}
    # the chain is found from either end of the schematic resistor
    turned, renamed = name_after(SCHEMATIC.replace("XRF a g vss", "XRF g a vss"), text, "cell")
    assert renamed["XRF_seg1"] == "X6" and renamed["XRF_seg2"] == "X5"


def test_names_left_alone_where_the_nets_do_not_say():
    print("two schematic devices on the same nets, and a chain that branches, keep the extracted names")
    text, _ = merge_parallel(EXTRACTED)
    twice = SCHEMATIC.replace("XMB b g a vss sg13_lv_nmos w=2u l=0.26u", "XMB b g a vss sg13_lv_nmos w=2u l=0.13u")
    twice = twice.replace("XMA a g b vss sg13_lv_nmos w=7u l=0.13u ng=3", "XMA a g b vss sg13_lv_nmos w=7u l=0.13u\n"
                          "XMC a g b vss sg13_lv_nmos w=1u l=0.13u")
    _, renamed = name_after(twice, text, "cell")
    assert "XMA" not in renamed and "XMC" not in renamed
    branched = text.replace("Cw0 a b 1e-15", "X7 net_1_2 b vss rhigh l=10u w=0.5u b=0")
    _, renamed = name_after(SCHEMATIC, branched, "cell")
    assert not any(name.startswith("XRF") for name in renamed)


def test_a_missing_subcircuit_fails():
    text, _ = merge_parallel(EXTRACTED)
    with pytest.raises(MergeError):
        name_after(SCHEMATIC, text, "nocell")


def test_segments_count_as_their_resistor_in_noise():
    print("xcore.xrtg_seg7 is xcore.xrtg; xcore.xrtg and xcore.xseg7 stay as they are")
    assert device_of("xcore.xrtg_seg7") == "xcore.xrtg"
    assert device_of("xcore.xrtg") == "xcore.xrtg"
    assert device_of("xcore.xseg7") == "xcore.xseg7"


def test_every_mos_takes_the_pre_layout_capacitance():
    print("pre_layout=0 becomes 1 on both merged devices, a device without the flag gets it, nothing else moves")
    text, _ = merge_parallel(EXTRACTED)
    text = text.replace("X4 a g b vss sg13_lv_nmos w=2e-06 l=0.26u pre_layout=0", "X4 a g b vss sg13_lv_nmos w=2e-06 l=0.26u")
    assert "pre_layout" not in mos_lines(text)[1]
    out, count = with_pre_layout(text)
    assert count == 2
    for line in mos_lines(out):
        assert [token for token in line.split() if token.startswith("pre_layout")] == ["pre_layout=1"]
    assert scaled(params(mos_lines(out)[0])["w"]) == pytest.approx(7e-6)
    others = [line for line in text.splitlines() if "sg13_lv_nmos" not in line]
    assert [line for line in out.splitlines() if "sg13_lv_nmos" not in line] == others
