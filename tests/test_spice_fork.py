"""Forked transient runs"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest

from healq import spice_fork
from healq.measure import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TRAN = "1p 6n 0 10p"
SPLIT = 2.2e-9

def forked(tmp_path, deck, branches):
    folders = []
    arguments = []
    for name, commands in branches:
        folder = tmp_path / name
        folder.mkdir()
        folders.append(folder)
        arguments += ["--branch", str(folder)] + commands
    result = subprocess.run([sys.executable, "-m", "healq.spice_fork", os.path.join(CASES, deck), "--tran", TRAN,
                             "--split", str(SPLIT), "--save", "v(out)"] + arguments,
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True)
    return result, folders


def batch(tmp_path, deck):
    text = open(os.path.join(CASES, deck)).read().replace(".end\n", "")
    text += f".control\nset wr_singlescale\nset wr_vecnames\ntran {TRAN}\nwrdata batch.txt v(out)\nquit\n.endc\n.end\n"
    (tmp_path / "batch.cir").write_text(text)
    subprocess.run(["ngspice", "-b", "batch.cir"], cwd=tmp_path, capture_output=True, check=True)
    return read_wrdata(str(tmp_path / "batch.txt"), ["v(out)"])


def test_branches_part_only_after_the_split(tmp_path):
    print("forking an RC run at 2.2 ns, one branch switched to the stepped source")
    result, (rest, step) = forked(tmp_path, "fork_rc.cir", [("rest", []), ("step", ["alter vsel dc=1"])])
    assert result.returncode == 0, result.stderr
    a = read_wrdata(str(rest / "whole.txt"), ["v(out)"])
    b = read_wrdata(str(step / "whole.txt"), ["v(out)"])
    plain = batch(tmp_path, "fork_rc.cir")
    grid = np.linspace(0.1e-9, 5.9e-9, 600)
    rest_wave = np.interp(grid, a["time"], a["v(out)"])
    step_wave = np.interp(grid, b["time"], b["v(out)"])
    plain_wave = np.interp(grid, plain["time"], plain["v(out)"])

    # both end at the stop time, and the unswitched branch is the plain run
    assert a["time"][-1] == pytest.approx(6e-9) and b["time"][-1] == pytest.approx(6e-9)
    assert np.max(np.abs(rest_wave - plain_wave)) < 5e-3

    # identical before the split, and the stepped rise at 2.5 ns charges the switched branch early
    before = grid < SPLIT
    assert np.max(np.abs(rest_wave[before] - step_wave[before])) < 1e-9
    at = np.argmin(np.abs(grid - 3.5e-9))
    assert step_wave[at] - rest_wave[at] > 0.4


def test_branch_cpu_is_reported(tmp_path):
    result, (rest, step) = forked(tmp_path, "fork_rc.cir", [("rest", []), ("step", ["alter vsel dc=1"])])
    assert result.returncode == 0, result.stderr
    first = json.loads((rest / "cpu.json").read_text())
    second = json.loads((step / "cpu.json").read_text())
    assert first["cpu_s"] >= first["shared_cpu_s"] > 0
    assert second["shared_cpu_s"] == 0 and second["cpu_s"] >= 0


def test_failing_deck_fails(tmp_path):
    print("a deck with an unknown model must fail")
    result, _ = forked(tmp_path, "fork_broken.cir", [("rest", []), ("step", [])])
    assert result.returncode != 0
    assert "forked run failed" in result.stderr


def test_failing_branch_command_fails(tmp_path):
    print("a branch that alters a missing source must fail")
    result, (rest, step) = forked(tmp_path, "fork_rc.cir", [("rest", []), ("step", ["alter nothere dc=1"])])
    assert result.returncode != 0
    assert not (step / "whole.txt").exists()


def test_one_branch_is_refused(tmp_path):
    with pytest.raises(spice_fork.ForkError):
        spice_fork.fork_run(os.path.join(CASES, "fork_rc.cir"), TRAN, SPLIT, ["v(out)"], [(str(tmp_path), [])])
