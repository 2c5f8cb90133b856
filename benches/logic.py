#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "canlock_control"
BUILD_SECONDS = 1200
RUN_SECONDS = 600
CASE_LINE = re.compile(r"^case \S+ +(pass|FAIL) .*$")

class BenchError(Exception):
    pass


# Figures are counts, so anything but a plain integer is an error.
def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def cases(text):
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    for line in lines:
        if not CASE_LINE.match(line):
            raise BenchError(f"unreadable case line {line!r}")
    return lines


def read_verilator(output):
    lines = cases(output)
    if not lines:
        raise BenchError("the Verilator bench printed no case line")
    failed = sum(CASE_LINE.match(line)[1] == "FAIL" for line in lines)
    failures = figure(output, "failures")
    if failures != failed:
        raise BenchError(f"failures = {failures} but {failed} case lines say FAIL")
    return lines + [f"failures = {failures}"]


def run(command, what, seconds, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {seconds} s")
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} is not installed")
    (folder / f"{what.replace(' ', '_')}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{what} exited with {done.returncode}\n{tail}")
    return done.stdout


def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in rtl):
        raise BenchError(f"no {TOP}.sv under rtl/")
    return [str(path) for path in rtl]


def verilator(folder):
    build = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "--build-jobs", "2",
               "--timescale", "1ns/1ps", "--no-sched-zero-delay", "--top-module", "tb_canlock_control",
               "-Mdir", str(build), "-o", "tb_canlock_control",
               *sources(), str(BENCH / "canlock_loop_model.sv"), str(BENCH / "tb_canlock_control.sv")]
    run(command, "verilator build", BUILD_SECONDS, folder)
    output = run([str(build / "tb_canlock_control")], "verilator run", RUN_SECONDS, folder)
    return read_verilator(output)


def icarus(folder):
    compiled = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(compiled),
               *sources(), str(BENCH / "reset_test.sv")]
    run(command, "icarus build", BUILD_SECONDS, folder)
    output = run(["vvp", "-n", str(compiled)], "icarus run", RUN_SECONDS, folder)
    return [f"reset_unknowns = {figure(output, 'reset_unknowns')}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for line in verilator(folder) + icarus(folder):
            print(line, flush=True)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
