#!/usr/bin/env python3
"""Ring test of the reference loops: short current pulses into node a once the core has settled.

Run by signoff as a command bench with the core in $SIGNOFF_NETLIST. The core starts with uic
from the unpowered state, as in the loop bench's start-up, and its loops stay closed. The bench
writes its own copy of the netlist with a current source on node a inside the core, which the
schematic and a flat extracted core both carry, and reads how node a, the ptat gate and vref ring
and recover after a positive and then a negative pulse.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from fold_loop import FLAT, subckt_span  # noqa: E402
from measure import BenchError, intended_state, numeric_row  # noqa: E402
from state import deck, report, signoff_env, simulate  # noqa: E402

# node a as a net of the core in the schematic and the drawn core, or as the reference's inner node
NODE_NAMES = ("na", "xref_na")
RINGING_NETLIST = "ringing.spice"
TRACE_FILE = "ring.txt"
SOURCE = "iring"

# start, signed amplitude; about 2 mV on node a, small beside the 26 mV of q1's vbe slope
PULSES = ((300e-6, 20e-9), (360e-6, -20e-9))
WIDTH_S = 200e-9
EDGE_S = 10e-9
STOP_S = 420e-6
# before each pulse the nodes must sit still over this window
QUIET_S = 20e-6
# the band is a share of each response's own peak; a two-pole loop with 45 deg of phase margin swings
# back by 23% and then 5%, so it shows two swings outside a 10% band. vref also carries the main
# loop's slower return, which can add a swing of its own after the fold's ring.
BAND_SHARE = 0.1
DRIFT_SHARE = 0.25
# the two pulses' peaks at node a must agree this closely, or the pulse is not small
SYMMETRY_SHARE = 0.2
READ = (("na", "v(xdut.na)"), ("pbp", "v(pbp)"), ("vref", "v(vref)"))


def node_words(line):
    """The words of an instance line that can be nodes: the name and parameters are left out."""
    words = line.split(";")[0].split()
    if not words or words[0].startswith(("*", ".", "+")):
        return []
    return [word for word in words[1:] if "=" not in word]


def inject(text, pulses=PULSES):
    """The netlist with the pulse source on node a inside the core, and node a's name there."""
    lines = text.splitlines()
    first, last = subckt_span(lines, FLAT)
    found = [name for name in NODE_NAMES
             if any(name in node_words(line) for line in lines[first + 1:last])]
    if len(found) != 1:
        raise BenchError(f".subckt {FLAT} holds {len(found)} of the nodes {', '.join(NODE_NAMES)}, one expected")
    taken = re.compile(rf"^{SOURCE}\s", re.IGNORECASE)
    if any(taken.match(line.strip()) for line in lines[first + 1:last]):
        raise BenchError(f"the core already holds an instance {SOURCE}")
    node = found[0]
    lines.insert(last, f"{SOURCE} 0 {node} pwl({pulse_points(pulses)})")
    return "\n".join(lines) + "\n", node


def pulse_points(pulses):
    """Corner points of a piecewise-linear current with one flat-topped pulse at each start."""
    points = ["0 0"]
    for start, amplitude in pulses:
        for time, value in ((start, 0), (start + EDGE_S, amplitude), (start + EDGE_S + WIDTH_S, amplitude),
                            (start + 2 * EDGE_S + WIDTH_S, 0)):
            points.append(f"{time:.9g} {value:.9g}")
    return " ".join(points)


def read_trace(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale, as one list per column and "time"."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the transient wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path.name} holds fewer than two time points")
    names = rows[0]
    if names[0] != "time":
        raise BenchError(f"{path.name} does not start with the time")
    missing = [column for column in columns if column not in names]
    if missing:
        raise BenchError(f"{path.name} has no column {missing[0]}")
    trace = {column: [] for column in ("time", *columns)}
    for row in rows[1:]:
        values = numeric_row(path, row, len(names))
        for column in trace:
            trace[column].append(values[names.index(column)])
    times = trace["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path.name}: the time does not rise")
    return trace


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            share = 0.0 if t1 == t0 else (time - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"the transient ends at {times[-1] * 1e6:g} us, before {time * 1e6:g} us")


def lobes(deviations, band):
    """Peak of each excursion outside +/-band, with excursions of one sign in a row taken as one."""
    found = []
    for deviation in deviations:
        if abs(deviation) <= band:
            continue
        if found and (found[-1] > 0) == (deviation > 0):
            found[-1] = max(found[-1], deviation, key=abs)
        else:
            found.append(deviation)
    return found


