#!/usr/bin/env python3
"""Code-8 trip after calibration: calibrate at the corner, then sweep the temperature with the trim held.

Run by signoff as a command bench. It writes two decks in $SIGNOFF_DIR around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on each and prints the
figures as "name = number".
"""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, figures, intended_state, required  # noqa: E402


def trim_code(found):
    code = required(found, "trim_code")
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"trim code {code} is not a 6-bit code")
    return int(code)


def check_sweep(swept):
    """Every point of the temperature sweep must be the reference's intended state."""
    for bound in ("min", "max"):
        intended_state(required(swept, f"vref_{bound}_v"),
                       ladder_top_v=required(swept, f"ladder_top_{bound}_v"))


def expand(path, root):
    """A bench file with $ROOT and its own $ROOT includes written out, as signoff does for decks."""
    lines = []
    for line in pathlib.Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        if line.startswith(".include ") and line.split()[1].startswith(str(root)):
            lines.append(expand(line.split()[1], root))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(header, netlist, body, root, params=""):
    return "\n".join([
        "scitrip code-8 trip",
        f".include {header}",
        f".include {netlist}",
        params,
        expand(body, root),
        ".end",
        "",
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode})")
    for line in log.splitlines():
        if "Error" in line or "aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return figures(log)


def main():
    root = pathlib.Path.cwd()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trip: {missing} is not set", file=sys.stderr)
        return 2
    try:
        calibrated = simulate(folder, "calibrate",
                              deck(header, netlist, root / "benches/trip_calibrate.inc", root))
        code = trim_code(calibrated)
        swept = simulate(folder, "sweep",
                         deck(header, netlist, root / "benches/trip_sweep.inc", root,
                              f".param trim_code={code}"))
        check_sweep(swept)
        trip = required(swept, "trip8_c")
    except BenchError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trip8_c = {trip:.3f}")
    print(f"vref_at_trip_v = {required(swept, 'vref_at_trip_v'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
