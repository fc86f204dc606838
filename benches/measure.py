#!/usr/bin/env python3
"""Figures that the benches derive from what ngspice printed.

Each bench's post step runs one command of this file on $SIGNOFF_DIR/run.log
and prints further "name = number" lines.
"""
import cmath
import math
import os
import pathlib
import re
import sys

import hysteresis

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$", re.MULTILINE)
CODES = 16
# the loop bench's probe readings, in the order that return_ratio takes them
LOOP_VECTORS = ("probe_out", "probe_in", "probe_current")


class BenchError(RuntimeError):
    pass


def figures(text):
    """The "name = number" lines of an ngspice log, as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if math.isnan(number):
            raise BenchError(f"{name} is not a number: {value!r}")
        found[name] = number
    return found


def required(found, name):
    if name not in found:
        raise BenchError(f"the run printed no {name}")
    return found[name]


def slower(first, second):
    return max(first, second)


def phase_margin(phase_deg):
    """Margin of a loop phase, continuous from 0 at dc, at crossover: its distance from +/-180 degrees."""
    return 180.0 - abs(phase_deg)


def threshold_c(code):
    return 10.0 + 6.0 * code


def flag_errors(die_c, flags, guard_c=5.0):
    """Wrong flags over the codes, counting only thresholds more than guard_c from the die."""
    if len(flags) != CODES:
        raise BenchError(f"{len(flags)} flags read, {CODES} expected")
    errors = counted = 0
    for code, flag in enumerate(flags):
        if flag not in (0, 1):
            raise BenchError(f"flag of code {code} is {flag}, not 0 or 1")
        threshold = threshold_c(code)
        if die_c > threshold + guard_c:
            expected = 1
        elif die_c < threshold - guard_c:
            expected = 0
        else:
            continue
        counted += 1
        errors += flag != expected
    return errors, counted


# the intended operating point of the core: the legitimate ptat current runs from about 0.24 ua
# to 0.52 ua over corners, temperature and mismatch; the saturated state carries microamps and
# puts vref near vdd, the dead state carries nothing
# and so does the ladder top, which reaches vdd; 0.3 V to 0.85 V spans 0 C to 110 C at every corner
VREF_RANGE_V = (0.43, 0.53)
PTAT_RANGE_UA = (0.2, 0.6)
LADDER_TOP_RANGE_V = (0.3, 0.85)


def inside(name, value, bounds, unit):
    low, high = bounds
    if not low <= value <= high:
        raise BenchError(f"{name} {value:.4f} {unit} is outside {low} to {high} {unit}: not the intended state")


def intended_state(vref_v, ptat_ua=None, ladder_top_v=None):
    """Refuse an operating point outside the reference's intended state."""
    if (ptat_ua is None) == (ladder_top_v is None):
        raise BenchError("the state check needs the ptat copy or the ladder top, one of them")
    inside("vref", vref_v, VREF_RANGE_V, "V")
    if ptat_ua is not None:
        inside("ptat copy", ptat_ua, PTAT_RANGE_UA, "uA")
    else:
        inside("ladder top", ladder_top_v, LADDER_TOP_RANGE_V, "V")


def check_states(table, vref, supply=None, ptat=None, top=None, unit="C"):
    """Every point of a dc sweep must be the reference's intended state at its supply.

    vref, ptat and top name the table's columns; supply is the set supply, or None where the sweep
    itself sets it. A point is named by the sweep value in unit.
    """
    columns = [table["sweep"], table[vref], table["v(vdd)"],
               table[ptat] if ptat else [None] * len(table["sweep"]),
               table[top] if top else [None] * len(table["sweep"])]
    for point, reading, vdd, current, ladder in zip(*columns):
        expected = point if supply is None else supply
        where = f"{point:.3f} V" if unit == "V" else f"{point:g} {unit}"
        if abs(vdd - expected) > 1e-6:
            raise BenchError(f"vdd reads {vdd:.4f} V at {where}, {expected:g} V was set")
        try:
            intended_state(reading, ptat_ua=current, ladder_top_v=ladder)
        except BenchError as error:
            raise BenchError(f"at {where}: {error}") from None


