"""Tests of the logic bench results"""

import pytest

from healq.logic_log import case_result, failures, unknown_outputs
from healq.measure import MeasureError

GOOD = """case lock_250: starting with typ, typed in parameters
  locked at 202.1 us in band 3, code 5, vctrl 0.654 V
result lock_250 checks=9 missed=2 assertions=1 time_us=242.2
- Verilator: $finish at 242us
"""


def test_case_result():
    print("one case's result line")
    result = case_result(GOOD, "lock_250")
    assert result == {"checks": 9, "missed": 2, "assertions": 1, "time_us": 242.2}


@pytest.mark.parametrize("text", [
    "",
    "case lock_250: starting\n",
    GOOD + "result lock_250 checks=9 missed=0 assertions=0 time_us=250.0\n",
    GOOD.replace("result lock_250", "result lock_256p25"),
    GOOD.replace("checks=9", "checks=0").replace("missed=2", "missed=0"),
    GOOD.replace("missed=2", "missed=12"),
    GOOD.replace("missed=2", "missed=two"),
    GOOD.replace("time_us=242.2", "time_us=242.2us"),
])
def test_bad_case_logs_raise(text):
    print("missing, repeated and garbled result lines")
    with pytest.raises(MeasureError):
        case_result(text, "lock_250")


def test_failures_add_misses_and_assertions_in_any_order():
    print("failures over the cases")
    first = {"checks": 9, "missed": 2, "assertions": 0, "time_us": 1.0}
    second = {"checks": 4, "missed": 0, "assertions": 3, "time_us": 1.0}
    clean = {"checks": 4, "missed": 0, "assertions": 0, "time_us": 1.0}
    assert failures({"a": first, "b": second, "c": clean}) == 5
    assert failures({"c": clean, "b": second, "a": first}) == 5
    assert failures({"c": clean}) == 0
    with pytest.raises(MeasureError):
        failures({})


def reset_log(ports, bits, total):
    return ("reset released, running up to 360000 cycles of clk_ref4\n"
            f"unknown outputs {ports}, unknown state bits {bits}, judged as their sum\n"
            f"unknown_outputs = {total}\n$finish called\n")


def test_unknown_outputs_add_ports_and_state_bits():
    print("reset test count")
    assert unknown_outputs(reset_log(0, 0, 0)) == 0
    assert unknown_outputs(reset_log(3, 21, 24)) == 24
    assert unknown_outputs(reset_log(21, 3, 24)) == 24


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    reset_log(0, 21, 0),
    reset_log(2, 0, 1),
    reset_log(0, 0, "x"),
    reset_log(0, 0, 0) + "unknown_outputs = 0\n",
    reset_log(0, 0, 0) + "unknown outputs 0, unknown state bits 0, judged as their sum\n",
    reset_log(0, 0, 0).replace("state bits 0", "state bits none"),
])
def test_bad_reset_logs_raise(text):
    print("missing, repeated, garbled and inconsistent reset counts")
    with pytest.raises(MeasureError):
        unknown_outputs(text)
