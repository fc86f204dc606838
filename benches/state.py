"""Decks that start from a transient's final state.

The core has more than one DC solution. A bench that needs one runs a start-up transient
first, which writes its final node voltages with wrnodev, and then a second deck of the
same circuit that takes them as nodesets and solves with plain Newton only.
"""
import math
import os
import pathlib
import re
import subprocess
import sys
import types

from measure import BenchError

STATE_FILE = "state.ic"
STATE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")

# what ngspice prints when a run or the deck itself is wrong
FAULTS = (
    "error",
    "aborted",
    "transient op started",
    "timestep too small",
    "has no value",
)

# what it prints when plain newton fails. Start-up runs begin with uic from the unpowered state and
# meet none of these; a caller may still note them rather than fail, for a deck that solves its own
# first point from nothing.
FALLBACKS = ("singular matrix", "gmin stepping", "source stepping")

# plain newton can stop a long dc sweep inside the comparator's transition, at a point that moves with
# the sweep's history; a fresh fine sweep across that point from the same state gets through
# klu can also abort the sweep on a singular jacobian at the fold (the core's mismatch seeds at tt)
STOPPED = ("too many iterations without convergence", "matrix is singular")
STOP_LINES = (
    "error: the operating point could not be simulated successfully.",
    "doanalyses: too many iterations without convergence",
    "doanalyses: matrix is singular",
    "dc simulation(s) aborted",
    "error: incomplete or empty netlist",
)
# klu names the node where the jacobian turns singular at the comparator's fold, where sparse 1.3
# only runs out of iterations; with the stop it is the same stop
SINGULAR_AT_STOP = "warning: singular matrix:"
SWEEP_FILE = "sweep.txt"
NPN_CELL = "npn13g2"
DONE_SWEEP, STOPPED_SWEEP, NOTED_SWEEP = "done", "stopped", "noted"
# a point where plain newton stops can sit on a fold of the solution, and whether a step lands past
# it depends on where the grid falls: on the extracted core at tt, 0.05 and 0.01 stopped at the
# trip where 0.1 and 0.02 got through
RETRY_STEPS = (0.05, 0.01, 0.1, 0.02)
FINE_BEFORE = 0.5


def nodesets(text, keyword=".nodeset"):
    """The .ic lines written by ngspice's wrnodev, as .nodeset lines (or as keyword lines)."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = STATE_LINE.match(line)
        if not match:
            raise BenchError(f"state file line {number} is not a node voltage: {line!r}")
        node, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"state file line {number} has no number: {line!r}") from None
        if not math.isfinite(volts):
            raise BenchError(f"state file line {number} is not finite: {line!r}")
        lines.append(f"{keyword} v({node})={value}")
    if not lines:
        raise BenchError("the state file holds no node voltage")
    return "\n".join(lines)


def read_state(folder, name=STATE_FILE, keyword=".nodeset"):
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise BenchError(f"the run before wrote no {name}")
    return nodesets(path.read_text(), keyword)


def expand(path, root):
    """A bench file with $ROOT and its own $ROOT includes written out, as signoff does for decks."""
    lines = []
    for line in pathlib.Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        if line.startswith(".include ") and line.split()[1].startswith(str(root)):
            lines.append(expand(line.split()[1], root))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(header, netlist, body, root, params="", title="scitrip"):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        params,
        expand(body, root),
        ".end",
        "",
    ])


def logical_lines(text):
    """Netlist lines with their + continuations joined, comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance_cell(fields):
    """The subcircuit that an x line instantiates: its last word that is not a parameter."""
    words = [word for word in fields[1:] if "=" not in word]
    if len(words) < 2:
        raise BenchError(f"instance {fields[0]} names no subcircuit")
    return words[-1]


def npn_paths(netlist, body, cell=NPN_CELL):
    """ngspice's names of the kit's npn devices, below the x lines of body that use netlist's subcircuits."""
    cells = {}
    current = None
    for line in logical_lines(netlist):
        fields = line.split()
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            current.append((fields[0], instance_cell(fields)))
    paths = []

    def walk(prefix, name, depth=0):
        if depth > 20:
            raise BenchError(f"subcircuit {name} nests too deep")
        for instance, child in cells[name]:
            if child == cell:
                paths.append(f"q.{prefix}{instance}.q{cell}")
            elif child in cells:
                walk(f"{prefix}{instance}.", child, depth + 1)

    for line in logical_lines(body):
        fields = line.split()
        if fields[0].startswith("x"):
            child = instance_cell(fields)
            if child == cell:
                paths.append(f"q.{fields[0]}.q{cell}")
            elif child in cells:
                walk(f"{fields[0]}.", child)
    if not paths:
        raise BenchError(f"the netlist holds no {cell}")
    return paths


