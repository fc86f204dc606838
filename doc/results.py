#!/usr/bin/env python3
"""Write the README's table of results from the values.csv that each `signoff run` leaves."""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- results: written by doc/results.py from build/signoff/*/spec/values.csv -->"
END = "<!-- end of results -->"
CORNERS = ("tt", "slow", "fast")
# benches whose figures come from neither a schematic nor an extraction
BENCH_SOURCES = {"model": "model, fitted to its own runs of the extracted core", "logic": "RTL", "flow": "routed engine"}
COLUMNS = ("row", "where", "value", "unit", "netlist")


class ResultsError(RuntimeError):
    pass


def read_values(path):
    """Rows of one values.csv as (row, corner, value, unit, netlist); a sample counts at its corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run signoff on that configuration first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ResultsError(f"{path}: columns {reader.fieldnames}, {list(COLUMNS)} expected")
        found = []
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            corner = re.split(r"[\s:/]", line["where"].strip(), maxsplit=1)[0]
            if not corner or not line["row"]:
                raise ResultsError(f"{path} line {number}: no row or corner")
            found.append((line["row"], corner, value, line["unit"], line["netlist"]))
    if not found:
        raise ResultsError(f"{path} holds no figure")
    return found


def specs(config):
    """Rows of a configuration and the files it includes."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    found = list(data.get("spec", []))
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += tomllib.loads((config.parent.parent / included).read_text()).get("spec", [])
    return found


def row_sources(config):
    """Rows whose bench is the model, the logic simulations or the flow, with what their figure comes from."""
    found = {}
    for spec in specs(config):
        bench = spec["figure"].split(".", 1)[0]
        if bench in BENCH_SOURCES:
            found[spec["name"]] = BENCH_SOURCES[bench]
    return found


def limits(config):
    """Limit text of every row of a configuration and the files it includes."""
    text = {}
    for spec in specs(config):
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"<= {spec['max']:g}")
        if spec.get("statistic"):
            bounds.append(spec["statistic"])
        if spec.get("stretch"):
            bounds.append("stretch")
        text[spec["name"]] = ", ".join(bounds)
    return text


def drawn_cells(config):
    """Cells of a configuration that it simulates from their layout."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))


def source(netlists, drawn):
    """signoff calls a run schematic if any block in it is; say which blocks were drawn."""
    if drawn and netlists == {"schematic"}:
        return f"extracted {', '.join(drawn)}, other blocks schematic"
    return ", ".join(sorted(netlists))


def cell(values):
    """One figure, or the range of several (samples), to four significant digits."""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def table(config_name, found, limit_text, drawn=(), sources=None):
    corners = list(CORNERS) + sorted({corner for _, corner, *_ in found} - set(CORNERS))
    rows = {}
    for row, corner, value, unit, netlist in found:
        entry = rows.setdefault(row, {"unit": unit, "netlist": set(), "values": {}})
        entry["netlist"].add(netlist)
        entry["values"].setdefault(corner, []).append(value)
    used = [corner for corner in corners if any(corner in entry["values"] for entry in rows.values())]
    lines = [f"| row | limit | {' | '.join(used)} | unit | from |", "|---" * (len(used) + 4) + "|"]
    for row, entry in rows.items():
        cells = [cell(entry["values"][corner]) if corner in entry["values"] else "" for corner in used]
        lines.append(f"| {config_name}: {row} | {limit_text.get(row, '')} | {' | '.join(cells)} | "
                     f"{entry['unit']} | {(sources or {}).get(row) or source(entry['netlist'], drawn)} |")
    return "\n".join(lines)


def write(readme, text):
    readme = pathlib.Path(readme)
    old = readme.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1:
        raise ResultsError(f"{readme} must hold the results markers once each")
    head, rest = old.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("configs", nargs="+", help="configurations, e.g. signoff/scitrip.toml")
    args = parser.parse_args(argv)
    try:
        parts = []
        for config in args.configs:
            name = pathlib.Path(config).stem
            found = read_values(pathlib.Path("build/signoff") / name / "spec" / "values.csv")
            parts.append(table(name, found, limits(config), drawn_cells(config), row_sources(config)))
        write(args.readme, "\n\n".join(parts))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
