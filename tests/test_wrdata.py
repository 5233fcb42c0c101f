"""Waveform file reader"""

from pathlib import Path

import pytest

from healq.measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(ref)", "v(fb)", "i(vdd)"]
GARBLED = [
    ("wrdata_empty.txt", "empty data file"),
    ("wrdata_header_only.txt", "fewer than two"),
    ("wrdata_one_row.txt", "fewer than two"),
    ("wrdata_nan.txt", "non-finite values"),
    ("wrdata_backwards.txt", "time runs backwards"),
    ("wrdata_short_row.txt", "3 fields, header has 4"),
    ("wrdata_cut_number.txt", "last row is truncated"),
    ("wrdata_no_header.txt", "no time column"),
    ("wrdata_not_a_number.txt", "not a number"),
    ("wrdata_duplicate.txt", "appears twice"),
]


def test_good_file_gives_each_column():
    print("reading a well-formed wrdata file")
    data = read_wrdata(CASES / "wrdata_good.txt", NAMES)
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["v(ref)"]) == [0.0, 0.6, 1.2]
    assert list(data["v(fb)"]) == [1.2, 0.6, 0.0]
    assert list(data["i(vdd)"]) == [-0.02, -0.03, -0.04]


def test_names_match_in_any_case():
    print("vector names in upper case")
    data = read_wrdata(CASES / "wrdata_good.txt", ["V(FB)"])
    assert list(data["V(FB)"]) == [1.2, 0.6, 0.0]


def test_missing_vector_fails():
    print("asking for a vector the file lacks")
    with pytest.raises(MeasureError, match="no vector"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(vctrl)"])


def test_missing_file_fails():
    print("reading a file that is not there")
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(CASES / "wrdata_absent.txt", NAMES)


@pytest.mark.parametrize("case, reason", GARBLED)
def test_garbled_file_fails(case, reason):
    print(f"rejecting {case}")
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(CASES / case, NAMES)


def test_every_garbled_case_is_listed():
    print("every case file is either good or tested as garbled")
    listed = {name for name, _ in GARBLED}
    present = {path.name for path in CASES.glob("wrdata_*.txt")}
    assert present - listed == {"wrdata_good.txt"}