def initially_off(paths):
    """alter lines that start each named bipolar off, which changes Newton's first guess only."""
    return "\n".join(f"alter @{path}[off] = 1" for path in paths)


def before_analysis(text, lines, analysis="dc "):
    """text with lines put into its control section just before its one analysis line."""
    found = [index for index, line in enumerate(text.splitlines()) if line.lower().startswith(analysis)]
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} lines starting with {analysis.strip()!r}, one expected")
    rows = text.splitlines()
    return "\n".join(rows[:found[0]] + lines.splitlines() + rows[found[0]:]) + ("\n" if text.endswith("\n") else "")


def faults(log, newton_only=True):
    """Lines of an ngspice log that void the run."""
    watched = FAULTS + FALLBACKS if newton_only else FAULTS
    return [line.strip() for line in log.splitlines()
            if any(fault in line.lower() for fault in watched)]


def simulate(folder, name, text, newton_only=True):
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(log)
    found = faults(log, newton_only)
    if found:
        raise BenchError(f"{name}: {found[0]}")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")
    for line in faults(log):
        print(f"note: {name}: {line}", file=sys.stderr)
    return log


def points(start, stop, step):
    """Number of points that ngspice's dc sweep gives from start to stop."""
    if step <= 0:
        raise BenchError(f"sweep step {step} is not positive")
    count = abs(stop - start) / step
    if abs(count - round(count)) > 1e-6:
        raise BenchError(f"sweep {start} to {stop} is not a whole number of {step} steps")
    return round(count) + 1


def read_table(path, columns, count):
    """A wrdata file written with wr_vecnames and wr_singlescale, as one list per column.

    The first column, the swept value, comes back as "sweep".
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the sweep wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path.name} is empty")
    names = lines[0]
    missing = [column for column in columns if column not in names]
    if missing:
        raise BenchError(f"{path.name} has no column {missing[0]}")
    rows = lines[1:]
    if len(rows) != count:
        raise BenchError(f"{path.name} has {len(rows)} points, {count} expected: a sweep point did not converge")
    table = {column: [] for column in ["sweep", *columns]}
    for row in rows:
        if len(row) != len(names):
            raise BenchError(f"{path.name} has a short row: {' '.join(row)}")
        for column in table:
            try:
                value = float(row[0 if column == "sweep" else names.index(column)])
            except ValueError:
                raise BenchError(f"{path.name}: {column} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path.name}: {column} is not finite")
            table[column].append(value)
    return table


def stopped_only(lines):
    """True when every fault line of a log is the solver stopping a dc sweep."""
    lowered = [line.lower() for line in lines]
    return any(line in STOP_LINES for line in lowered) and all(
        line in STOP_LINES or line.startswith(SINGULAR_AT_STOP) for line in lowered)


def partial_table(path, columns, start, step):
    """The points that a sweep stopped by the solver wrote, which must lie on its grid from start."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the stopped sweep wrote no {path.name}")
    count = len([line for line in path.read_text().splitlines() if line.strip()]) - 1
    if count < 2:
        raise BenchError(f"the sweep stopped after {max(count, 0)} points")
    table = read_table(path, columns, count)
    for index, value in enumerate(table["sweep"]):
        if abs(value - (start + index * step)) > 1e-6:
            raise BenchError(f"{path.name}: point {index} at {value:g} is off the sweep's grid")
    return table


def noted_only(lines):
    """True when every fault line of a log is a singular-matrix note and the solver did not stop."""
    lowered = [line.lower() for line in lines]
    return bool(lowered) and all(line.startswith(SINGULAR_AT_STOP) for line in lowered)


def sweep_outcome(folder, name, text, columns, start, stop, step):
    """One dc sweep deck that writes sweep.txt: its table and DONE, STOPPED or NOTED.

    NOTED is a sweep that solved every point while the log notes a singular matrix on the way;
    its table is whole but not to be used.
    """
    folder = pathlib.Path(folder)
    (folder / SWEEP_FILE).unlink(missing_ok=True)
    written = folder / f"{name}.txt"
    try:
        simulate(folder, name, text)
    except BenchError:
        log = (folder / f"{name}.log").read_text()
        found = faults(log)
        stopped = any(stop in log.lower() for stop in STOPPED) and stopped_only(found)
        if not stopped and not noted_only(found):
            raise
        if not (folder / SWEEP_FILE).is_file():
            raise BenchError(f"{name}: the {'stopped' if stopped else 'noted'} sweep wrote no points") from None
        (folder / SWEEP_FILE).replace(written)
        if stopped:
            return partial_table(written, columns, start, step), STOPPED_SWEEP
        return read_table(written, columns, points(start, stop, abs(step))), NOTED_SWEEP
    if not (folder / SWEEP_FILE).is_file():
        raise BenchError(f"{name}: the sweep wrote no {SWEEP_FILE}")
    (folder / SWEEP_FILE).replace(written)
    return read_table(written, columns, points(start, stop, abs(step))), DONE_SWEEP


