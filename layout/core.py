#!/usr/bin/env python3
"""Resistor array (ladder) and tap tree of the core, placed and wired from the kit's device cells."""
import argparse
import math
import pathlib
import sys

try:
    import gdstk
except ImportError:
    sys.exit("layout: gdstk is missing, run make deps")

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import ladder as sizing  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICKGATEOX = (44, 0)
EXTBLOCK = (111, 0)
PIN = 2

VIA = 0.19
RAIL = 0.3


class LayoutError(RuntimeError):
    pass


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pin(cell, layer, x, y, name):
    box(cell, (layer[0], PIN), x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=PIN))


def shapes(cell, layer):
    """Bounding boxes of a device cell's shapes on one layer, lowest and leftmost first."""
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return sorted(found, key=lambda b: (round(b[0][1], 3), round(b[0][0], 3)))


def centre(bounds):
    (x0, y0), (x1, y1) = bounds
    return (x0 + x1) / 2, (y0 + y1) / 2


class Mos:
    """Contact and gate positions of a one-finger transistor cell."""

    def __init__(self, cell):
        self.cell = cell
        contacts = sorted(shapes(cell, CONT), key=lambda b: b[0][0])
        if len(contacts) != 2:
            raise LayoutError(f"{cell.name}: {len(contacts)} contacts, two expected")
        self.left = centre(contacts[0])[0]
        self.right = centre(contacts[1])[0]
        gates = shapes(cell, GATPOLY)
        self.gate_x0 = min(b[0][0] for b in gates)
        self.gate_x1 = max(b[1][0] for b in gates)
        self.gate_y0 = min(b[0][1] for b in gates)
        self.gate_y1 = max(b[1][1] for b in gates)
        self.top = max(b[1][1] for b in shapes(cell, ACTIV))

    def gate_contact(self, cell, x, y, above, rail_y):
        """Poly head with one contact beyond the active area, and a Metal1 stub to a Metal2 rail."""
        gate = x + (self.gate_x0 + self.gate_x1) / 2
        if above:
            contact_y = y + self.top + 0.34
            box(cell, GATPOLY, x + self.gate_x0, y + self.gate_y1 - 0.01, x + self.gate_x1, contact_y)
        else:
            contact_y = y - 0.34
            box(cell, GATPOLY, x + self.gate_x0, y + self.gate_y0 + 0.01, x + self.gate_x1, contact_y)
        box(cell, GATPOLY, gate - 0.15, contact_y - 0.15, gate + 0.15, contact_y + 0.15)
        box(cell, CONT, gate - 0.08, contact_y - 0.08, gate + 0.08, contact_y + 0.08)
        box(cell, METAL1, gate - 0.13, contact_y - 0.13 * (1 if above else -1),
            gate + 0.13, rail_y + 0.15 * (1 if above else -1))
        cut(cell, VIA1, gate, rail_y)


# resistor array

UNIT_PITCH = 0.9
ROW_PITCH = 43.0
ROWS = 3


def ladder_units():
    """(a, b) nodes of every unit in the ladder subcircuit, as sizing/ladder.py writes it."""
    units = []
    for line in sizing.build().splitlines():
        if not line.startswith("xr"):
            continue
        _, a, b, bulk, model, width, length = line.split()[:7]
        if (bulk, model, width, length) != ("vss", "rppd", f"w={sizing.UNIT_W}", f"l={sizing.UNIT_L}"):
            raise LayoutError(f"ladder: unexpected unit {line!r}")
        units.append((a, b))
    return units


def ladder_ports():
    for line in sizing.build().splitlines():
        if line.startswith(".subckt ladder"):
            return line.split()[2:]
    raise LayoutError("ladder: no .subckt line")


def chain(units):
    """Runs of units that share nodes, joined end to end wherever two runs share an end node."""
    runs = [[units[0]]]
    for unit in units[1:]:
        if set(unit) & set(runs[-1][-1]):
            runs[-1].append(unit)
        else:
            runs.append([unit])

    def flipped(run):
        return [(b, a) for a, b in reversed(run)]

    def ends(run):
        return {run[0][0], run[-1][1]}

    order = []
    remaining = runs
    while remaining:
        tail = order[-1][-1][1] if order else None
        match = next((run for run in remaining if tail in ends(run)), None)
        if match is None:
            match = remaining[0]
            others = set().union(*(ends(run) for run in remaining[1:])) if remaining[1:] else set()
            if match[-1][1] not in others and match[0][0] in others:
                match = flipped(match)
            remaining = remaining[1:]
        else:
            remaining = [run for run in remaining if run is not match]
            if match[0][0] != tail:
                match = flipped(match)
        order.append(match)
    return [unit for run in order for unit in run]