def crossings(xs, ys, level):
    """Where ys crosses level, in the order of xs: (x, True for upward) for each crossing."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"{len(xs)} sweep values against {len(ys)} readings")
    pairs = sorted(zip(xs, ys))
    found = []
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if (y0 < level) == (y1 < level):
            continue
        if x1 == x0:
            raise BenchError(f"two readings at {x0} lie on either side of {level}")
        found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), y1 > y0))
    return found


def rising_trip(temps_c, comp_v, level_v):
    """The one temperature where the comparator output rises through level_v."""
    found = crossings(temps_c, comp_v, level_v)
    if len(found) != 1:
        raise BenchError(f"{len(found)} comparator transitions in {min(temps_c):g} C to {max(temps_c):g} C, one expected")
    trip, upward = found[0]
    if not upward:
        raise BenchError(f"the comparator output falls as the die warms, at {trip:.2f} C")
    return trip


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    raise BenchError(f"{x} is outside the sweep")


def largest_difference_mv(first, second):
    """Largest |first - second| in mV over the sweep values that both runs hold, matched to 1e-6."""
    keys = {round(value, 6): reading for value, reading in first.items()}
    shared = [(keys[round(value, 6)], reading) for value, reading in second.items() if round(value, 6) in keys]
    if len(shared) < 2:
        raise BenchError(f"the two sweeps share {len(shared)} points, at least 2 expected")
    return max(abs(a - b) for a, b in shared) * 1e3


def span_mv(values):
    if not values:
        raise BenchError("no readings to take a span of")
    return (max(values) - min(values)) * 1e3


def settle(found):
    return {"settle_us": slower(required(found, "supply_start_us"), required(found, "en_start_us"))}


def read_traces(path, count):
    """Time and count vectors from a wrdata file that holds a time and a value column for each vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the run wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise BenchError(f"{path.name} holds a reading that is not a number") from None
        if len(values) != 2 * count:
            raise BenchError(f"{path.name} has {len(values)} columns, {2 * count} expected")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name} holds a reading that is not finite")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise BenchError(f"{path.name} holds vectors on different time points")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds fewer than two time points")
    time = [row[0] for row in rows]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError(f"{path.name}: the time does not rise")
    return [time] + [[row[2 * index + 1] for row in rows] for index in range(count)]


def kick_episodes(vdd, kick, floor_v=0.3):
    """Kick pulses: each starts where kick rises above half the supply and ends once it falls below a quarter.

    The logic has no levels below floor_v of supply, so no pulse is counted there.
    """
    if len(vdd) != len(kick) or not vdd:
        raise BenchError(f"{len(vdd)} supply readings against {len(kick)} kick readings")
    count, on = 0, False
    for supply, level in zip(vdd, kick):
        if supply < floor_v:
            on = False
        elif not on and level > supply / 2:
            count, on = count + 1, True
        elif on and level < supply / 4:
            on = False
    return count


def kick_figures(starts):
    """The most kick pulses of any start, Q1's largest base-collector voltage over all of them, and
    the larger of its values where each start ends, in the settled loop.

    Each start is (time, vdd, kick, vbc) as the start-up bench writes it.
    """
    if not starts:
        raise BenchError("no start to read")
    return {
        "kick_episodes": max(kick_episodes(vdd, kick) for _, vdd, kick, _ in starts),
        "q1_vbc_max_mv": max(max(vbc) for *_, vbc in starts) * 1e3,
        "q1_vbc_settled_mv": max(vbc[-1] for *_, vbc in starts) * 1e3,
    }


# the two starts of the start-up bench, each with vdd, kick and q1's vbc
START_TRACES = ("kick_supply.dat", "kick_en.dat")


def startup(found, folder):
    starts = [read_traces(folder / name, 3) for name in START_TRACES]
    return {**settle(found), **kick_figures(starts)}


def numeric_row(path, row, width):
    """One row of a table of readings, every one a finite number."""
    if len(row) != width:
        raise BenchError(f"{path.name} has a short row: {' '.join(row)}")
    try:
        values = [float(value) for value in row]
    except ValueError:
        raise BenchError(f"{path.name} holds a reading that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path.name} holds a reading that is not finite")
    return values


