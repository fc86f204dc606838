#!/usr/bin/env python3
"""Code-8 trip after calibration: calibrate at the corner, then sweep the temperature with the trim held.

Run by signoff as a command bench. The calibration transient writes its final state. A dc run
of the sweep deck at the corner's temperature steps done from high to low and writes the state
again, and the sweeps start from that, one upwards and one downwards, so that 30 C to 90 C is
covered. Every point must be the reference's intended state.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, check_states, figures, interpolate, required, rising_trip  # noqa: E402
from state import covered_sweep, deck, expand, read_state, report, signoff_env, simulate  # noqa: E402, F401

LOW_C = 30.0
HIGH_C = 90.0
STEP_C = 0.25
HANDOVER_FILE = "handover.ic"
# done steps of about 20 mV; the nand stacks behind it follow within a few newton iterations
HANDOVER_STEPS = 54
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
    check_states(table, "v(xdut.vref)", supply=vdd, top="v(xdut.xcore.t0)")


def residual_at(temps, taps, vrefs, trip_c):
    """Tap minus vref where the comparator trips, in mV: the offset that calibration left."""
    return interpolate(temps, [tap - vref for tap, vref in zip(taps, vrefs)], trip_c) * 1e3


def sweep_params(code, handover=False, start_c=0.0, stop_c=0.0, step_c=1.0, vdd=1.2):
    return "\n".join([
        f".param trim_code={code}",
        f".csparam handover={int(handover)}",
        f".csparam done_start={vdd:g}",
        f".csparam done_step={-vdd / HANDOVER_STEPS:.9g}",
        f".csparam sweep_start={start_c:g}",
        f".csparam sweep_stop={stop_c:g}",
        f".csparam sweep_step={step_c:g}",
    ])


def handover(folder, header, netlist, root, code, vdd):
    params = sweep_params(code, handover=True, vdd=vdd) + "\n" + read_state(folder)
    (folder / HANDOVER_FILE).unlink(missing_ok=True)
    simulate(folder, "handover", deck(header, netlist, root / "benches/trip_sweep.inc", root, params,
                                      "scitrip code-8 trip handover"))


def sweep_deck(folder, header, netlist, root, code):
    """A function that writes the deck of one temperature sweep from the handover state."""
    state = read_state(folder, HANDOVER_FILE)

    def write(start_c, stop_c, step_c):
        params = sweep_params(code, start_c=start_c, stop_c=stop_c, step_c=step_c) + "\n" + state
        return deck(header, netlist, root / "benches/trip_sweep.inc", root, params, "scitrip code-8 trip sweep")
    return write


def measure():
    env = signoff_env(corner=True)
    folder, header, netlist, root, vdd = env.folder, env.header, env.netlist, env.root, env.vdd
    calibrated = figures(simulate(folder, "calibrate", deck(
        header, netlist, root / "benches/trip_calibrate.inc", root, title="scitrip code-8 calibration")))
    code = trim_code(calibrated)
    handover(folder, header, netlist, root, code, vdd)
    temps, comps, vrefs, taps = [], [], [], []
    write = sweep_deck(folder, header, netlist, root, code)
    for name, stop_c, step_c in sweeps(env.temp):
        table = covered_sweep(folder, name, write, COLUMNS, env.temp, stop_c, step_c,
                              lambda part: check_sweep(part, vdd))
        temps += table["sweep"]
        comps += table["v(xdut.comp)"]
        vrefs += table["v(xdut.vref)"]
        taps += table["v(xdut.tap)"]
    trip = rising_trip(temps, comps, vdd / 2)
    residual_mv = residual_at(temps, taps, vrefs, trip)
    return {
        "trim_code": code,
        "trip8_c": trip,
        "vref_at_trip_v": interpolate(temps, vrefs, trip),
        "residual_signed_mv": residual_mv,
        "residual_at_trip_mv": abs(residual_mv),
        "sweep_low_c": min(temps),
        "sweep_high_c": max(temps),
    }


if __name__ == "__main__":
    sys.exit(report("trip", measure))