def check_sequence(sequence):
    """Every node but vss must sit on neighbouring units, as the straps join only neighbours."""
    for net in sorted({node for unit in sequence for node in unit} - {"vss"}):
        places = [index for index, unit in enumerate(sequence) if net in unit]
        if places[-1] - places[0] + 1 != len(places):
            raise LayoutError(f"ladder: the units on {net} are not side by side")


def orient(sequence, columns):
    """(bottom, top) node of each unit, so that units sharing a node hold it on the same side."""
    sides = []
    for index, (a, b) in enumerate(sequence):
        if not sides:
            sides.append((a, b))
            continue
        below, above = sides[-1]
        if index % columns == 0:
            bottom = above if above in (a, b) else below if below in (a, b) else a
        elif below in (a, b):
            bottom = below
        elif above in (a, b):
            bottom = b if a == above else a
        else:
            bottom = a
        sides.append((bottom, b if bottom == a else a))
    return sides


def draw_ladder(devices):
    unit = devices["rppd_unit"]
    heads = shapes(unit, METAL1)
    if len(heads) != 2:
        raise LayoutError(f"rppd_unit: {len(heads)} Metal1 heads, two expected")
    (hx0, by0), (hx1, by1) = heads[0]
    (_, ty0), (_, ty1) = heads[1]
    head_y = {"bottom": (by0 + by1) / 2, "top": (ty0 + ty1) / 2}
    head_x = (hx0 + hx1) / 2
    half = (hx1 - hx0) / 2

    sequence = chain(ladder_units())
    check_sequence(sequence)
    columns = math.ceil(len(sequence) / ROWS)
    sides = orient(sequence, columns)

    cell = gdstk.Cell("ladder")
    grid = {}
    for row in range(ROWS):
        for column in range(columns + 2):
            grid[row, column] = ("vss", "vss")
    for index, nodes in enumerate(sides):
        row, step = divmod(index, columns)
        grid[row, 1 + (step if row % 2 == 0 else columns - 1 - step)] = nodes
    slots = {}
    for index in range(len(sides)):
        row, step = divmod(index, columns)
        slots[index] = (row, 1 + (step if row % 2 == 0 else columns - 1 - step))

    def x_of(column):
        return column * UNIT_PITCH

    def y_of(row):
        return row * ROW_PITCH

    for (row, column) in grid:
        cell.add(gdstk.Reference(unit, (x_of(column), y_of(row))))

    # implant and extraction marker in one piece along each row, as the unit pitch leaves
    # slots narrower than their spacing rules
    for layer in (PSD, EXTBLOCK):
        found = shapes(unit, layer)
        x0, y0 = min(b[0][0] for b in found), min(b[0][1] for b in found)
        x1, y1 = max(b[1][0] for b in found), max(b[1][1] for b in found)
        for row in range(ROWS):
            box(cell, layer, x_of(0) + x0, y_of(row) + y0, x_of(columns + 1) + x1, y_of(row) + y1)

    # straps along each row edge, one per run of equal nodes
    for row in range(ROWS):
        for side, which in (("bottom", 0), ("top", 1)):
            column = 0
            while column < columns + 2:
                net = grid[row, column][which]
                last = column
                while last + 1 < columns + 2 and grid[row, last + 1][which] == net:
                    last += 1
                y = y_of(row) + head_y[side]
                box(cell, METAL1, x_of(column) + hx0, y - 0.15, x_of(last) + hx1, y + 0.15)
                column = last + 1

    # row ends, facing heads in Metal1 and other shared nodes in Metal3 over the units
    for index in range(columns, len(sides), columns):
        (row, column), (next_row, _) = slots[index - 1], slots[index]
        x = x_of(column) + head_x
        before, after = sides[index - 1], sides[index]
        for net in set(before) & set(after):
            start = y_of(row) + head_y["top" if before[1] == net else "bottom"]
            end = y_of(next_row) + head_y["bottom" if after[0] == net else "top"]
            if before[1] == net and after[0] == net:
                box(cell, METAL1, x - half, start, x + half, end)
                continue
            for y in (start, end):
                cut(cell, VIA1, x, y)
                box(cell, METAL2, x - half, y - 0.25, x + half, y + 0.25)
                cut(cell, VIA2, x, y)
            box(cell, METAL3, x - 0.2, start - 0.2, x + 0.2, end + 0.2)

    # vss rails between the rows and at both sides, over substrate ties
    left = x_of(0) - 2.5
    right = x_of(columns + 1) + 2.5 + (hx1 - hx0)
    gaps = [y_of(row) + (head_y["bottom"] + head_y["top"] - ROW_PITCH) / 2 for row in range(ROWS + 1)]
    gaps[0] = y_of(0) + head_y["bottom"] - 1.4
    gaps[-1] = y_of(ROWS - 1) + head_y["top"] + 1.4
    for y in gaps:
        box(cell, METAL2, left - 0.6, y - 0.3, right + 0.6, y + 0.3)
    strip = devices["ptap_strip"]
    (sx0, sy0), (sx1, sy1) = strip.bounding_box()
    for x in (left, right):
        box(cell, METAL2, x - 0.6, gaps[0] - 0.3, x + 0.6, gaps[-1] + 0.3)
        y = gaps[0] + 1.0
        while y + sy1 - sy0 < gaps[-1] - 0.5:
            cell.add(gdstk.Reference(strip, (x - (sx0 + sx1) / 2, y - sy0)))
            for step in range(1, int(sy1 - sy0)):
                cut(cell, VIA1, x, y + step)
            y += sy1 - sy0 + 1.0
    for (row, column), nodes in grid.items():
        for side, net in zip(("bottom", "top"), nodes):
            if net != "vss":
                continue
            x = x_of(column) + head_x
            y = y_of(row) + head_y[side]
            rail = gaps[row] if side == "bottom" else gaps[row + 1]
            box(cell, METAL1, x - half, y, x + half, rail + 0.25 * (1 if rail > y else -1))
            cut(cell, VIA1, x, rail)

    # ports on the first head of each node
    ports = set(ladder_ports()) - {"vss"}
    labelled = set()
    for (row, column), nodes in sorted(grid.items()):
        for side, net in zip(("bottom", "top"), nodes):
            if net in labelled or net not in ports:
                continue
            labelled.add(net)
            pin(cell, METAL1, x_of(column) + head_x, y_of(row) + head_y[side], net)
    pin(cell, METAL2, left, (gaps[0] + gaps[1]) / 2, "vss")
    missing = ports - labelled
    if missing:
        raise LayoutError(f"ladder: ports with no unit: {sorted(missing)}")
    return cell


