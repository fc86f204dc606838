#!/usr/bin/env python3
"""Core cell: the drawn reference, start-up, resistor array and tap tree, placed and wired."""
import argparse
import math
import pathlib
import sys

from core import METAL1, METAL2, METAL3, VIA1, VIA2, LayoutError, box, cut, gdstk, pin, write_cells
from reference import METAL4, VIA3

METALS = [METAL1, METAL2, METAL3, METAL4]
VIAS = [VIA1, VIA2, VIA3]
WIDTH = 0.3
PITCH = 0.8
CLEARANCE = 0.6

# gap between the left column and the reference, one Metal4 riser a net
RISERS = ["vss", "vdd", "en", "pbf", "pbp", "vref", "t0", "na", "nb", "nbq"]
GAP = 1.5
# the ladder's own vss rails are the hub for vss
LADDER_VSS_Y = 20.0
# nb and nbq leave the ladder's lower left corner under it
UNDER_LADDER = {"nb": -3.0, "nbq": -3.8}
TREE_NETS = [f"t{index}" for index in range(16)]
CORE_PORTS = ["en", "code0", "code1", "code2", "code3", "tap", "vref", "pbp", "pbf", "vgo", "ready", "vdd", "vss"]


class Block:
    """A drawn cell placed once, with its port labels moved into core coordinates."""

    def __init__(self, cell, origin=(0.0, 0.0), mirrored=False):
        self.cell = cell
        self.mirrored = mirrored
        self.labels = {}
        for label in self.cell.labels:
            self.labels.setdefault(label.text, (label.origin, (label.layer, 0)))
        self.move(origin)

    def move(self, origin):
        self.origin = origin

    def at(self, x, y):
        ox, oy = self.origin
        return (ox - x if self.mirrored else ox + x), oy + y

    def port(self, name):
        if name not in self.labels:
            raise LayoutError(f"{self.cell.name}: no label {name}")
        (x, y), layer = self.labels[name]
        return (*self.at(x, y), layer)

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        return min(ax, bx), ay, max(ax, bx), by

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.cell, self.origin, rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, self.origin)


def stack(cell, x, y, low, high):
    """Vias from Metal low up to Metal high at one point, each metal between with a pad of its minimum area.

    Metal2 pads lie along x, so that they fit between tracks 0.6 um apart; the others stand along y.
    """
    for level in range(low, high + 1):
        if level == 2:
            box(cell, METAL2, x - 0.26, y - 0.15, x + 0.26, y + 0.15)
        elif level > 2:
            box(cell, METALS[level - 1], x - 0.15, y - 0.26, x + 0.15, y + 0.26)
        if level < high:
            cut(cell, VIAS[level - 1], x, y)


def horizontal(cell, layer, x0, x1, y):
    box(cell, layer, min(x0, x1) - WIDTH / 2, y - WIDTH / 2, max(x0, x1) + WIDTH / 2, y + WIDTH / 2)


def vertical(cell, layer, x, y0, y1):
    box(cell, layer, x - WIDTH / 2, min(y0, y1) - WIDTH / 2, x + WIDTH / 2, max(y0, y1) + WIDTH / 2)


def tree_offset(ladder_x, tree_x, fixed, start, end, step=0.05):
    """Shift of the tap tree that keeps the risers of different nets a clearance apart.

    ladder_x and tree_x map nets to riser x (tree_x before the shift), fixed maps other
    risers' x, already in core coordinates. Returns the first shift from start to end
    with the widest margin over the clearance.
    """
    best, margin = None, -1.0
    shift = start
    while shift <= end + 1e-9:
        risers = [(x, net) for net, x in ladder_x.items()]
        risers += [(x + shift, net) for net, x in tree_x.items()]
        risers += [(x, net) for net, x in fixed.items()]
        closest = min((abs(a - b) for (a, net_a), (b, net_b) in
                       ((first, second) for index, first in enumerate(risers) for second in risers[index + 1:])
                       if net_a != net_b), default=math.inf)
        if closest >= CLEARANCE and closest - CLEARANCE > margin + 1e-9:
            best, margin = round(shift, 3), closest - CLEARANCE
            if margin >= 0.3:
                break
        shift += step
    if best is None:
        raise LayoutError("assembly: no shift of the tap tree keeps its risers apart")
    return best


def read_blocks(folder, names):
    """Top cells of the drawn blocks, in one library so that every device cell is held once."""
    library = gdstk.Library()
    for name in names:
        found = gdstk.read_gds(pathlib.Path(folder) / f"{name}.gds")
        tops = found.top_level()
        if [top.name for top in tops] != [name]:
            raise LayoutError(f"{name}.gds: top cells {[top.name for top in tops]}")
        library.replace(*found.cells)
    return {cell.name: cell for cell in library.cells}


