#!/usr/bin/env python3
"""Loop gains of the reference's two collector folds and of its main loop, by Tian's method.

Run by signoff as a command bench with the core in $SIGNOFF_NETLIST. The drawn core carries no
break, so the bench writes its own copy of the netlist with a probe pair at the drain of each
fold's output cascode. The probe sources are zero, so the copy is the core itself until one pair
is driven in an ac run.

A fold is judged with the mirror gate pbf held at ac ground and the dc state kept. Opened with the
main loop closed, the Q1 fold returns -(1 + ln 8) at dc, because the main loop alone is positive
feedback once node a loses the fold, and a return ratio with a right-half-plane pole has no phase
margin to read. Above the main loop's crossover the two readings agree within a few degrees. The
main loop is judged with both folds closed, as in loop.py.
"""
import cmath
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (BenchError, LOOP_VECTORS, figures, intended_state, phase_margin, read_loop,  # noqa: E402
                     required, return_ratio)
from state import deck, expand, read_state, report, signoff_env, simulate  # noqa: E402

SUBCKT = "reference"
FLAT = "core"
# the reference's ports and the core's nets they join (xref in analog/core.sp)
CORE_NETS = {port: port for port in ("en", "na", "nb", "nbq", "vref", "vgo", "pbf", "pbp", "vdd", "vss")}
CORE_NETS["ltop"] = "t0"
# loop, fold output cascode, its nodes (drain, gate, source, bulk) and model
FOLDS = (
    ("fold1", "xmo1c", ("na", "n1c", "m1", "vss"), "sg13_lv_nmos"),
    ("fold2", "xmo2c", ("nbq", "n2c", "m2", "vss"), "sg13_lv_nmos"),
)
FOLD_LOOPS = tuple(fold[0] for fold in FOLDS)
# readings that hold the mirror gate: pbf in each fold run, and the main probe's run
GATE_VECTORS = ("gate_out", "gate_current", "main_gate")
OPENED_NETLIST = "opened.spice"
STATE_TOLERANCE_V = 1e-3
# nets of the top level and the core, and every node of the reference and the ladder. Inner nodes of
# the start-up's gates and of the comparator are left out, because some sit between off devices and
# settle by leakage long after the start-up ends (200 mV at slow). So are the extraction's unnamed
# nets, the resistor bodies, which only their capacitance holds in a transient.
STATE_NODES = re.compile(r"^(?!xdut\.(?:xstart_|net_))(?:[^.]+|xdut\.[^.]+|xdut\.xref\..+|xdut\.xres\..+)$")
PRINTED = ("vref_v", "ptat_ua", "ab_mv")
# above this a loop's phase at the lowest frequency is not that of a positive gain
DC_PHASE_LIMIT_DEG = 45.0