# tap tree

LEVELS = 4
CODE_NETS = [name for bit in range(LEVELS) for name in (f"code{bit}", f"code{bit}_b")]
NMOS_Y = 0.0
PMOS_Y = 4.4
VSS_Y = 0.75
TRACK_Y = [1.35, 1.95, 2.55, 3.15]
VDD_Y = 3.75
# the hv pmos switch has its contacts further apart than the nmos below it, so each end jogs here
JOG_Y = PMOS_Y - 0.4
UPPER_Y = [PMOS_Y + 1.3 + 0.6 * index for index in range(len(CODE_NETS))]
LOWER_Y = [NMOS_Y - 1.0 - 0.6 * index for index in range(len(CODE_NETS))]
LINK_PITCH = 0.6
INVERTER_PITCH = 1.6
SWITCH_PITCH = 1.5
TAP_PITCH = 2.6
SWITCHES_BETWEEN_TAPS = 10


def tree_order(level=LEVELS, node=0):
    """Switches in order across the row: (level, input node, output node, 'a' or 'b').

    The two switches into a node sit side by side between the subtrees that feed them, so
    every node spans few columns and the nodes of one level never overlap.
    """
    if level == 0:
        return []
    inputs = [f"n{level - 1}_{2 * node + side}" if level > 1 else f"t{2 * node + side}" for side in (0, 1)]
    output = "tap" if level == LEVELS else f"n{level}_{node}"
    return (tree_order(level - 1, 2 * node)
            + [(level, inputs[0], output, "a"), (level, inputs[1], output, "b")]
            + tree_order(level - 1, 2 * node + 1))


