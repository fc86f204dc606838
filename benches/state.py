"""Decks that start from a transient's final state.

The core has more than one DC solution. A bench that needs one runs a start-up transient
first, which writes its final node voltages with wrnodev, and then a second deck of the
same circuit that takes them as nodesets and solves with plain Newton only.
"""
import math
import pathlib
import re
import subprocess
import sys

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


def nodesets(text):
    """The .ic lines written by ngspice's wrnodev, as .nodeset lines."""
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
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise BenchError("the state file holds no node voltage")
    return "\n".join(lines)


def read_state(folder, name=STATE_FILE):
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise BenchError(f"the run before wrote no {name}")
    return nodesets(path.read_text())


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
