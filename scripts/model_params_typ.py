#!/usr/bin/env python3
"""Typical block parameters for the logic bench"""

import argparse
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.vco import COLD_C, HOT_C  # noqa: E402
from healq.block_params import logic_figures, read_figures  # noqa: E402
from healq.corner import header_vdd  # noqa: E402
from healq.measure import MeasureError  # noqa: E402
from healq.model_params import check  # noqa: E402
from healq.provenance import git, local_changes  # noqa: E402
from healq.vco_char import header_temp  # noqa: E402

CORNER = "typ"
BENCHES = ("vco", "model", "pfdcp", "window")
RUNS = "build/params"
OUT = "models/model_typ.json"
SOURCES = ["circuits", "benches", "healq", "signoff"]


def command_for(bench):
    command = ["signoff", "sim", "signoff/healq.toml", bench, "--corner", CORNER,
               "--out", f"{RUNS}/{bench}"]
    # The pump bench's mismatch samples do not bear on the typical figures
    if bench == "pfdcp":
        command += ["--samples", "0"]
    return command


def run_folder(bench):
    return os.path.join(ROOT, RUNS, bench, "spec", bench, CORNER)


def run_bench(bench):
    """One bench at typ; a row that misses is reported but does not stop the generator."""
    command = command_for(bench)
    print(f"running {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith(("row ", f"{bench} ")):
            print(f"  {line}", flush=True)
    if done.returncode != 0:
        print(f"  signoff sim exited with {done.returncode}", flush=True)


def read_log(bench):
    path = os.path.join(run_folder(bench), "command.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{bench}: no log of the run ({error})") from error
    figures = read_figures(text, bench)
    print(f"{bench}: {len(figures)} figures from {os.path.relpath(path, ROOT)}", flush=True)
    return figures




def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true",
                        help=f"read the logs already in {RUNS} instead of running the benches")
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args()

    # Run the benches one after another, each with its own threads
    if not options.no_run:
        for bench in BENCHES:
            run_bench(bench)

    # Read the figures, the supply and the corner's temperature
    logs = {bench: read_log(bench) for bench in BENCHES}
    header = os.path.join(run_folder("vco"), "header.spice")
    vdd = header_vdd(header)
    corner_temp = header_temp(header)
    figures = logic_figures(logs["vco"], logs["model"], logs["pfdcp"], logs["window"], vdd, corner_temp, COLD_C, HOT_C)

    # Refuse a set the parameter writer would refuse
    params = check(figures)
    print(f"error limit {params['error_limit']} counts, slope ratio {params['slope_ratio']}/64, "
          f"gain target {params['gain_target']}", flush=True)

    changed = local_changes(ROOT, SOURCES)
    header_text = {
        "generator": "scripts/model_params_typ.py",
        "about": ("Generated from block runs at typ by scripts/model_params_typ.py. Do not edit it by hand; "
                  "run the script again after a change to a block."),
        "commit": git(ROOT, "rev-parse", "HEAD"),
        "local_changes": changed,
        "runs": [" ".join(command_for(bench)) for bench in BENCHES],
    }
    if options.no_run:
        header_text["about"] += " This file was written from logs of earlier runs (--no-run)."
    with open(os.path.join(ROOT, options.out), "w") as handle:
        json.dump({**header_text, **figures}, handle, indent=2)
        handle.write("\n")
    print(f"wrote {options.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_params_typ failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
