"""MIM capacitors of the reference, read from its netlist and split into units the kit's rules allow."""
import math
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog" / "reference.sp"

# MIM.g allows at most 5625 um2 in one MIM shape, a 75 um square
LARGEST_SIDE = 75.0


def micrometres(text):
    value = re.fullmatch(r"([0-9.]+)u", text)
    if not value:
        raise ValueError(f"capacitors: size {text!r} is not in um")
    return float(value.group(1))


def capacitors(text=None):
    """(name, top plate net, bottom plate net, side of one unit in um, units along each side) of every cap_cmim."""
    text = NETLIST.read_text() if text is None else text
    found = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        width, length = micrometres(sizes["w"]), micrometres(sizes["l"])
        if width != length:
            raise ValueError(f"capacitors: {words[0]} is not square")
        count = math.ceil(width / LARGEST_SIDE - 1e-9)
        found.append((words[0], words[1], words[2], round(width / count, 3), count))
    return found


def unit_name(side):
    return f"cmim_{side:g}".replace(".", "p")
