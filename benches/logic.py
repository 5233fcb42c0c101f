"""Logic bench"""

import json
import os
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from healq.logic_log import case_result, failures, unknown_outputs
from healq.measure import MeasureError
from healq.model_params import write_package

FIGURES = "models/model_typ.json"
RTL = ["rtl/healq_sync.sv", "rtl/healq_fb_counter.sv", "rtl/healq_window.sv",
       "rtl/healq_drift.sv", "rtl/healq_regs.sv", "rtl/healq_ctrl.sv"]
MODELS = ["models/healq_model_pkg.sv", "models/healq_vco_model.sv",
          "models/healq_fb_divider_model.sv", "models/healq_ref_divider_model.sv",
          "models/healq_pfd_model.sv", "models/healq_pump_filter_model.sv",
          "models/healq_window_cmp_model.sv", "models/healq_lock_sense_model.sv",
          "models/healq_loop_model.sv"]
CASES = ["lock_243p75", "lock_250", "lock_256p25", "lock_between_bands",
         "lock_cold_243p75", "lock_hot_256p25",
         "cal_fail_reference", "cal_fail_gain", "fb_stop_search", "fb_stop_gain",
         "lock_timeout", "same_band", "slipping", "drift_in_lock", "relock", "registers",
         "amplitude_wait", "amplitude_wait_register", "reset_skew", "disable_retry",
         "fixed_code_search", "drift_after_loss", "band_slope"]
COMPILE_TIMEOUT_S = 600
CASE_TIMEOUT_S = 120


def progress(text):
    print(text.replace("=", ":"), flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, workdir, timeout):
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise MeasureError(f"{command[0]} exited with {done.returncode}\n{tail}")
    return done.stdout


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not installed")
    return path


def main():
    root = os.getcwd()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "work", "logic", "run")
    os.makedirs(workdir, exist_ok=True)
    started = time.time()
    verilator = tool("verilator")
    iverilog = tool("iverilog")
    vvp = tool("vvp")

    # Write the model parameters, which must come from the generator's block runs
    try:
        with open(os.path.join(root, FIGURES)) as handle:
            source = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {FIGURES}: {error}") from error
    if "generator" not in source:
        raise MeasureError(f"{FIGURES} names no generator, so no block run made it")
    package = os.path.join(workdir, "healq_corner_pkg.sv")
    params = write_package(os.path.join(root, FIGURES), package)
    progress(f"model parameters from {FIGURES}, written by {source['generator']} at commit "
             f"{str(source.get('commit', 'unknown'))[:7]}: error limit {params['error_limit']}, "
             f"slope ratio {params['slope_ratio']}/64")

    # Build the Verilator bench
    # Two build jobs at most, and no host-specific code generation. Inlining is off because
    # the bench's checking functions otherwise grow the C++ to megabytes.
    sources = [package] + [os.path.join(root, p) for p in RTL + MODELS + ["tb/healq_ctrl_tb.sv"]]
    run([verilator, "--binary", "--timing", "--timescale", "1ps/1fs", "--assert",
         "-Wno-fatal", "-Wno-MULTIDRIVEN", "-Wno-ZERODLY", "-fno-inline", "--build-jobs", "2",
         "--top-module", "healq_ctrl_tb", "-Mdir", "verilated"] + sources, workdir, COMPILE_TIMEOUT_S)
    binary = os.path.join(workdir, "verilated", "Vhealq_ctrl_tb")
    progress(f"Verilator build done, {cpu_seconds():.0f} s of CPU so far")

    # Run each case in its own process
    results = {}
    for name in CASES:
        log = run([binary, f"+case={name}"], workdir, CASE_TIMEOUT_S)
        with open(os.path.join(workdir, f"case_{name}.log"), "w") as handle:
            handle.write(log)
        for line in log.splitlines():
            if line.startswith("  "):
                progress(line)
        result = case_result(log, name)
        results[name] = result
        verdict = "passed" if result["missed"] + result["assertions"] == 0 else "FAILED"
        progress(f"case {name} {verdict}: {result['checks']} checks, {result['missed']} missed, "
                 f"{result['assertions']} model assertions, {result['time_us']:.0f} us simulated")

    # Reset test in Icarus, RTL alone
    reset_sources = [os.path.join(root, p) for p in RTL + ["tb/healq_ctrl_reset_tb.sv"]]
    run([iverilog, "-g2012", "-o", "reset.vvp", "-s", "healq_ctrl_reset_tb"] + reset_sources,
        workdir, COMPILE_TIMEOUT_S)
    reset_log = run([vvp, "-n", "reset.vvp"], workdir, CASE_TIMEOUT_S)
    for line in reset_log.splitlines():
        if not line.startswith("unknown_outputs"):
            progress(f"reset test: {line}")
    unknown = unknown_outputs(reset_log)

    missed_cases = [name for name, r in results.items() if r["missed"] + r["assertions"]]
    progress(f"missed cases: {', '.join(missed_cases) if missed_cases else 'none'}")
    progress(f"logic bench done in {time.time() - started:.0f} s, {cpu_seconds():.1f} s of CPU")
    print(f"failures = {failures(results)}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
