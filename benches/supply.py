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

from measure import check_states, largest_difference_mv, span_mv  # noqa: E402
from state import covered_sweep, deck, read_state, report, signoff_env, simulate  # noqa: E402

STEP_V = 0.01
# a point where plain newton stops is swept again from 20 mV before it with finer steps; at fast the
# sweep down stops at 1.03 V with a singular matrix at the ladder's ptat copy, cause not found
RETRY_STEPS_V = (0.005, 0.002, 0.004)
FINE_BEFORE_V = 0.02
# (name, start-up supply, end of the sweep)
SWEEPS = (("up", 1.08, 1.32), ("down", 1.32, 1.0))
COLUMNS = ("v(vref)", "ptat_ua", "ab_mv", "v(vdd)")


def check_sweep(table):
    check_states(table, "v(vref)", ptat="ptat_ua", unit="V")


def run(folder, header, netlist, root, name, start_v, stop_v):
    step_v = STEP_V if stop_v > start_v else -STEP_V
    started = f".param supply={start_v:g}"
    simulate(folder, f"startup_{name}", deck(header, netlist, root / "benches/loop_startup.inc", root, started,
                                              f"scitrip core start-up at {start_v:g} V"), newton_only=False)
    state = read_state(folder)
    shutil.copy(folder / "state.ic", folder / f"state_{name}.ic")

    def write(first_v, last_v, step):
        params = "\n".join([
            started,
            f".csparam sweep_start={first_v:g}",
            f".csparam sweep_stop={last_v:g}",
            f".csparam sweep_step={step:g}",
            state,
        ])
        return deck(header, netlist, root / "benches/supply_sweep.inc", root, params,
                    f"scitrip core supply sweep {name}")

    return covered_sweep(folder, f"sweep_{name}", write, COLUMNS, start_v, stop_v, step_v, check_sweep,
                         retry_steps=RETRY_STEPS_V, fine_before=FINE_BEFORE_V)


def measure():
    env = signoff_env()
    tables = {name: run(env.folder, env.header, env.netlist, env.root, name, start_v, stop_v)
              for name, start_v, stop_v in SWEEPS}
    readings = {name: dict(zip(table["sweep"], table["v(vref)"])) for name, table in tables.items()}
    return {
        "supply_hysteresis_mv": largest_difference_mv(readings["up"], readings["down"]),
        "vref_supply_span_mv": span_mv(tables["down"]["v(vref)"]),
        "ab_largest_mv": max(abs(value) for table in tables.values() for value in table["ab_mv"]),
    }


if __name__ == "__main__":
    sys.exit(report("supply", measure))
