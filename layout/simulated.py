"""The drawn core's netlist for simulation: Magic's extraction without its shorted npn dummies, and
with the schematic's self-heating setting on every npn13G2."""
import argparse
import pathlib
import sys

# the kit's npn13G2 has no dc solution with every terminal on one net (its vbic model gives nan or
# an emitter current that flips sign at every newton step), so a dummy shorted to vss voids every
# operating point of the core. such a device carries no current and its capacitances sit between
# one net and itself, so leaving it out changes nothing else
NPN = "npn13g2"
# the schematic turns self-heating off (it is nil at 40 na a unit), and an extraction carries no
# model switch, so the kit's default would turn it back on
SELF_HEATING_OFF = "selft=0"


class NetlistError(Exception):
    pass


def terminals(fields):
    """Nets of an instance line, up to its model name."""
    for position, field in enumerate(fields):
        if "=" in field:
            return fields[1:position - 1], fields[position - 1]
    return fields[1:-1], fields[-1]


def shorted_npn(line):
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return False
    nets, model = terminals(fields)
    return model.lower() == NPN and len(nets) == 4 and len(set(nets)) == 1


def with_schematic_settings(line):
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return line
    _, model = terminals(fields)
    if model.lower() != NPN or any(field.lower().startswith("selft=") for field in fields):
        return line
    return f"{line} {SELF_HEATING_OFF}"


def without_dummies(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt ") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continued lines are not read")
    kept = [with_schematic_settings(line) for line in lines if not shorted_npn(line)]
    dropped = len(lines) - len(kept)
    if not any(NPN in line.lower() for line in kept):
        raise NetlistError("no npn13G2 left")
    header = [f"* written by layout/simulated.py from Magic's extraction, {dropped} shorted npn13G2 dummies left out,"
              f" {SELF_HEATING_OFF} on the others as in the schematic"]
    return "\n".join(header + kept) + "\n", dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args()
    try:
        text, dropped = without_dummies(arguments.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"simulated: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"simulated: {dropped} shorted npn13G2 dummies left out of {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