def assemble(folder):
    cells = read_blocks(folder, ["ladder", "reference", "startup", "tap_tree"])
    ladder = Block(cells["ladder"])
    reference = Block(cells["reference"])
    startup = Block(cells["startup"], mirrored=True)
    tree = Block(cells["tap_tree"])
    cell = gdstk.Cell("core")

    # gap right of the ladder and of the mirrored start-up
    lx0, ly0, lx1, ly1 = ladder.bounds()
    riser_x = {net: lx1 + GAP + PITCH * index for index, net in enumerate(RISERS)}
    gap_right = riser_x[RISERS[-1]] + GAP

    # reference beside the ladder, its channel level with the ladder's ports
    rx0, _, _, _ = reference.bounds()
    reference.move((gap_right - rx0, 40.0))

    # start-up mirrored under the ladder, its ports facing the gap
    _, sy0, sx1, sy1 = startup.bounds()
    startup.move((lx1 - sx1, min(UNDER_LADDER.values()) - 2.2 - sy1))

    # tap tree above the ladder, over one Metal4 track a tap
    track_y = {net: ly1 + 1.0 + PITCH * index for index, net in enumerate(TREE_NETS)}
    supply_y = track_y[TREE_NETS[-1]] + 1.0
    _, ty0, _, _ = tree.bounds()
    tree.move((0.0, supply_y + 1.0 - ty0))
    pads_y = tree.origin[1] + 0.22
    ladder_x = {net: ladder.port(net)[0] for net in TREE_NETS}
    tree_x = {net: tree.labels[net][0][0] for net in TREE_NETS}
    supplies = {"vss": tree.labels["vss"][0][0] - 2.9, "vdd": tree.labels["vdd"][0][0]}
    shift = tree_offset(ladder_x, {**tree_x, **supplies}, {}, 0.0, lx1 - max(tree_x.values()))
    tree.move((shift, tree.origin[1]))

    for block in (ladder, reference, startup, tree):
        cell.add(block.reference())

    # taps, ladder heads up on Metal3 and tree bars down on Metal3, joined on Metal4
    for net in TREE_NETS:
        x, y, _ = ladder.port(net)
        top_x = tree.at(*tree.labels[net][0])[0]
        stack(cell, x, y, 1, 3)
        vertical(cell, METAL3, x, y, track_y[net])
        stack(cell, top_x, pads_y, 1, 3)
        vertical(cell, METAL3, top_x, pads_y, track_y[net])
        # ends closer than a via would overlap as one cut of the wrong size, so they share one
        for end in ((x, top_x) if abs(x - top_x) >= CLEARANCE else (x,)):
            stack(cell, end, track_y[net], 3, 4)
        horizontal(cell, METAL4, x, top_x, track_y[net])

    # tree supplies, vss down to the ladder's top rail and vdd along the channel to its riser
    vss_x = tree.at(supplies["vss"], 0)[0]
    vss_rail_y = tree.port("vss")[1]
    stack(cell, vss_x, vss_rail_y, 2, 3)
    vertical(cell, METAL3, vss_x, vss_rail_y, ly1 - 0.3)
    stack(cell, vss_x, ly1 - 0.3, 2, 3)
    vdd_x, vdd_rail_y, _ = tree.port("vdd")
    stack(cell, vdd_x, vdd_rail_y, 2, 3)
    vertical(cell, METAL3, vdd_x, vdd_rail_y, supply_y)
    stack(cell, vdd_x, supply_y, 2, 3)
    horizontal(cell, METAL2, vdd_x, riser_x["vdd"], supply_y)
    stack(cell, riser_x["vdd"], supply_y, 2, 4)

    # ladder ports on the right, straight out on Metal3
    reach = {"vdd": [supply_y]}
    for net in ("vref", "na", "t0"):
        x, y, _ = ladder.port(net)
        if net != "t0":
            stack(cell, x, y, 1, 3)
        horizontal(cell, METAL3, x, riser_x[net], y)
        stack(cell, riser_x[net], y, 3, 4)
        reach.setdefault(net, []).append(y)
    for net, y in UNDER_LADDER.items():
        x, head_y, _ = ladder.port(net)
        stack(cell, x, head_y, 1, 3)
        vertical(cell, METAL3, x, head_y, y)
        horizontal(cell, METAL3, x, riser_x[net], y)
        stack(cell, riser_x[net], y, 3, 4)
        reach.setdefault(net, []).append(y)
    horizontal(cell, METAL2, lx1 - 0.6, riser_x["vss"], LADDER_VSS_Y)
    stack(cell, riser_x["vss"], LADDER_VSS_Y, 2, 4)
    reach["vss"] = [LADDER_VSS_Y]

    # reference and start-up tracks carried on in Metal2 to the risers
    for block, names in ((reference, ["vss", "vdd", "en", "pbf", "pbp", "vref", "na", "nb", "nbq"]),
                         (startup, ["vss", "vdd", "en", "pbf", "pbp", "vref"])):
        for net in names:
            x, y, layer = block.port(net)
            if layer != METAL2:
                raise LayoutError(f"{block.cell.name}: {net} is not on Metal2")
            horizontal(cell, METAL2, x, riser_x[net], y)
            stack(cell, riser_x[net], y, 2, 4)
            reach.setdefault(net, []).append(y)
    x, y, _ = reference.port("ltop")
    horizontal(cell, METAL2, x, riser_x["t0"], y)
    stack(cell, riser_x["t0"], y, 2, 4)
    reach["t0"].append(y)

    for net, ys in reach.items():
        if len(ys) < 2:
            raise LayoutError(f"assembly: {net} reaches its riser once")
        vertical(cell, METAL4, riser_x[net], min(ys), max(ys))

    # core ports
    for net in ("vss", "vdd", "en", "pbf", "pbp", "vref"):
        pin(cell, METAL4, riser_x[net], reach[net][0], net)
    for block, net in ((tree, "code0"), (tree, "code1"), (tree, "code2"), (tree, "code3"), (tree, "tap"),
                       (reference, "vgo"), (startup, "ready")):
        x, y, layer = block.port(net)
        pin(cell, layer, x, y, net)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of the drawn cells, where core.gds is written")
    args = parser.parse_args(argv)
    try:
        cell = assemble(args.folder)
    except LayoutError as error:
        sys.exit(f"layout: {error}")
    write_cells([cell], args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