def run_sweep(folder, name, text, columns, start, stop, step):
    """One dc sweep deck that writes sweep.txt: its table, and whether the solver stopped it.

    A sweep whose log notes a singular matrix without a stop fails here.
    """
    table, outcome = sweep_outcome(folder, name, text, columns, start, stop, step)
    if outcome == NOTED_SWEEP:
        raise BenchError(f"{name}: a singular matrix is noted in a sweep that did not stop")
    return table, outcome == STOPPED_SWEEP


def joined(first, second, after):
    """first's points before after (in second's direction), then second's."""
    direction = 1 if second["sweep"][-1] >= second["sweep"][0] else -1
    keep = [index for index, value in enumerate(first["sweep"]) if (value - after) * direction < -1e-9]
    return {column: [first[column][index] for index in keep] + second[column] for column in first}


def covered_sweep(folder, name, write, columns, start, stop, step, check, retry_steps=RETRY_STEPS,
                  fine_before=FINE_BEFORE):
    """A sweep from start to stop that gets past points where plain Newton stops.

    write(start, stop, step) gives the deck, check(table) refuses a table whose state is wrong. Where
    a sweep stops, the next one starts fine_before before the stop, from the same starting state, with
    the next of retry_steps, and runs to the end. A sweep that solves every point but notes a singular
    matrix on the way is not used, and the next step is tried from where that sweep began. The
    defaults are for temperature sweeps in C. ngspice's dc sweep can drop its last point to rounding
    (54 C to 56 C in 0.05 C steps gives 40 points), so each deck is given a stop half a step further on.
    """
    direction = 1 if step > 0 else -1
    table = None
    first = start
    for attempt, pitch in enumerate((abs(step), *retry_steps)):
        pitch *= direction
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        part, outcome = sweep_outcome(folder, label, write(first, stop + pitch / 2, pitch), columns, first, stop,
                                      pitch)
        if outcome != NOTED_SWEEP:
            check(part)
            table = part if table is None else joined(table, part, first)
            if outcome == DONE_SWEEP:
                return table
            first = part["sweep"][-1] - direction * fine_before
        if attempt < len(retry_steps):
            # the next retry's steps must tile the rest of the sweep
            following = retry_steps[attempt]
            first = stop - direction * math.ceil(direction * (stop - first) / following - 1e-9) * following
    if table is None:
        raise BenchError(f"{name}: every sweep noted a singular matrix")
    raise BenchError(f"{name}: every retry stopped, the last at {table['sweep'][-1]:g}")


def closed(table, fill, column, tolerance):
    """table, then the points of fill, a sweep back from the far end, in table's direction.

    fill must end on table's last point and agree with it there in column within tolerance, so that
    both lie on one branch of the solution.
    """
    if abs(fill["sweep"][-1] - table["sweep"][-1]) > 1e-9:
        raise BenchError(f"the fill ends at {fill['sweep'][-1]:g}, not at the sweep's last point "
                         f"{table['sweep'][-1]:g}")
    gap = fill[column][-1] - table[column][-1]
    if abs(gap) > tolerance:
        raise BenchError(f"the fill and the sweep differ by {gap:.3g} in {column} at "
                         f"{table['sweep'][-1]:g}")
    return {key: table[key] + fill[key][-2::-1] for key in table}


def signoff_env(corner=False):
    """Run folder, kit header and netlist that signoff gives a command bench, and with corner its supply and temperature."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"] + (["SIGNOFF_VDD", "SIGNOFF_TEMP"] if corner else [])
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set")
    env = types.SimpleNamespace(root=pathlib.Path.cwd(), folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                                header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    if corner:
        try:
            env.vdd = float(os.environ["SIGNOFF_VDD"])
            env.temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"the corner's supply or temperature is not a number ({error})") from None
    return env


def report(bench, work):
    """Runs work, prints the figures it gives and returns the exit code; an error fails the bench.

    A figure that is text is printed as a comment.
    """
    try:
        found = work()
    except (BenchError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"# {name}: {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0