def read_loop(path, names=LOOP_VECTORS):
    """The frequency and complex probe readings of a wrdata file written with wr_vecnames and wr_singlescale.

    Each complex vector takes two columns, real then imaginary, both under its name; a plot prefix
    such as "ac1." is dropped.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the ac runs wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds fewer than two frequencies")
    header = [name.split(".")[-1] for name in lines[0]]
    if header[0] != "frequency":
        raise BenchError(f"{path.name} does not start with the frequency")
    columns = {}
    for name in names:
        if header.count(name) != 2:
            raise BenchError(f"{path.name} has no complex column {name}")
        columns[name] = header.index(name)
    table = {"frequency": [], **{name: [] for name in names}}
    for row in lines[1:]:
        values = numeric_row(path, row, len(header))
        table["frequency"].append(values[0])
        for name, column in columns.items():
            table[name].append(complex(values[column], values[column + 1]))
    frequencies = table["frequency"]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BenchError(f"{path.name}: the frequencies do not rise from above zero")
    return table


def return_ratio(probe_out, probe_in, probe_current):
    """Loop gain at a break by Tian's method, from the two injection runs.

    probe_out and probe_in are the voltages either side of the series probe (source plus at the
    driving side) in the voltage run, probe_current the probe's own branch current in the current run,
    where the shunt source drives into the driven side.
    """
    if probe_in == 0 or probe_current == -1:
        raise BenchError("an injection run gave a zero reading at the break")
    voltage_ratio = -probe_out / probe_in
    # the probe current flows from the driving side into the break, against the returned current
    current_ratio = -probe_current / (1 + probe_current)
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise BenchError("the injection runs give no finite loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_figures(frequencies, loop):
    """Gain and phase at the lowest frequency, first unity-gain crossing and its margin."""
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise BenchError(f"{len(frequencies)} frequencies against {len(loop)} loop readings")
    gains = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in loop]
    phases = [math.degrees(cmath.phase(loop[0]))]
    for previous, value in zip(loop, loop[1:]):
        step = math.degrees(cmath.phase(value / previous))
        phases.append(phases[-1] + step)
    if abs(phases[0]) > 45.0:
        raise BenchError(f"loop phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz: the loop gain is not positive there")
    if gains[0] <= 0:
        raise BenchError(f"loop gain {gains[0]:.1f} dB at {frequencies[0]:g} Hz: no unity-gain crossing to judge")
    for index in range(1, len(loop)):
        if gains[index] <= 0:
            g0, g1 = gains[index - 1], gains[index]
            share = g0 / (g0 - g1) if math.isfinite(g1) else 0.0
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            crossover = 10 ** (f0 + share * (f1 - f0))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            break
    else:
        raise BenchError(f"the loop gain stays above 0 dB up to {frequencies[-1]:g} Hz")
    return {
        "dc_gain_db": gains[0],
        "dc_phase_deg": phases[0],
        "crossover_khz": crossover / 1e3,
        "phase_at_crossover_deg": phase,
        "phase_margin_deg": phase_margin(phase),
    }


def loop_gain(table):
    loop = [return_ratio(*readings) for readings in zip(*(table[name] for name in LOOP_VECTORS))]
    return loop_figures(table["frequency"], loop)


def flags(found):
    die = required(found, "die_c")
    read = [required(found, f"flag_code{code}") for code in range(CODES)]
    errors, counted = flag_errors(die, [int(flag) if flag in (0, 1) else flag for flag in read])
    try:
        step = hysteresis.falling_step(found)
    except hysteresis.StepError as error:
        raise BenchError(str(error)) from None
    return {"codes_counted": counted, "flag_errors": errors, **step}


def flag_command(found, folder):
    return flags(found)


COMMANDS = {"settle": startup, "flags": flag_command}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {'|'.join(COMMANDS)}", file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        results = COMMANDS[argv[1]](figures((folder / "run.log").read_text()), folder)
    except (KeyError, OSError) as missing:
        print(f"measure: no run log to read ({missing})", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
