#!/usr/bin/env python3
"""Reference loop gain by Tian's method, from the core's start-up state.

Run by signoff as a command bench with the core in $SIGNOFF_NETLIST. A start-up transient
writes its final state, and the operating point and the two ac runs start from it.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, figures, intended_state, loop_gain, read_loop, required  # noqa: E402
from state import deck, read_state, report, signoff_env, simulate  # noqa: E402

# the operating point must be the state that the start-up reached, not merely near it
STATE_TOLERANCE_V = 1e-3
PRINTED = ("vref_v", "ptat_ua", "ab_mv")


def measure():
    env = signoff_env()
    folder, header, netlist, root = env.folder, env.header, env.netlist, env.root
    supply = ".param supply={vdd}"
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
    return {**values, **loop_gain(read_loop(folder / "loop.txt"))}


if __name__ == "__main__":
    sys.exit(report("loop", measure))