def draw_tap_tree(devices):
    nmos = Mos(devices["nmos_switch"])
    pmos = Mos(devices["pmos_switch"])
    inverter_pmos = Mos(devices["pmos_inverter"])
    cell = gdstk.Cell("tap_tree")

    def rail(nets, name):
        return nets[CODE_NETS.index(name)]

    def bar(x, y0, y1):
        box(cell, METAL1, x - 0.13, y0, x + 0.13, y1)

    links = {name: 0.3 + LINK_PITCH * index for index, name in enumerate(CODE_NETS)}
    x = 0.3 + LINK_PITCH * len(CODE_NETS) + 0.4
    first = x
    pmos_groups = [[x]]

    # inverters for the complements
    for bit in range(LEVELS):
        code = f"code{bit}"
        shift = nmos.right - inverter_pmos.right
        cell.add(gdstk.Reference(nmos.cell, (x, NMOS_Y)))
        cell.add(gdstk.Reference(inverter_pmos.cell, (x + shift, PMOS_Y)))
        nmos.gate_contact(cell, x, NMOS_Y, False, rail(LOWER_Y, code))
        inverter_pmos.gate_contact(cell, x + shift, PMOS_Y, True, rail(UPPER_Y, code))
        drain = x + nmos.right
        bar(drain, NMOS_Y + 0.02, PMOS_Y + 0.28)
        bar(x + nmos.left, NMOS_Y + 0.02, VSS_Y + 0.2)
        cut(cell, VIA1, x + nmos.left, VSS_Y)
        bar(x + shift + inverter_pmos.left, VDD_Y - 0.2, PMOS_Y + 0.28)
        cut(cell, VIA1, x + shift + inverter_pmos.left, VDD_Y)
        cut(cell, VIA1, drain, TRACK_Y[bit])
        box(cell, METAL2, links[code + "_b"] - 0.15, TRACK_Y[bit] - RAIL / 2, drain + 0.15, TRACK_Y[bit] + RAIL / 2)
        cut(cell, VIA1, links[code + "_b"], TRACK_Y[bit])
        x += INVERTER_PITCH
    pmos_groups[-1].append(x - INVERTER_PITCH)

    # well and substrate ties
    taps = []

    def tap_column(x):
        centre_x = x + TAP_PITCH / 2 - 0.3
        for device, y, track in ((devices["ptap_pad"], NMOS_Y - 0.35, VSS_Y), (devices["ntap_pad"], PMOS_Y - 0.35, VDD_Y)):
            cell.add(gdstk.Reference(device, (centre_x - 0.5, y)))
            bar(centre_x, min(y + 0.5, track) - 0.2, max(y + 0.5, track) + 0.2)
            cut(cell, VIA1, centre_x, track)
        taps.append(centre_x)
        return x + TAP_PITCH

    # transmission gates, left input, right output
    terminals = {}
    x = tap_column(x)
    pmos_groups.append([x])
    for index, (level, source, drain, side) in enumerate(tree_order()):
        if index and index % SWITCHES_BETWEEN_TAPS == 0:
            pmos_groups[-1].append(x - SWITCH_PITCH)
            x = tap_column(x)
            pmos_groups.append([x])
        code = f"code{level - 1}"
        inverse = code + "_b"
        cell.add(gdstk.Reference(nmos.cell, (x, NMOS_Y)))
        cell.add(gdstk.Reference(pmos.cell, (x, PMOS_Y)))
        nmos.gate_contact(cell, x, NMOS_Y, False, rail(LOWER_Y, inverse if side == "a" else code))
        pmos.gate_contact(cell, x, PMOS_Y, True, rail(UPPER_Y, code if side == "a" else inverse))
        for net, offset, pmos_offset in ((source, nmos.left, pmos.left), (drain, nmos.right, pmos.right)):
            bar(x + offset, NMOS_Y + 0.02, JOG_Y + 0.13)
            box(cell, METAL1, x + min(offset, pmos_offset) - 0.13, JOG_Y - 0.13, x + max(offset, pmos_offset) + 0.13, JOG_Y + 0.13)
            bar(x + pmos_offset, JOG_Y - 0.13, PMOS_Y + 0.28)
            terminals.setdefault(net, []).append((level if net == drain else level - 1, x + offset))
        x += SWITCH_PITCH
    pmos_groups[-1].append(x - SWITCH_PITCH)
    x = tap_column(x)
    last = x

    # nodes between levels, one Metal2 track per level
    for net, points in terminals.items():
        if net.startswith("t") and net != "tap":
            (_, bar_x), = points
            pin(cell, METAL1, bar_x, (TRACK_Y[0] + TRACK_Y[1]) / 2, net)
            continue
        level = max(level for level, _ in points)
        y = TRACK_Y[level - 1]
        xs = [bar_x for _, bar_x in points]
        box(cell, METAL2, min(xs) - 0.15, y - RAIL / 2, max(xs) + 0.15, y + RAIL / 2)
        for bar_x in xs:
            cut(cell, VIA1, bar_x, y)
        if net == "tap":
            pin(cell, METAL2, sum(xs) / 2, y, "tap")

    # gate rails above and below, joined at the left end
    for index, name in enumerate(CODE_NETS):
        for y in (UPPER_Y[index], LOWER_Y[index]):
            box(cell, METAL2, links[name] - 0.15, y - RAIL / 2, last - 1.0, y + RAIL / 2)
            cut(cell, VIA1, links[name], y)
        bar(links[name], LOWER_Y[index] - 0.2, UPPER_Y[index] + 0.2)
        if not name.endswith("_b"):
            pin(cell, METAL1, links[name], (VSS_Y + VDD_Y) / 2, name)

    # supplies
    for y, name in ((VSS_Y, "vss"), (VDD_Y, "vdd")):
        box(cell, METAL2, first - 0.2, y - RAIL / 2, taps[-1] + 0.15, y + RAIL / 2)
        pin(cell, METAL2, taps[0], y, name)

    # wells and implants
    # the well ties among the hv switches lie under the thick oxide, which asks 0.62 um of well around them
    box(cell, NWELL, first - 0.5, PMOS_Y - 1.0, taps[-1] + 1.0, PMOS_Y + 1.3)
    (_, implant_y0), (implant_x1, implant_y1) = shapes(pmos.cell, PSD)[0]
    for index, (start, end) in enumerate(pmos_groups):
        if index == 0:
            box(cell, PSD, start - 0.18, PMOS_Y - 0.3, end + 1.05, PMOS_Y + 0.6)
        else:
            box(cell, PSD, start - 0.18, PMOS_Y + implant_y0, end + implant_x1, PMOS_Y + implant_y1)
    (oxide_x0, oxide_y0), (oxide_x1, oxide_y1) = shapes(pmos.cell, THICKGATEOX)[0]
    box(cell, THICKGATEOX, pmos_groups[1][0] + oxide_x0, PMOS_Y + oxide_y0, pmos_groups[-1][1] + oxide_x1, PMOS_Y + oxide_y1)
    return cell


def read_devices(path):
    """The kit's device cells that kit.py wrote, by name."""
    return {cell.name: cell for cell in gdstk.read_gds(path).cells}


def write_cells(cells, folder):
    """One GDS a cell, named after it, with the device cells it uses."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(folder / f"{cell.name}.gds")


def draw_and_write(description, written, draw, argv=None):
    """Command line of a layout script: draw(devices) gives the cells written to the out folder."""
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    parser.add_argument("devices", help="GDS of the kit's device cells, from kit.py devices")
    parser.add_argument("out", help=f"folder for {written}")
    args = parser.parse_args(argv)

    devices = read_devices(args.devices)
    try:
        drawn = draw(devices)
    except (LayoutError, KeyError) as error:
        sys.exit(f"layout: {error}")
    write_cells(drawn, args.out)
    return 0


def main(argv=None):
    return draw_and_write(__doc__, "ladder.gds and tap_tree.gds",
                          lambda devices: [draw_ladder(devices), draw_tap_tree(devices)], argv)


if __name__ == "__main__":
    sys.exit(main())
