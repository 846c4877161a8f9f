#!/usr/bin/env python3
"""Runs the range sequencer's testbench and reset test in Icarus and prints their figures."""
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "rtl/rangectl.sv"

# A testbench prints `name = integer` lines. figure is judged by a row, count is the number of
# checks behind it and must reach least, and every name in zero must print 0.
Testbench = namedtuple("Testbench", "top source figure count least zero")

TESTBENCHES = (
    Testbench("rangectl_tb", "rtl/rangectl_tb.sv", "failures", "checks", 42000, ("uncovered",)),
    Testbench("rangectl_reset_tb", "rtl/rangectl_reset_tb.sv", "unknown_after_reset",
              "bit_cycles", 12000, ()),
)

COMPILE_SECONDS = 60
# The testbenches bound their own simulated time; this only catches a hung vvp.
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def read_results(text, testbench):
    """The figure and check count of one testbench's output, or BenchError."""
    names = (testbench.figure, testbench.count) + testbench.zero
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in values:
            raise BenchError(f"{testbench.top}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{testbench.top}: {name} is not a count: {value!r}")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{testbench.top}: no result line for {', '.join(missing)}")
    for name in testbench.zero:
        if values[name]:
            raise BenchError(f"{testbench.top}: {name} = {values[name]}")
    if values[testbench.count] < testbench.least:
        raise BenchError(f"{testbench.top}: {testbench.count} = {values[testbench.count]}, "
                         f"at least {testbench.least} expected")
    if values[testbench.figure] > values[testbench.count]:
        raise BenchError(f"{testbench.top}: {testbench.figure} = {values[testbench.figure]} "
                         f"exceeds {testbench.count} = {values[testbench.count]}")
    return values[testbench.figure], values[testbench.count]


def run_tool(command, seconds, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {seconds} s")
    with open(log_path, "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(testbench, workdir):
    program = os.path.join(workdir, testbench.top + ".vvp")
    run_tool(["iverilog", "-g2012", "-Wall", "-s", testbench.top, "-o", program,
              DESIGN, testbench.source],
             COMPILE_SECONDS, os.path.join(workdir, testbench.top + ".compile.log"))
    log_path = os.path.join(workdir, testbench.top + ".log")
    output = run_tool(["vvp", "-n", program], RUN_SECONDS, log_path)
    figure, count = read_results(output, testbench)
    if figure:
        sys.stderr.write(f"{testbench.top}: {testbench.figure} = {figure}, see {log_path}\n")
    return figure, count


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(workdir, exist_ok=True)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        sys.stderr.write(f"logic: {', '.join(missing)} not on PATH\n")
        return 1

    status = 0
    for testbench in TESTBENCHES:
        try:
            figure, count = simulate(testbench, workdir)
        except BenchError as error:
            sys.stderr.write(f"logic: {error}\n")
            status = 1
            continue
        print(f"{testbench.figure} = {figure}")
        print(f"{testbench.count} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
