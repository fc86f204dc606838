#!/usr/bin/env python3
"""Comparator decision time at 0.3 mV overdrive after 20 mV the other way, on bias stand-ins.

Run by signoff as a command bench with the comparator and trim DAC in $SIGNOFF_NETLIST. The trip
at code 32 comes from the same sweeps as the dc bench's.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from comparator_bench import comp_state, rising_trip, slower, transient  # noqa: E402
from measure import required  # noqa: E402
from state import report, signoff_env  # noqa: E402

CODE = 32
BEFORE_V = 20e-3
OVERDRIVE_V = 0.3e-3


def measure():
    env = signoff_env(corner=True)
    trip = rising_trip(env, CODE)
    rising = transient(env, "rise", CODE, trip - BEFORE_V, trip + OVERDRIVE_V, edge=1)
    falling = transient(env, "fall", CODE, trip + BEFORE_V, trip - OVERDRIVE_V, edge=-1)
    comp_state(rising, "comp_before_v", env.vdd, high=False)
    comp_state(falling, "comp_before_v", env.vdd, high=True)
    rise_us = required(rising, "decision_us")
    fall_us = required(falling, "decision_us")
    return {"rise_us": rise_us, "fall_us": fall_us, "decide_us": slower(rise_us, fall_us)}


if __name__ == "__main__":
    sys.exit(report("comparator_step", measure))
