#!/usr/bin/env python3
"""Calibration engine: the self-checking Verilator bench and the Icarus reset test.

Run by signoff as a command bench with no corners. Both simulations are built in $SIGNOFF_DIR
from rtl/cal_engine.sv, so a patched copy of the engine is what gets judged.
"""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError  # noqa: E402

ENGINE = "rtl/cal_engine.sv"
BENCH = "benches/logic/cal_engine_tb.sv"
RESET = "benches/logic/reset_tb.sv"


def count(text, name):
    """The one "name = N" line that a logic simulation printed, as a whole number."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} lines of {name}, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name} failed (exit {result.returncode}), see {name}.log")
    return log


def measure():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    root = pathlib.Path.cwd()
    engine, bench, reset = (str(root / path) for path in (ENGINE, BENCH, RESET))

    # verilator bench
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "--top-module", "cal_engine_tb",
         "-Mdir", "verilator", "-j", "1", bench, engine], folder, "verilator_build")
    log = run([str(folder / "verilator" / "Vcal_engine_tb")], folder, "bench")
    if count(log, "bench_checks") == 0:
        raise BenchError("the bench made no check")
    failures = count(log, "bench_failures")

    # icarus reset test
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "reset.vvp", reset, engine], folder, "reset_build")
    unknown = count(run(["vvp", "-n", "reset.vvp"], folder, "reset"), "reset_unknown_outputs")
    return {"bench_failures": failures, "reset_unknown_outputs": unknown}


def main():
    try:
        found = measure()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
