#!/usr/bin/env python3
"""Reference loop gain by Tian's method, from the core's start-up state.

Run by signoff as a command bench with the core in $SIGNOFF_NETLIST. A start-up transient
writes its final state, and the operating point and the two ac runs start from it.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, figures, intended_state, loop_gain, read_loop, required  # noqa: E402
from state import deck, read_state, simulate  # noqa: E402

# the operating point must be the state that the start-up reached, not merely near it
STATE_TOLERANCE_V = 1e-3
PRINTED = ("vref_v", "ptat_ua", "ab_mv")


def main():
    root = pathlib.Path.cwd()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"loop: {missing} is not set", file=sys.stderr)
        return 2
    supply = ".param supply={vdd}"
    try:
        started = figures(simulate(folder, "startup", deck(
            header, netlist, root / "benches/loop_startup.inc", root, supply, "scitrip loop start-up")))
        (folder / "loop.txt").unlink(missing_ok=True)
        opened = figures(simulate(folder, "loop", deck(
            header, netlist, root / "benches/loop_ac.inc", root, supply + "\n" + read_state(folder),
            "scitrip reference loop gain")))
        values = {name: required(opened, name) for name in PRINTED}
        intended_state(values["vref_v"], ptat_ua=values["ptat_ua"])
        values["startup_vref_v"] = required(started, "startup_vref_v")
        moved = values["vref_v"] - values["startup_vref_v"]
        if abs(moved) > STATE_TOLERANCE_V:
            raise BenchError(f"the operating point's vref lies {moved * 1e3:.2f} mV from the start-up's")
        result = loop_gain(read_loop(folder / "loop.txt"))
    except (BenchError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in {**values, **result}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