def subckt_span(lines, name):
    """First and last line index of the one .subckt NAME block."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(name)}\s", line.strip() + " ", re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} .subckt {name}, one expected")
    for index in range(starts[0] + 1, len(lines)):
        word = lines[index].strip().lower()
        if word.startswith(".subckt"):
            break
        if word.startswith(".ends"):
            return starts[0], index
    raise BenchError(f".subckt {name} has no .ends of its own")


def open_fold(lines, first, last, loop, device, nodes, model):
    """Move one device's drain to a new node and put Tian's probe pair between it and the old drain.

    The device is found by its nodes and model, with drain and source either way round, so that an
    extracted netlist, whose devices have other names, opens the same way.
    """
    drain, gate, source, bulk = nodes
    found = []
    for index in range(first, last):
        words = lines[index].split(";")[0].split()
        if len(words) < 6 or words[0].startswith(("*", ".", "+")):
            continue
        if (words[5].lower() == model and words[2] == gate and words[4] == bulk
                and sorted(words[1:4:2]) == sorted((drain, source))):
            found.append(index)
    if len(found) != 1:
        raise BenchError(f"the {model} of {device} ({' '.join(nodes)}) is found {len(found)} times "
                         f"in .subckt {SUBCKT}, once expected")
    taken = re.compile(rf"(^|\s){loop}(\s|$)", re.IGNORECASE)
    if any(taken.search(lines[line].split(";")[0]) for line in range(first, last)):
        raise BenchError(f"the node {loop} is already in .subckt {SUBCKT}")
    index = found[0]
    after = index + 1
    while after < last and lines[after].lstrip().startswith("+"):
        after += 1
    words = lines[index].strip().split()
    position = 1 if words[1] == drain else 3
    words[position] = loop
    return lines[:index] + [" ".join(words)] + lines[index + 1:after] + [
        f"v{loop} {loop} {drain} dc 0 ac 0",
        f"i{loop} 0 {drain} dc 0 ac 0",
    ] + lines[after:]


def open_folds(text, folds=FOLDS):
    """The netlist with every fold opened, and the prefix of the probes' paths in the bench.

    A schematic holds .subckt reference; an extracted core is flat, with the reference's inner
    nodes named xref_NODE and its ports named after the core's nets.
    """
    lines = text.splitlines()
    references = sum(1 for line in lines if re.match(rf"\.subckt\s+{SUBCKT}\s", line.strip() + " ", re.IGNORECASE))
    name, prefix = (SUBCKT, "xdut.xref.") if references else (FLAT, "xdut.")
    for loop, device, nodes, model in folds:
        if not references:
            nodes = tuple(CORE_NETS.get(node, f"xref_{node}") for node in nodes)
        first, last = subckt_span(lines, name)
        lines = open_fold(lines, first + 1, last, loop, device, nodes, model)
    return "\n".join(lines) + "\n", prefix


def loop_phases(loop):
    phases = [math.degrees(cmath.phase(loop[0]))]
    for previous, value in zip(loop, loop[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(value / previous)))
    return phases


def loop_figures(frequencies, loop):
    """DC gain, peak gain and, where the gain falls through 0 dB once, the crossover and margin.

    A loop whose gain stays under 0 dB at every frequency cannot encircle -1, so it has no crossover
    and no phase margin. Its figures are the dc and peak gain, and it bounds no margin.
    """
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise BenchError(f"{len(frequencies)} frequencies against {len(loop)} loop readings")
    if any(value == 0 for value in loop):
        raise BenchError("the loop gain is zero at some frequency")
    gains = [20 * math.log10(abs(value)) for value in loop]
    phases = loop_phases(loop)
    if abs(phases[0]) > DC_PHASE_LIMIT_DEG:
        raise BenchError(f"loop phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz: the loop gain is not positive there")
    found = {"dc_gain_db": gains[0], "dc_phase_deg": phases[0], "peak_gain_db": max(gains)}
    above = [gain > 0 for gain in gains]
    changes = [index for index in range(1, len(gains)) if above[index] != above[index - 1]]
    if not changes:
        if above[0]:
            raise BenchError(f"the loop gain stays above 0 dB up to {frequencies[-1]:g} Hz")
        return found
    if not above[0]:
        raise BenchError(f"the loop gain rises through 0 dB at {frequencies[changes[0]]:g} Hz from "
                         f"{gains[0]:.1f} dB at {frequencies[0]:g} Hz")
    if len(changes) > 1:
        raise BenchError(f"the loop gain crosses 0 dB {len(changes)} times, at "
                         + ", ".join(f"{frequencies[index]:g} Hz" for index in changes))
    index = changes[0]
    g0, g1 = gains[index - 1], gains[index]
    share = g0 / (g0 - g1)
    f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    found["crossover_khz"] = 10 ** (f0 + share * (f1 - f0)) / 1e3
    found["phase_at_crossover_deg"] = phase
    found["phase_margin_deg"] = phase_margin(phase)
    found.update(gain_margin(frequencies, gains, phases))
    return found


def gain_margin(frequencies, gains, phases):
    """Gain below 0 dB where the phase first falls through -180 deg.

    Where the phase stays above -180 deg up to the last frequency, the gain there bounds the margin
    from below, and gain_margin_bounded is 1.
    """
    for index in range(1, len(phases)):
        if phases[index] <= -180.0 < phases[index - 1]:
            share = (phases[index - 1] + 180.0) / (phases[index - 1] - phases[index])
            gain = gains[index - 1] + share * (gains[index] - gains[index - 1])
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return {"gain_margin_db": -gain, "phase_crossover_khz": 10 ** (f0 + share * (f1 - f0)) / 1e3,
                    "gain_margin_bounded": 0.0}
    return {"gain_margin_db": -gains[-1], "gain_margin_bounded": 1.0}


def loop_gain(table):
    loop = [return_ratio(*readings) for readings in zip(*(table[name] for name in LOOP_VECTORS))]
    return loop_figures(table["frequency"], loop)


def held(table, loop):
    """A fold's probe readings with pbf held at ac ground.

    Each fold run has the main run added, scaled so that pbf cancels. The main probe then holds pbf
    itself, so the mirror currents are constant at ac while the ota output moves as in use. Grounding
    both pbf and vgo instead takes the ota's Miller charge off node a, and reads the Q1 fold about
    6 deg low at tt.
    """
    readings = {"frequency": table["frequency"], **{name: [] for name in LOOP_VECTORS}}
    for index, gate in enumerate(table["main_gate"]):
        if gate == 0:
            raise BenchError(f"the main probe does not move pbf at {table['frequency'][index]:g} Hz")
        voltage = table["gate_out"][index] / gate
        current = table["gate_current"][index] / gate
        readings["probe_out"].append(table["probe_out"][index] - voltage * table[f"{loop}_out"][index])
        readings["probe_in"].append(table["probe_in"][index] - voltage * table[f"{loop}_in"][index])
        readings["probe_current"].append(table["probe_current"][index] - current * table[f"{loop}_current"][index])
    return readings


def fold_gain(path, loop):
    """Figures of a fold with the mirror gate held, and its dc return ratio with the main loop closed."""
    table = read_loop(path, LOOP_VECTORS + GATE_VECTORS + tuple(f"{loop}_{name}" for name in ("out", "in", "current")))
    closed = return_ratio(*(table[name][0] for name in LOOP_VECTORS))
    return {**loop_gain(held(table, loop)), "closed_dc_ratio": closed.real}


def smallest_gain_margin(loops):
    """Smallest gain margin over the loops that cross 0 dB."""
    margins = [found["gain_margin_db"] for found in loops.values() if "gain_margin_db" in found]
    if not margins:
        raise BenchError("no loop crosses 0 dB, so no gain margin is read")
    return min(margins)


def smallest_margin(loops):
    """Smallest phase margin over the loops that cross 0 dB."""
    margins = [found["phase_margin_deg"] for found in loops.values() if "phase_margin_deg" in found]
    if not margins:
        raise BenchError("no loop crosses 0 dB, so no margin is read")
    return min(margins)


def largest_move(before, after, watched=STATE_NODES):
    """Largest voltage difference over the watched nodes of two states, and its node."""
    pairs = [dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text, re.MULTILINE)) for text in (before, after)]
    if set(pairs[0]) != set(pairs[1]):
        raise BenchError("the start-up and the operating point hold different nodes")
    shared = [node for node in sorted(pairs[0]) if watched.match(node)]
    if not shared:
        raise BenchError("no watched node in the start-up's state")
    return max((abs(float(pairs[1][node]) - float(pairs[0][node])), node) for node in shared)


def measure():
    env = signoff_env()
    folder, header, root = env.folder, env.header, env.root
    supply = ".param supply={vdd}"
    opened = folder / OPENED_NETLIST
    text, prefix = open_folds(pathlib.Path(env.netlist).read_text())
    opened.write_text(text)
    body = folder / "fold_ac.inc"
    body.write_text(expand(root / "benches/fold_ac.inc", root).replace("xdut.xref.", prefix))
    (folder / "state.ic").unlink(missing_ok=True)
    started = figures(simulate(folder, "startup", deck(
        header, opened, root / "benches/loop_startup.inc", root, supply, "scitrip fold loop start-up")))
    for loop in (*FOLD_LOOPS, "main"):
        (folder / f"{loop}.txt").unlink(missing_ok=True)
    (folder / "op.ic").unlink(missing_ok=True)
    solved = figures(simulate(folder, "fold", deck(
        header, opened, body, root, supply + "\n" + read_state(folder),
        "scitrip fold loop gains")))

    values = {name: required(solved, name) for name in PRINTED}
    intended_state(values["vref_v"], ptat_ua=values["ptat_ua"])
    values["startup_vref_v"] = required(started, "startup_vref_v")
    move, node = largest_move(read_state(folder), read_state(folder, "op.ic"))
    if move > STATE_TOLERANCE_V:
        raise BenchError(f"the operating point lies {move * 1e3:.2f} mV from the start-up's at {node}")
    values["state_move_mv"] = move * 1e3

    loops = {loop: fold_gain(folder / f"{loop}.txt", loop) for loop in FOLD_LOOPS}
    loops["main"] = loop_gain(read_loop(folder / "main.txt"))
    values["phase_margin_min_deg"] = smallest_margin(loops)
    values["gain_margin_min_db"] = smallest_gain_margin(loops)
    for loop, found in loops.items():
        values.update({f"{loop}_{name}": value for name, value in found.items()})
    return values


if __name__ == "__main__":
    sys.exit(report("fold_loop", measure))
