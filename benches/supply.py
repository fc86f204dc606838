#!/usr/bin/env python3
"""One operating point of the core at every supply: vref swept up and down in vdd.

Run by signoff as a command bench with the core in $SIGNOFF_NETLIST. A start-up at 1.08 V
leads a sweep up to 1.32 V, and a start-up at 1.32 V a sweep down to 1.0 V. Every point must
be the reference's intended state, and vref must not depend on the direction.
"""
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, check_states, largest_difference_mv, span_mv  # noqa: E402
from state import (before_analysis, closed, deck, expand, initially_off, npn_paths, nodesets,  # noqa: E402
                   read_state, report, run_sweep, signoff_env, simulate)

STEP_V = 0.01
# the fill and the sweep must meet on one branch, where both are the same dc point
OVERLAP_V = 1e-5
# (name, start-up supply, end of the sweep)
SWEEPS = (("up", 1.08, 1.32), ("down", 1.32, 1.0))
COLUMNS = ("v(vref)", "ptat_ua", "ab_mv", "v(vdd)")


def check_sweep(table):
    check_states(table, "v(vref)", ptat="ptat_ua", unit="V")


def sweep_deck(env, name, started, state, first_v, last_v, step, initial=""):
    params = "\n".join([
        started,
        f".csparam sweep_start={first_v:g}",
        f".csparam sweep_stop={last_v:g}",
        f".csparam sweep_step={step:g}",
        state,
    ])
    text = deck(env.header, env.netlist, env.root / "benches/supply_sweep.inc", env.root, params,
                f"scitrip core supply sweep {name}")
    return before_analysis(text, initial) if initial else text


def fill(env, name, started, stop_v, step_v, table):
    """The points past a stop, swept back from the far end towards it.

    At fast the sweep down stops where the supply-good detector pulls ready low near 1.03 V, a step
    that plain Newton takes upwards and mostly misses downwards. The supply is ramped from the start-up state to
    the far end in a transient, and a Newton-only sweep runs back from that state to the last point
    solved. Its first point starts every bipolar off, because the kit's npn13G2 does not converge from
    ngspice's usual first guess at 110 C for some collector voltages.
    """
    folder = env.folder
    params = "\n".join([started, f".param supply_end={stop_v:g}",
                        nodesets((folder / f"state_{name}.ic").read_text(), ".ic")])
    simulate(folder, f"ramp_{name}", deck(env.header, env.netlist, env.root / "benches/supply_ramp.inc", env.root,
                                          params, f"scitrip core supply ramp {name}"), newton_only=False)
    ramped = read_state(folder)
    shutil.copy(folder / "state.ic", folder / f"ramped_{name}.ic")

    body = expand(env.root / "benches/supply_sweep.inc", env.root)
    initial = initially_off(npn_paths(pathlib.Path(env.netlist).read_text(), body))
    last_v = table["sweep"][-1]
    back = -step_v
    text = sweep_deck(env, name, started, ramped, stop_v, last_v + back / 2, back, initial)
    part, stopped = run_sweep(folder, f"fill_{name}", text, COLUMNS, stop_v, last_v, back)
    if stopped:
        raise BenchError(f"fill_{name}: plain Newton stopped at {part['sweep'][-1]:.3f} V as well")
    check_sweep(part)
    return closed(table, part, "v(vref)", OVERLAP_V)


def run(env, name, start_v, stop_v):
    step_v = STEP_V if stop_v > start_v else -STEP_V
    started = f".param supply={start_v:g}"
    text = deck(env.header, env.netlist, env.root / "benches/loop_startup.inc", env.root, started,
                f"scitrip core start-up at {start_v:g} V")
    simulate(env.folder, f"startup_{name}", text, newton_only=False)
    state = read_state(env.folder)
    shutil.copy(env.folder / "state.ic", env.folder / f"state_{name}.ic")

    text = sweep_deck(env, name, started, state, start_v, stop_v + step_v / 2, step_v)
    table, stopped = run_sweep(env.folder, f"sweep_{name}", text, COLUMNS, start_v, stop_v, step_v)
    check_sweep(table)
    if not stopped:
        return table
    print(f"note: sweep_{name} stopped after {table['sweep'][-1]:.3f} V, filled from {stop_v:g} V", file=sys.stderr)
    return fill(env, name, started, stop_v, step_v, table)


def measure():
    env = signoff_env()
    tables = {name: run(env, name, start_v, stop_v) for name, start_v, stop_v in SWEEPS}
    readings = {name: dict(zip(table["sweep"], table["v(vref)"])) for name, table in tables.items()}
    return {
        "supply_hysteresis_mv": largest_difference_mv(readings["up"], readings["down"]),
        "vref_supply_span_mv": span_mv(tables["down"]["v(vref)"]),
        "ab_largest_mv": max(abs(value) for table in tables.values() for value in table["ab_mv"]),
    }


if __name__ == "__main__":
    sys.exit(report("supply", measure))
