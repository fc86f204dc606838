#!/usr/bin/env python3
"""Code-8 trip of the core alone: the temperature where the tap crosses vref, no comparator offset.

Run by signoff as a command bench. A start-up transient at the corner leads a Newton-only
temperature sweep from the corner's own temperature, so every point is the state the core
reached by itself. Every point must be the reference's intended state.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, check_states, crossings, interpolate  # noqa: E402
from state import covered_sweep, deck, read_state, report, signoff_env, simulate  # noqa: E402

STEP_C = 0.5
COLUMNS = ("above_mv", "v(vref)", "ptat_ua", "ab_mv", "v(vdd)")


def sweep_range(corner_c):
    """From the corner's temperature towards the code-8 window, 30 C to 90 C."""
    return (corner_c, 30.0) if corner_c > 60.0 else (corner_c, 90.0)


def tap_trip(temps_c, above_mv):
    """The one temperature where the code-8 tap rises through vref."""
    found = crossings(temps_c, above_mv, 0.0)
    if len(found) != 1:
        raise BenchError(f"the tap crosses vref {len(found)} times from {min(temps_c):g} C to {max(temps_c):g} C, once expected")
    trip, upward = found[0]
    if not upward:
        raise BenchError(f"the tap falls through vref as the die warms, at {trip:.2f} C")
    return trip


def check_sweep(table, supply):
    check_states(table, "v(vref)", supply=supply, ptat="ptat_ua")


def measure():
    env = signoff_env(corner=True)
    folder, header, netlist, root, supply = env.folder, env.header, env.netlist, env.root, env.vdd
    started = f".param supply={supply:g}"
    simulate(folder, "startup", deck(header, netlist, root / "benches/loop_startup.inc", root, started,
                                      "scitrip core start-up"), newton_only=False)
    start_c, stop_c = sweep_range(env.temp)
    step_c = STEP_C if stop_c > start_c else -STEP_C
    state = read_state(folder)

    def write(first_c, last_c, step):
        params = "\n".join([
            started,
            f".csparam sweep_start={first_c:g}",
            f".csparam sweep_stop={last_c:g}",
            f".csparam sweep_step={step:g}",
            state,
        ])
        return deck(header, netlist, root / "benches/core_sweep.inc", root, params, "scitrip core temperature sweep")

    table = covered_sweep(folder, "sweep", write, COLUMNS, start_c, stop_c, step_c,
                          lambda part: check_sweep(part, supply))
    trip = tap_trip(table["sweep"], table["above_mv"])
    return {
        "core_trip8_c": trip,
        "vref_at_trip_v": interpolate(table["sweep"], table["v(vref)"], trip),
        "ab_at_trip_mv": interpolate(table["sweep"], table["ab_mv"], trip),
    }


if __name__ == "__main__":
    sys.exit(report("core_trip", measure))
