#!/usr/bin/env python3
"""Ready against the reference on a supply ramp, from the ramp.dat that a ramp deck writes."""
import os
import pathlib
import sys

import numpy


class RampError(RuntimeError):
    pass


def read(path):
    """Time, vdd, vref and ready from wrdata columns (time, value) for each of the three vectors."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RampError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 6:
        raise RampError(f"{path}: {table.shape[1]} columns, six expected")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def ready_figures(time, vdd, vref, ready, settle_mv=1.0):
    """Rises of ready, the supply at the last rise, and how far vref then sat from its final value.

    A rise is counted where ready crosses half the supply upwards once vdd is above 0.3 V.
    """
    if len(time) < 2 or not len(time) == len(vdd) == len(vref) == len(ready):
        raise RampError("ramp traces are empty or of unequal length")
    high = (ready > vdd / 2) & (vdd > 0.3)
    rises = numpy.flatnonzero(~high[:-1] & high[1:]) + 1
    if not high[-1] or len(rises) == 0:
        raise RampError("ready is not high at the end of the run")
    last = rises[-1]
    final = vref[-1]
    away = numpy.abs(vref - final) > settle_mv * 1e-3
    settled = time[numpy.flatnonzero(away)[-1] + 1] if away.any() else time[0]
    return {
        "ready_rises": len(rises),
        "ready_vdd_v": float(vdd[last]),
        "vref_at_ready_error_mv": float(abs(vref[last] - final) * 1e3),
        "vref_final_v": float(final),
        "vref_settled_us": float(settled * 1e6),
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        figures = ready_figures(*read(folder / "ramp.dat"))
    except KeyError:
        print("ramp: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    except RampError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
