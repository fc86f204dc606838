#!/usr/bin/env python3
"""Code-8 trip of the core alone: the temperature where the tap crosses vref, no comparator offset.

Run by signoff as a command bench. A start-up transient at the corner leads a Newton-only
temperature sweep from the corner's own temperature, so every point is the state the core
reached by itself. Every point must be the reference's intended state.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, crossings, interpolate, intended_state  # noqa: E402
from state import deck, points, read_state, read_table, simulate  # noqa: E402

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


def main():
    root = pathlib.Path.cwd()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        corner_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"core_trip: corner not given ({missing})", file=sys.stderr)
        return 2
    try:
        started = f".param supply={supply:g}"
        simulate(folder, "startup", deck(header, netlist, root / "benches/loop_startup.inc", root, started,
                                          "scitrip core start-up"), newton_only=False)
        start_c, stop_c = sweep_range(corner_c)
        step_c = STEP_C if stop_c > start_c else -STEP_C
        params = "\n".join([
            started,
            f".csparam sweep_start={start_c:g}",
            f".csparam sweep_stop={stop_c:g}",
            f".csparam sweep_step={step_c:g}",
            read_state(folder),
        ])
        simulate(folder, "sweep", deck(header, netlist, root / "benches/core_sweep.inc", root, params,
                                        "scitrip core temperature sweep"))
        table = read_table(folder / "sweep.txt", COLUMNS, points(start_c, stop_c, STEP_C))
        for temp, vref, ptat, vdd in zip(table["sweep"], table["v(vref)"], table["ptat_ua"], table["v(vdd)"]):
            if abs(vdd - supply) > 1e-6:
                raise BenchError(f"vdd reads {vdd:.4f} V at {temp:g} C, {supply:g} V was set")
            try:
                intended_state(vref, ptat_ua=ptat)
            except BenchError as error:
                raise BenchError(f"at {temp:g} C: {error}") from None
        trip = tap_trip(table["sweep"], table["above_mv"])
        vref_at_trip = interpolate(table["sweep"], table["v(vref)"], trip)
        ab_at_trip = interpolate(table["sweep"], table["ab_mv"], trip)
    except (BenchError, OSError) as error:
        print(f"core_trip: {error}", file=sys.stderr)
        return 1
    print(f"core_trip8_c = {trip:.3f}")
    print(f"vref_at_trip_v = {vref_at_trip:.5f}")
    print(f"ab_at_trip_mv = {ab_at_trip:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
