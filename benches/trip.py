#!/usr/bin/env python3
"""Code-8 trip after calibration: calibrate at the corner, then sweep the temperature with the trim held.

Run by signoff as a command bench. The calibration transient writes its final state, and the
sweeps start from it at the corner's temperature, one upwards and one downwards, so that
30 C to 90 C is covered. Every point must be the reference's intended state.
"""
import math
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, figures, intended_state, interpolate, required, rising_trip  # noqa: E402
from state import deck, expand, points, read_state, read_table, simulate  # noqa: E402, F401

LOW_C = 30.0
HIGH_C = 90.0
STEP_C = 0.25
COLUMNS = ("v(xdut.comp)", "v(xdut.vref)", "v(xdut.tap)", "v(xdut.xcore.t0)", "v(vdd)")


def trim_code(found):
    code = required(found, "trim_code")
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"trim code {code} is not a 6-bit code")
    return int(code)


def sweeps(start_c, low_c=LOW_C, high_c=HIGH_C, step_c=STEP_C):
    """(name, stop, signed step) of each sweep from start_c, ending on a whole step past the range."""
    runs = []
    if start_c < high_c:
        runs.append(("sweep_up", start_c + math.ceil((high_c - start_c) / step_c - 1e-9) * step_c, step_c))
    if start_c > low_c:
        runs.append(("sweep_down", start_c - math.ceil((start_c - low_c) / step_c - 1e-9) * step_c, -step_c))
    return runs


def check_sweep(table, vdd):
    """Every point of a temperature sweep must be the reference's intended state, at the corner's supply."""
    for temp, vref, top, supply in zip(table["sweep"], table["v(xdut.vref)"], table["v(xdut.xcore.t0)"],
                                       table["v(vdd)"]):
        if abs(supply - vdd) > 1e-3:
            raise BenchError(f"vdd reads {supply:.4f} V at {temp:g} C, {vdd:g} V expected")
        try:
            intended_state(vref, ladder_top_v=top)
        except BenchError as error:
            raise BenchError(f"at {temp:g} C: {error}") from None


def sweep(folder, header, netlist, root, code, start_c, stop_c, step_c, name):
    params = "\n".join([
        f".param trim_code={code}",
        f".csparam sweep_start={start_c:g}",
        f".csparam sweep_stop={stop_c:g}",
        f".csparam sweep_step={step_c:g}",
        read_state(folder),
    ])
    simulate(folder, name, deck(header, netlist, root / "benches/trip_sweep.inc", root, params,
                                "scitrip code-8 trip sweep"))
    written = folder / f"{name}.txt"
    shutil.move(folder / "sweep.txt", written)
    return read_table(written, COLUMNS, points(start_c, stop_c, abs(step_c)))


def main():
    root = pathlib.Path.cwd()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        start_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trip: {missing} is not set", file=sys.stderr)
        return 2
    try:
        calibrated = figures(simulate(folder, "calibrate", deck(
            header, netlist, root / "benches/trip_calibrate.inc", root, title="scitrip code-8 calibration"),
            newton_only=False))
        code = trim_code(calibrated)
        temps, comps, vrefs = [], [], []
        for name, stop_c, step_c in sweeps(start_c):
            if (folder / "sweep.txt").exists():
                (folder / "sweep.txt").unlink()
            table = sweep(folder, header, netlist, root, code, start_c, stop_c, step_c, name)
            check_sweep(table, vdd)
            temps += table["sweep"]
            comps += table["v(xdut.comp)"]
            vrefs += table["v(xdut.vref)"]
        trip = rising_trip(temps, comps, vdd / 2)
        vref_at_trip = interpolate(temps, vrefs, trip)
    except (BenchError, OSError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trip8_c = {trip:.3f}")
    print(f"vref_at_trip_v = {vref_at_trip:.5f}")
    print(f"sweep_low_c = {min(temps):g}")
    print(f"sweep_high_c = {max(temps):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
