#!/usr/bin/env python3
"""Write doc/operating_points.rst from the optable.csv files that the optable bench leaves."""
import argparse
import csv
import pathlib
import sys

ORDER = ("tt", "slow", "fast", "fast_low", "res_high_hbt_low", "res_low_hbt_high")


def tables(folder):
    found = {}
    for path in sorted(pathlib.Path(folder).glob("**/optable/*/optable.csv")):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            sys.exit(f"operating_points: {path} is empty")
        found[path.parent.name] = rows
    if not found:
        sys.exit(f"operating_points: no optable.csv under {folder}")
    return found


def document(found, run):
    lines = [
        "Operating points",
        "================",
        "",
        f"Written by ``doc/operating_points.py`` from the ``optable`` bench of {run} (schematic, each",
        "corner's own start-up state). Margin is Vds - Vdsat; the power-down switch xmpd is off in use.",
        "Overdrive is Vgs - Vth as the kit's PSP model reports them.",
        "",
    ]
    for corner in sorted(found, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name)):
        title = f"Corner {corner}"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Device", "     - Region", "     - Ids (uA)", "     - Overdrive (mV)",
                  "     - Vds (V)", "     - Margin (mV)"]
        for row in found[corner]:
            lines += [f"   * - {row['device']}", f"     - {row['region']}",
                      f"     - {float(row['ids_ua']):.3f}", f"     - {float(row['overdrive_mv']):.0f}",
                      f"     - {float(row['vds_v']):.3f}", f"     - {float(row['margin_mv']):.0f}"]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/crossings")
    parser.add_argument("--run", default="signoff run signoff/crossings.toml")
    parser.add_argument("--out", default="doc/operating_points.rst")
    arguments = parser.parse_args()
    pathlib.Path(arguments.out).write_text(document(tables(arguments.folder), arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
