"""Forked transient runs"""

import argparse
import ctypes
import ctypes.util
import json
import os
import resource
import sys

# Two transients that share their start are run once up to the split and then forked, so that
# the second branch resumes from the exact simulator state in memory. Saving the state to a file
# with snsave and resuming with snload left the oscillator ringing at the slow corner.

OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class ForkError(Exception):
    pass


class Simulator:
    """libngspice driven by synchronous commands, with its output in one log file per process."""

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise ForkError("libngspice is not installed")
        self.library = ctypes.CDLL(name)
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = None
        self.callbacks = (OUTPUT(self._output), STATUS(self._status), EXIT(self._exit))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)

    def _output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if body.lower().startswith("error"):
            self.errors.append(body.strip())
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def switch_log(self, log_path):
        self.log.close()
        self.log = open(log_path, "w")

    def command(self, text):
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.errors or self.exited is not None:
            detail = self.errors[0] if self.errors else f"status {status}, exit {self.exited}"
            raise ForkError(f"ngspice failed on '{text}': {detail}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_branch(simulator, commands, data_path, vectors, report_path, shared_s):
    for text in commands:
        simulator.command(text)
    simulator.command("resume")
    simulator.command(f"wrdata {data_path} {' '.join(vectors)}")
    with open(report_path, "w") as handle:
        json.dump({"cpu_s": cpu_seconds(), "shared_cpu_s": shared_s}, handle)


def fork_run(deck, tran, split_s, vectors, branches):
    """Run deck to split_s, then each branch from there in its own process.

    branches is a list of (folder, commands); the first branch runs in this process. Each folder
    gets run.log, whole.txt and cpu.json.
    """
    if len(branches) < 2:
        raise ForkError("a forked run needs at least two branches")
    first_folder = branches[0][0]
    simulator = Simulator(os.path.join(first_folder, "run.log"))

    # Run the shared start, then drop the stop condition so that each branch runs to the end.
    simulator.command(f"source {deck}")
    simulator.command(f"save {' '.join(vectors)}")
    simulator.command("set wr_singlescale")
    simulator.command("set wr_vecnames")
    simulator.command(f"stop when time > {split_s:.6e}")
    simulator.command(f"tran {tran}")
    simulator.command("delete all")
    shared = cpu_seconds()

    # Fork the later branches, each into its own folder and log.
    children = []
    for folder, commands in branches[1:]:
        pid = os.fork()
        if pid == 0:
            status = 1
            try:
                os.chdir(folder)
                simulator.switch_log(os.path.join(folder, "run.log"))
                run_branch(simulator, commands, os.path.join(folder, "whole.txt"), vectors,
                           os.path.join(folder, "cpu.json"), 0.0)
                status = 0
            except Exception as problem:
                with open(os.path.join(folder, "run.log"), "a") as handle:
                    handle.write(f"branch failed: {problem}\n")
            finally:
                simulator.log.close()
                os._exit(status)
        children.append((pid, folder))

    # Run the first branch here, then collect the others.
    run_branch(simulator, branches[0][1], os.path.join(first_folder, "whole.txt"), vectors,
               os.path.join(first_folder, "cpu.json"), shared)
    failed = []
    for pid, folder in children:
        _, status = os.waitpid(pid, 0)
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(folder)
    if failed:
        raise ForkError("branch failed in " + ", ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a transient to a split time, then fork its branches")
    parser.add_argument("deck")
    parser.add_argument("--tran", required=True, help="arguments of the tran command")
    parser.add_argument("--split", type=float, required=True, help="split time in seconds")
    parser.add_argument("--save", required=True, help="vectors to save and write, space separated")
    parser.add_argument("--branch", action="append", nargs="+", metavar=("FOLDER", "COMMAND"), required=True,
                        help="folder of a branch and the commands it runs before resuming")
    args = parser.parse_args(argv)
    branches = [(os.path.abspath(folder), commands) for folder, *commands in args.branch]
    try:
        fork_run(os.path.abspath(args.deck), args.tran, args.split, args.save.split(), branches)
    except (ForkError, OSError) as problem:
        print(f"forked run failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