def ring(times, values, start, stop, band_share=BAND_SHARE, quiet=QUIET_S):
    """Figures of one response from start to stop, against the level just before start.

    overshoot_pct is the largest swing back past that level after the peak, as a share of the peak,
    swings the count of excursions outside the band of alternating sign, and settle_us the time from
    start until the response stays inside the band, which it must do for the last quiet seconds.
    """
    if len(times) != len(values):
        raise BenchError(f"{len(times)} times against {len(values)} readings")
    if not times or times[0] > start - quiet or times[-1] < stop:
        raise BenchError(f"the transient does not cover {(start - quiet) * 1e6:g} us to {stop * 1e6:g} us")
    before = [value for time, value in zip(times, values) if start - quiet <= time <= start]
    if len(before) < 2:
        raise BenchError(f"fewer than two points in the {quiet * 1e6:g} us before the pulse")
    level = value_at(times, values, start)
    after = [(time, value - level) for time, value in zip(times, values) if start <= time <= stop]
    if len(after) < 2:
        raise BenchError(f"fewer than two points from {start * 1e6:g} us to {stop * 1e6:g} us")
    deviations = [deviation for _, deviation in after]
    peak_index = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    peak = deviations[peak_index]
    if peak == 0:
        raise BenchError(f"no response to the pulse at {start * 1e6:g} us")
    band = band_share * abs(peak)
    drift = max(before) - min(before)
    if drift > DRIFT_SHARE * band:
        raise BenchError(f"the node moves {drift * 1e6:.3g} uV in the {quiet * 1e6:g} us before the pulse "
                         f"at {start * 1e6:g} us, against a band of {band * 1e6:.3g} uV: it has not settled")
    back = [-deviation for deviation in deviations[peak_index:] if deviation * peak < 0]
    outside = [index for index, deviation in enumerate(deviations) if abs(deviation) > band]
    settled = after[outside[-1] + 1][0] if outside[-1] + 1 < len(after) else stop
    if settled > stop - quiet:
        raise BenchError(f"the response is still outside its band within {quiet * 1e6:g} us of {stop * 1e6:g} us")
    return {
        "peak_mv": peak * 1e3,
        "overshoot_pct": 100 * max(back, key=abs, default=0.0) / peak,
        "swings": float(len(lobes(deviations, band))),
        "settle_us": (settled - start) * 1e6,
        "drift_uv": drift * 1e6,
    }


def responses(trace, pulses=PULSES, stop=STOP_S, read=READ):
    """ring() of every read node after every pulse, each up to the next pulse or the end of the run."""
    found = {}
    ends = [start for start, _ in pulses[1:]] + [stop]
    for number, ((start, _), end) in enumerate(zip(pulses, ends), 1):
        for node, column in read:
            figures = ring(trace["time"], trace[column], start, end)
            found.update({f"{node}_pulse{number}_{name}": value for name, value in figures.items()})
    return found


def worst(found, node, pulses=len(PULSES)):
    """Largest overshoot, swing count and settling time of one node over the pulses."""
    values = {}
    for name in ("overshoot_pct", "swings", "settle_us"):
        keys = [f"{node}_pulse{number}_{name}" for number in range(1, pulses + 1)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise BenchError(f"no figure {missing[0]}")
        values[f"{node}_{name}_max"] = max(found[key] for key in keys)
    return values


def symmetry(found, node="na", pulses=len(PULSES)):
    """Largest share by which a pulse's peak at node differs from the first pulse's, which must be small."""
    peaks = []
    for number in range(1, pulses + 1):
        key = f"{node}_pulse{number}_peak_mv"
        if key not in found:
            raise BenchError(f"no {key}")
        peaks.append(found[key])
    if peaks[0] == 0:
        raise BenchError(f"no peak at {node} after the first pulse")
    if any(peak * peaks[0] > 0 for peak in peaks[1:]):
        raise BenchError(f"every pulse moves {node} the same way")
    share = max(abs(abs(peak) / abs(peaks[0]) - 1) for peak in peaks[1:])
    if share > SYMMETRY_SHARE:
        raise BenchError(f"the pulses' peaks at {node} differ by {share * 100:.0f}%: the pulse is not small")
    return share


def measure():
    env = signoff_env()
    folder, header, root = env.folder, env.header, env.root
    text, node = inject(pathlib.Path(env.netlist).read_text())
    netlist = folder / RINGING_NETLIST
    netlist.write_text(text)
    body = folder / "fold_ring.inc"
    body.write_text((root / "benches/fold_ring.inc").read_text().replace("xdut.na", f"xdut.{node}"))
    (folder / TRACE_FILE).unlink(missing_ok=True)
    params = f".param supply={{vdd}}\n.csparam ring_stop={STOP_S:.9g}"
    simulate(folder, "ring", deck(header, netlist, body, root, params, "scitrip fold ring test"))

    read = (("na", f"v(xdut.{node})"), *READ[1:])
    trace = read_trace(folder / TRACE_FILE, [column for _, column in read] + ["ptat_ua"])
    start = PULSES[0][0]
    values = {"vref_v": value_at(trace["time"], trace["v(vref)"], start),
              "ptat_ua": value_at(trace["time"], trace["ptat_ua"], start)}
    intended_state(values["vref_v"], ptat_ua=values["ptat_ua"])
    found = responses(trace, read=read)
    for name, _ in read:
        values.update(worst(found, name))
    values["symmetry_pct"] = 100 * symmetry(found)
    values.update(found)
    return values


if __name__ == "__main__":
    sys.exit(report("fold_ring", measure))
