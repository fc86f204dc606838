#!/usr/bin/env python3
"""Operating point of every transistor of the reference and its OTA, from the core's own start-up.

Run by signoff as a command bench. It prints the smallest Vds - Vdsat of the devices that must
be saturated and writes optable.csv (device, region, ids, vgs - vth, vds, vds - vdsat) into the
run folder, from which doc/operating_points.rst is generated.
"""
import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, figures  # noqa: E402
from state import deck, read_state, report, signoff_env, simulate  # noqa: E402

QUANTITIES = ("ids", "vgs", "vth", "vds", "vdss")
DEVICE = re.compile(r"^(xm\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b", re.MULTILINE)
# switches that are off in use, so their region says nothing
OFF_IN_USE = {"xref.xmpd"}


def devices(root):
    found = []
    for block, prefix in (("reference", "xref"), ("ota", "xref.xota")):
        text = (root / f"analog/{block}.sp").read_text()
        found += [(f"{prefix}.{name}", model) for name, model in DEVICE.findall(text)]
    if not found:
        raise BenchError("no transistor found in the reference or the ota")
    return found


def probe(path, model, quantity):
    return f"@n.xdut.{path}.n{model}[{quantity}]"


def op_body(listed):
    lines = [
        "vdd vdd 0 {supply}",
        "vptat iprobe_n 0 0.3",
        ".include $ROOT/benches/loop_circuit.inc",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4 gminsteps=0 srcsteps=0",
        "optran 1 0 0 0 1u 0",
        "op",
    ]
    for index, (path, model) in enumerate(listed):
        for quantity in QUANTITIES:
            lines.append(f"let d{index}_{quantity} = {probe(path, model, quantity)}")
            lines.append(f'echo "d{index}_{quantity} = $&d{index}_{quantity}"')
    lines.append(".endc")
    return "\n".join(lines)


def region(vgs, vth, vds, vdss):
    """Weak, moderate or strong inversion by the gate overdrive, and triode or saturation."""
    overdrive = vgs - vth
    inversion = "weak" if overdrive < -0.05 else ("moderate" if overdrive < 0.1 else "strong")
    return f"{inversion}, {'saturated' if vds >= vdss else 'triode'}"


def table(listed, found):
    rows = []
    for index, (path, _) in enumerate(listed):
        values = {quantity: abs(found[f"d{index}_{quantity}"]) for quantity in QUANTITIES
                  if f"d{index}_{quantity}" in found}
        if len(values) != len(QUANTITIES):
            raise BenchError(f"{path}: the op printed no {', '.join(q for q in QUANTITIES if q not in values)}")
        rows.append({
            "device": path,
            "region": region(values["vgs"], values["vth"], values["vds"], values["vdss"]),
            "ids_ua": values["ids"] * 1e6,
            "overdrive_mv": (values["vgs"] - values["vth"]) * 1e3,
            "vds_v": values["vds"],
            "margin_mv": (values["vds"] - values["vdss"]) * 1e3,
        })
    return rows


def smallest_margin(rows):
    kept = [row for row in rows if row["device"] not in OFF_IN_USE]
    if not kept:
        raise BenchError("no device to take a margin of")
    worst = min(kept, key=lambda row: row["margin_mv"])
    return worst["margin_mv"], worst["device"]


def measure():
    env = signoff_env(corner=True)
    folder, header, netlist, root = env.folder, env.header, env.netlist, env.root
    listed = devices(root)
    started = f".param supply={env.vdd:g}"
    simulate(folder, "startup", deck(header, netlist, root / "benches/loop_startup.inc", root, started,
                                      "scitrip core start-up"), newton_only=False)
    body = folder / "op_body.inc"
    body.write_text(op_body(listed))
    log = simulate(folder, "op", deck(header, netlist, body, root, started + "\n" + read_state(folder),
                                       "scitrip core operating point"))
    rows = table(listed, figures(log))
    margin, device = smallest_margin(rows)
    with open(folder / "optable.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return {"saturation_margin_mv": margin, "smallest margin at": device}


if __name__ == "__main__":
    sys.exit(report("optable", measure))
