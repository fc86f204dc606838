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
from state import covered_sweep, deck, expand, read_state, report, run_sweep, signoff_env, simulate  # noqa: E402, F401

LOW_C = 30.0
HIGH_C = 90.0
STEP_C = 0.25
HANDOVER_FILE = "handover.ic"
# done steps of about 20 mV; the nand stacks behind it follow within a few newton iterations
HANDOVER_STEPS = 54
# where those steps stop, done is stepped across its edge in about 5 uV. The done buffer's gain
# reaches about 2000 at ff, 110 C, 1.08 V, and steps of 50 uV and more stopped where the comparator's
# hold gate switches and moves o1p by 50 mV
EDGE_STEP_V = 5e-6
EDGE_SPAN = 2
HANDOVER_EDGES = 2
COLUMNS = ("v(xdut.comp)", "v(xdut.vref)", "v(xdut.tap)", "v(xdut.xcore.t0)", "v(vdd)")
HANDOVER_COLUMNS = ("v(done)", "v(xdut.comp)", "v(xdut.vref)", "v(xdut.xcore.t0)", "v(vdd)")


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


def check_handover(table, vdd):
    check_states(table, "v(xdut.vref)", supply=vdd, top="v(xdut.xcore.t0)", unit="V")


def edge_sweep(edge, coarse, span=EDGE_SPAN, fine=EDGE_STEP_V):
    """Where a fine step of done from edge ends, span coarse steps lower or at 0, and the step that tiles it."""
    if edge <= 0 or coarse <= 0:
        raise BenchError(f"no edge of done to step across from {edge:g} V in {coarse:g} V steps")
    end = max(edge - span * coarse, 0.0)
    return end, (edge - end) / math.ceil((edge - end) / fine - 1e-9)


def residual_at(temps, taps, vrefs, trip_c):
    """Tap minus vref where the comparator trips, in mV: the offset that calibration left."""
    return interpolate(temps, [tap - vref for tap, vref in zip(taps, vrefs)], trip_c) * 1e3


def sweep_params(code, handover=False, start_c=0.0, stop_c=0.0, step_c=1.0, done_start=0.0, done_stop=0.0,
                 done_step=-1.0):
    return "\n".join([
        f".param trim_code={code}",
        f".csparam handover={int(handover)}",
        f".csparam done_start={done_start:.9g}",
        f".csparam done_stop={done_stop:.9g}",
        f".csparam done_step={done_step:.9g}",
        f".csparam sweep_start={start_c:g}",
        f".csparam sweep_stop={stop_c:g}",
        f".csparam sweep_step={step_c:g}",
    ])


def done_deck(header, netlist, root, code, state):
    """A function that writes the deck of one dc step of done from the given state."""
    def write(start, stop, step):
        params = sweep_params(code, handover=True, done_start=start, done_stop=stop, done_step=step) + "\n" + state
        return deck(header, netlist, root / "benches/trip_sweep.inc", root, params, "scitrip code-8 trip handover")
    return write


def step_done(folder, name, write, start, stop, step, vdd):
    """done stepped down from start to stop by plain Newton: the table, and whether the solver stopped it.

    A step that gets to stop leaves the state of its last point in name.ic.
    """
    (folder / HANDOVER_FILE).unlink(missing_ok=True)
    table, stopped = run_sweep(folder, name, write(start, stop - step / 2, -step), HANDOVER_COLUMNS,
                               start, stop, -step)
    check_handover(table, vdd)
    if not stopped:
        if not (folder / HANDOVER_FILE).is_file():
            raise BenchError(f"{name}: the step of done wrote no {HANDOVER_FILE}")
        (folder / HANDOVER_FILE).replace(folder / f"{name}.ic")
    return table, stopped


def handover(folder, header, netlist, root, code, vdd):
    """Steps done from vdd to 0 and leaves the last point's state in HANDOVER_FILE.

    Where the coarse steps stop, the same steps are run again to the last point solved, the edge, and
    from its state done is stepped finely over EDGE_SPAN coarse steps, after which the coarse steps
    go on from there.
    """
    coarse = vdd / HANDOVER_STEPS
    state = read_state(folder)
    start = vdd
    for edges in range(HANDOVER_EDGES + 1):
        name = "handover" if edges == 0 else f"handover_{edges}"
        write = done_deck(header, netlist, root, code, state)
        table, stopped = step_done(folder, name, write, start, 0.0, coarse, vdd)
        if not stopped:
            break
        edge = table["sweep"][-1]
        if edges == HANDOVER_EDGES:
            raise BenchError(f"{name}: done stopped at {edge:.4f} V after {edges} edges stepped finely")
        print(f"note: {name} stopped after {edge:.4f} V, stepped finely from there", file=sys.stderr)
        _, stopped = step_done(folder, f"{name}_to_edge", write, start, edge, coarse, vdd)
        if stopped:
            raise BenchError(f"{name}_to_edge: the same steps of done stopped again before {edge:.4f} V")
        start, fine = edge_sweep(edge, coarse)
        fine_write = done_deck(header, netlist, root, code, read_state(folder, f"{name}_to_edge.ic"))
        table, stopped = step_done(folder, f"{name}_edge", fine_write, edge, start, fine, vdd)
        if stopped:
            raise BenchError(f"{name}_edge: done stopped at {table['sweep'][-1]:.6f} V in {fine * 1e6:.2f} uV steps")
        state = read_state(folder, f"{name}_edge.ic")
        name = f"{name}_edge"
        if start <= 0:
            break
    last = table["v(done)"][-1]
    if last > vdd / 2:
        raise BenchError(f"{name}: done ends at {last:.3f} V, low expected")
    (folder / f"{name}.ic").replace(folder / HANDOVER_FILE)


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
