#!/usr/bin/env python3
"""Print the width of every biased device from the gm/ID tables."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

MINIMUM_WIDTH_UM = 0.15

# pmos mirrors sit at gm/ID 10 so that the pbf and pbp units come out near 2 um
# and 1 um at l = 4 um, the unit devices that every block copies; the stacked dac
# copy is one device carrying six times its share, as six in series behave

# block, role, type, length (um), current (A), gm/ID (1/V), drawn width (um)
DEVICES = [
    ("ota", "input pair, each side", "nmos", 8, 0.165e-6, 24, 2),
    ("ota", "load mirror", "pmos", 4, 0.165e-6, 10, 0.45),
    ("ota", "tail", "nmos", 4, 0.33e-6, 12, 1),

    ("reference", "branch mirror (pbf unit)", "pmos", 4, 0.79e-6, 10, 2),
    ("reference", "vref branch mirror", "pmos", 4, 0.40e-6, 10, 1),
    ("reference", "collector diode (pbp unit)", "pmos", 4, 0.33e-6, 10, 1),
    ("reference", "fold copy", "pmos", 4, 0.33e-6, 10, 1),
    ("reference", "fold mirror, each device", "nmos", 4, 0.33e-6, 12, 1),
    ("reference", "ladder ptat copy", "pmos", 4, 0.33e-6, 10, 1),

    ("startup", "collector copy", "pmos", 4, 0.33e-6, 10, 1),
    ("startup", "branch sixth", "pmos", 4, 0.13e-6, 10, 0.33),
    ("startup", "ratio sink", "nmos", 4, 0.13e-6, 12, 0.5),

    ("comparator", "tail ptat copy", "pmos", 4, 0.33e-6, 10, 1),
    ("comparator", "input pair, each side", "pmos", 2, 0.165e-6, 24, 9.6),
    ("comparator", "first-stage load, lower", "nmos", 4, 0.165e-6, 12, 1),
    ("comparator", "second-stage gain", "nmos", 2, 0.33e-6, 18, 0.5),
    ("comparator", "second-stage source", "pmos", 4, 0.33e-6, 10, 1),

    ("trim_dac", "stacked pbf copy, six high", "pmos", 4, 0.07e-6 * 6, 10, 1),
    ("trim_dac", "split unit finger", "pmos", 1, 0.07e-6 / 63, 20, 2),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    root = Path(__file__).resolve().parent.parent
    parser.add_argument("--tables", default=root / "build" / "gmid", type=Path)
    arguments = parser.parse_args()

    tables = {}
    for device in ("nmos", "pmos"):
        for corner in ("tt", "slow", "fast"):
            tables[device, corner] = gmid.load(arguments.tables, device, corner)

    print(f"{'block':<11} {'role':<31} {'type':<5} {'l_um':>5} {'i_ua':>7} {'gm_id':>6} "
          f"{'w_um':>7} {'drawn':>6} {'vgs_tt':>7} {'vgs_slow':>8} {'vgs_fast':>8}")
    block = None
    for name, role, device, length, current, gm_id, drawn in DEVICES:
        if block is not None and name != block:
            print()
        block = name

        # width at tt, then the same device at the other corners
        width, point = tables[device, "tt"].width_um(length, gm_id, current)
        gate = {"tt": point["vgs_v"]}
        for corner in ("slow", "fast"):
            curve = tables[device, corner].curve(length)
            gate[corner] = curve.at_current_density(current / width)["vgs_v"]
        note = "  below minimum width, stack in series" if width < MINIMUM_WIDTH_UM else ""
        print(f"{name:<11} {role:<31} {device:<5} {length:>5g} {current * 1e6:>7.3f} {gm_id:>6g} "
              f"{width:>7.3f} {drawn:>6g} {gate['tt']:>7.3f} {gate['slow']:>8.3f} {gate['fast']:>8.3f}{note}")


if __name__ == "__main__":
    main()
