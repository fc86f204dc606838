#!/usr/bin/env python3
"""Comparator rising trip against trim code and supply current, on bias stand-ins.

Run by signoff as a command bench with the comparator and trim DAC in $SIGNOFF_NETLIST.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from comparator_bench import comp_state, rising_trip, transient, trim_figures  # noqa: E402
from measure import required  # noqa: E402
from state import report, signoff_env  # noqa: E402

CODES = (0, 31, 32, 63)
IDLE_OFFSET_V = 10e-3


def measure():
    env = signoff_env(corner=True)
    trips = {code: rising_trip(env, code) for code in CODES}
    found = trim_figures(trips)

    # idle current with comp low and high at code 32
    low = transient(env, "idle_low", 32, trips[32] - IDLE_OFFSET_V)
    high = transient(env, "idle_high", 32, trips[32] + IDLE_OFFSET_V)
    comp_state(low, "comp_before_v", env.vdd, high=False)
    comp_state(high, "comp_before_v", env.vdd, high=True)
    found["idd_low_ua"] = required(low, "idd_comparator_ua")
    found["idd_dac_ua"] = required(low, "idd_dac_ua")
    found["idd_ua"] = required(high, "idd_comparator_ua")
    found["idd_idle_ua"] = found["idd_low_ua"] + found["idd_dac_ua"]
    return found


if __name__ == "__main__":
    sys.exit(report("comparator_dc", measure))
