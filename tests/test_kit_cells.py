"""Tests of the kit cells' extracted netlists in place of their schematics"""

import pytest

from healq.kit_cells import kit_cell_names, replace_cells, subckt_blocks
from healq.measure import MeasureError

NETLIST = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends sg13g2_inv_1

.subckt lock_sense up dn clear wide
+ vdd vss
Xd1 nd1 up vdd vss sg13g2_inv_1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""

EXTRACTED = """* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
Cw0 A VSS 1e-16
.ends
"""


def test_blocks_and_kit_names():
    print("subcircuit blocks with a continued header, kit names once each")
    blocks = subckt_blocks(NETLIST)
    assert [block[0] for block in blocks] == ["sg13g2_inv_1", "lock_sense", "sg13g2_inv_1", "sg13g2_nor2_1"]
    assert blocks[1][1] == ["up", "dn", "clear", "wide", "vdd", "vss"]
    assert kit_cell_names(NETLIST) == ["sg13g2_inv_1", "sg13g2_nor2_1"]
    for broken in (".subckt a x\n.subckt b y\n.ends\n.ends\n", ".ends\n", ".subckt a x\n"):
        with pytest.raises(MeasureError):
            subckt_blocks(broken)


def test_replace_takes_out_every_schematic_copy():
    print("every schematic definition of a cell replaced by one extracted definition")
    text = replace_cells(NETLIST, {"sg13g2_inv_1": EXTRACTED})
    names = [block[0] for block in subckt_blocks(text)]
    assert names.count("sg13g2_inv_1") == 1 and "lock_sense" in names and "sg13g2_nor2_1" in names
    assert "pre_layout=0" in text and "w=740.00n" in text.split(".subckt sg13g2_nor2_1")[1]
    assert text.count("XN0 Y A VSS VSS") == 1


def test_replace_refuses_a_mismatch():
    print("ports in another order, a cell the netlist lacks, a text without the cell")
    with pytest.raises(MeasureError):
        replace_cells(NETLIST, {"sg13g2_inv_1": EXTRACTED.replace("Y A VDD VSS", "A Y VDD VSS")})
    with pytest.raises(MeasureError):
        replace_cells(NETLIST, {"sg13g2_nand2_1": EXTRACTED.replace("sg13g2_inv_1", "sg13g2_nand2_1")})
    with pytest.raises(MeasureError):
        replace_cells(NETLIST, {"sg13g2_inv_1": "* empty\n"})
    with pytest.raises(MeasureError):
        replace_cells(NETLIST, {})


def test_extract_fails_on_a_failed_or_silent_run(tmp_path, monkeypatch):
    print("signoff extract that exits non-zero, writes nothing, or writes the cells asked for")
    from healq import kit_cells

    class Done:
        def __init__(self, code):
            self.returncode = code

    monkeypatch.setattr(kit_cells.subprocess, "run", lambda *args, **kwargs: Done(1))
    with pytest.raises(MeasureError):
        kit_cells.extract("signoff/healq.toml", ["sg13g2_inv_1"], str(tmp_path / "a"))
    monkeypatch.setattr(kit_cells.subprocess, "run", lambda *args, **kwargs: Done(0))
    with pytest.raises(MeasureError):
        kit_cells.extract("signoff/healq.toml", ["sg13g2_inv_1"], str(tmp_path / "b"))
    with pytest.raises(MeasureError):
        kit_cells.extract("signoff/healq.toml", [], str(tmp_path / "c"))

    asked = []

    def writes(command, **kwargs):
        asked.append(command)
        folder = command[command.index("--to") + 1]
        (tmp_path / "d" / "sg13g2_inv_1.spice").write_text(EXTRACTED)
        assert folder == str(tmp_path / "d")
        return Done(0)
    monkeypatch.setattr(kit_cells.subprocess, "run", writes)
    cells = kit_cells.extract("signoff/healq.toml", ["sg13g2_inv_1"], str(tmp_path / "d"))
    assert cells == {"sg13g2_inv_1": EXTRACTED}
    assert asked[0][:4] == ["signoff", "extract", "signoff/healq.toml", "sg13g2_inv_1"]
