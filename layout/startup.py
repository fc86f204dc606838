#!/usr/bin/env python3
"""Start-up cell, placed and wired from the kit's device cells."""
import math
import pathlib
import sys

from capacitors import unit_name
from core import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, NWELL, PSD, LayoutError, box, draw_and_write,
                  gdstk, pin, shapes)
from reference import Channel, capacitor, extent, turned, via_stack

NETLIST = pathlib.Path(__file__).resolve().parents[1] / "analog" / "startup.sp"
NSD = (7, 0)
SALBLOCK = (28, 0)

PORTS = ["en", "pbf", "pbp", "vref", "ready", "vdd", "vss"]

# the diode and its copies stay together, the diode in the middle
NREF_GROUP = ["xmls", "xmhs", "xmfs", "xmd", "xmpr", "xmref", "xfld", "xfhd", "xvgd", "xmgs"]
STUB_CLEARANCE = 0.6
GAP = 0.45
# a tie pad at the channel side of a row every so often, as the far ties alone leave
# the near ends of the long devices more than the 20 um of LU.a and LU.b away
TIE_SPACING = 12.0
UNIT_PITCH = 0.9
SUPPLY = {"pmos": "vdd", "nmos": "vss"}


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value * 200) / 200


def cell_name(kind, width, length):
    """Device cell of one size, named as kit.py names it."""
    return f"{kind}_{width}_{length}".replace(".", "p").replace("u", "")


def read_netlist(text=None):
    """Transistors, resistors and capacitors of the startup subcircuit, in netlist order.

    Transistors are (name, kind, drain, gate, source, cell), resistors (name, a, b) and
    capacitors (name, top plate, bottom plate, side).
    """
    text = NETLIST.read_text() if text is None else text
    transistors, resistors, capacitors = [], [], []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = model[-4:]
            drain, gate, source, bulk = nodes
            if bulk != SUPPLY[kind]:
                raise LayoutError(f"startup: {words[0]} has its bulk on {bulk}")
            transistors.append((words[0], kind, drain, gate, source, cell_name(kind, sizes["w"], sizes["l"])))
        elif model == "rhigh":
            if nodes[2] != "vss" or (sizes["w"], sizes["l"]) != ("0.5u", "150u"):
                raise LayoutError(f"startup: unexpected resistor {words[0]}")
            resistors.append((words[0], nodes[0], nodes[1]))
        elif model == "cap_cmim":
            if sizes["w"] != sizes["l"]:
                raise LayoutError(f"startup: {words[0]} is not square")
            capacitors.append((words[0], nodes[0], nodes[1], float(sizes["w"].rstrip("u"))))
        else:
            raise LayoutError(f"startup: unknown model {model} in {words[0]}")
    return transistors, resistors, capacitors


def string_nets(resistors, start):
    """Nodes along a series string of resistors from start, one more than there are units."""
    nets = [start]
    left = list(resistors)
    while left:
        unit = next((unit for unit in left if nets[-1] in unit[1:]), None)
        if unit is None:
            raise LayoutError(f"startup: the string breaks after {nets[-1]}")
        left.remove(unit)
        nets.append(unit[2] if unit[1] == nets[-1] else unit[1])
    return nets


# transistors

def gate_tab(cell, reference):
    """Poly neck and contact to the left of a turned transistor's gate. Returns the contact's centre."""
    gx0, gy0, _, gy1 = extent(reference, GATPOLY)
    x = snap(gx0 - 0.35)
    y = snap((gy0 + gy1) / 2)
    neck = min(0.3, gy1 - gy0) / 2
    box(cell, GATPOLY, x, y - neck, gx0 + 0.01, y + neck)
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    return x, y


def left_reach(device):
    """How far the gate contact's Metal1 lies left of the active of a turned device."""
    probe = gdstk.Reference(device, (0, 0), rotation=math.pi / 2)
    return extent(probe, ACTIV)[0] - (extent(probe, GATPOLY)[0] - 0.35) + 0.13


def transistor(cell, device, x, y, facing, supply_far):
    """A turned transistor with its terminals brought towards the channel.

    Facing down it stands on y above the channel, facing up it hangs from y below it. Gate and
    near end come out on the channel side; the far end goes to the supply tie when supply_far,
    and otherwise comes round the right side. Returns the active's edges and the points, each
    (x, y) where a stub to the channel starts.
    """
    geometry = turned(cell, device, x, y, facing)
    reference = cell.references[-1]
    x0, x1 = geometry["x0"], geometry["x1"]
    near, far = geometry["near"], geometry["far"]
    centre = snap((x0 + x1) / 2)
    near_y = near[1][1] if facing == "down" else near[0][1]
    far_y = far[0][1] if facing == "down" else far[1][1]
    gate_x, gate_y = gate_tab(cell, reference)
    points = {"gate": (gate_x, gate_y), "near": (centre, near_y)}
    if not supply_far:
        right = snap(max(x1 + 0.4, centre + STUB_CLEARANCE))
        box(cell, METAL1, far[1][0] - 0.1, far[0][1], right + 0.13, far[1][1])
        points["far"] = (right, (far[0][1] + far[1][1]) / 2)
    geometry.update(centre=centre, far_y=far_y)
    geometry["right"] = points["far"][0] + 0.13 if "far" in points else max(x1, centre + 0.25)
    return geometry, points


def pmos_row(cell, devices, transistors, channel, y):
    """Pmos devices standing on y above the channel, under one well with its tie along the top."""
    x = 0.0
    tops = []
    right = 0.0
    last_tie = -TIE_SPACING
    for _, _, drain, gate, source, kind in transistors:
        if x - last_tie >= TIE_SPACING:
            cell.add(gdstk.Reference(devices["ntap_pad"], (x, y)))
            channel.from_above("vdd", x + 0.5, y + 0.5)
            last_tie = x
            x += 1.0 + GAP
        device = devices[kind]
        x = snap(x + left_reach(device))
        far_net, near_net = (source, drain) if source == "vdd" or drain != "vdd" else (drain, source)
        geometry, points = transistor(cell, device, x, y, "down", far_net == "vdd")
        channel.from_above(gate, *points["gate"])
        channel.from_above(near_net, *points["near"])
        if "far" in points:
            channel.from_above(far_net, *points["far"])
        else:
            tops.append((geometry["centre"], geometry["far_y"]))
        right = geometry["right"]
        x = right + GAP
    row_top = max(reference.bounding_box()[1][1] for reference in cell.references)

    # well tie along the top, vdd ends up to it
    tie_y = row_top + 0.8
    rail_y, end = tie_strips(cell, devices["ntap_strip"], -1.5, right + 1.0, tie_y, "up")
    for centre, far_y in tops:
        box(cell, METAL1, centre - 0.25, far_y, centre + 0.25, rail_y)
    box(cell, METAL1, -1.63, y - 0.6, -1.37, rail_y)
    channel.from_above("vdd", -1.5, y - 0.6)
    box(cell, NWELL, -2.2, y - 0.9, end + 0.5, tie_y + 1.3)


def nmos_row(cell, devices, transistors, channel, y):
    """Nmos devices hanging from y below the channel over one substrate tie. Returns the tie's right end."""
    depth = max(extent(gdstk.Reference(devices[kind], (0, 0)), ACTIV)[2] for *_, kind in transistors)
    tie_y = y - depth - 0.6 - 1.2
    stack_y = y + 0.35
    x = 0.0
    bottoms = []
    right = 0.0
    last_tie = -TIE_SPACING
    for _, _, drain, gate, source, kind in transistors:
        if x - last_tie >= TIE_SPACING:
            cell.add(gdstk.Reference(devices["ptap_pad"], (x, y - 1.0)))
            box(cell, METAL1, x + 0.37, y - 0.5, x + 0.63, stack_y)
            via_stack(cell, x + 0.5, stack_y)
            channel.from_below("vss", x + 0.5, stack_y)
            last_tie = x
            x += 1.0 + GAP
        device = devices[kind]
        x = snap(x + left_reach(device))
        far_net, near_net = (source, drain) if source == "vss" or drain != "vss" else (drain, source)
        geometry, points = transistor(cell, device, x, y, "up", far_net == "vss")
        if "far" not in points:
            bottoms.append((geometry["centre"], geometry["far_y"]))
        for key, net in (("gate", gate), ("near", near_net), ("far", far_net)):
            if key not in points:
                continue
            px, py = points[key]
            box(cell, METAL1, px - 0.13, py - 0.13, px + 0.13, stack_y)
            via_stack(cell, px, stack_y)
            channel.from_below(net, px, stack_y)
        right = geometry["right"]
        x = right + GAP

    # substrate tie along the bottom, vss ends down to it
    rail_y, end = tie_strips(cell, devices["ptap_strip"], -1.5, right + 1.0, tie_y, "down")
    for centre, far_y in bottoms:
        box(cell, METAL1, centre - 0.25, rail_y, centre + 0.25, far_y)
    box(cell, METAL1, -1.63, rail_y, -1.37, stack_y)
    via_stack(cell, -1.5, stack_y)
    channel.from_below("vss", -1.5, stack_y)
    return end


def tie_strips(cell, strip, left, right, y, facing):
    """Whole tie strips lying from left past right, their inner edge on y.

    Returns the Metal1 rail's centre and the strips' right end.
    """
    probe = gdstk.Reference(strip, (0, 0), rotation=-math.pi / 2)
    ax0, ay0, ax1, ay1 = extent(probe, ACTIV)
    edge = ay0 if facing == "up" else ay1
    x = left
    while x < right:
        cell.add(gdstk.Reference(strip, (x - ax0, y - edge), rotation=-math.pi / 2))
        x += ax1 - ax0
    centre = y + (0.5 if facing == "up" else -0.5)
    box(cell, METAL1, left, centre - 0.42, x, centre + 0.42)
    return centre, x


# resistor arrays

def resistor_array(cell, unit, left, head_y, nets, exposed, channel):
    """A string of rhigh units hanging from head_y, a dummy on vss at each end.

    nets runs along the string, unit k between nets[k] and nets[k + 1]; the first unit starts at its
    top head. Nets in exposed come up to the channel, from the bottom heads in Metal3 over their unit.
    Returns the array's right edge.
    """
    heads = shapes(unit, METAL1)
    (hx0, by0), (hx1, by1) = heads[0]
    (_, ty0), (_, ty1) = heads[1]
    origin_y = head_y - (ty0 + ty1) / 2
    bottom_y = origin_y + (by0 + by1) / 2
    count = len(nets) + 1

    def head_x(index):
        return snap(left + index * UNIT_PITCH + (hx0 + hx1) / 2)

    for index in range(count):
        cell.add(gdstk.Reference(unit, (left + index * UNIT_PITCH, origin_y)))

    # implants and blocks in one piece, as the unit pitch leaves gaps under their spacing rules
    for layer in (NSD, PSD, SALBLOCK, EXTBLOCK):
        found = shapes(unit, layer)
        x0, y0 = min(b[0][0] for b in found), min(b[0][1] for b in found)
        x1, y1 = max(b[1][0] for b in found), max(b[1][1] for b in found)
        box(cell, layer, left + x0, origin_y + y0, left + (count - 1) * UNIT_PITCH + x1, origin_y + y1)

    for index in (0, count - 1):
        via_stack(cell, head_x(index), head_y)
        via_stack(cell, head_x(index), bottom_y)
        channel.from_below("vss", head_x(index), bottom_y)
    for step, net in enumerate(nets):
        # node k joins units k - 1 and k, at the top for even k
        column = 1 + step
        y = head_y if step % 2 == 0 else bottom_y
        if 0 < step < len(nets) - 1:
            box(cell, METAL1, left + (column - 1) * UNIT_PITCH + hx0, y - 0.15, left + column * UNIT_PITCH + hx1, y + 0.15)
        elif step == len(nets) - 1:
            column -= 1
        if net in exposed:
            via_stack(cell, head_x(column), y)
            channel.from_below(net, head_x(column), y)
    return left + (count - 1) * UNIT_PITCH + hx1


# the cell

def draw_startup(devices, text=None):
    transistors, resistors, capacitors = read_netlist(text)
    cell = gdstk.Cell("startup")

    by_name = {entry[0]: entry for entry in transistors}
    pmos = [entry for entry in transistors if entry[1] == "pmos"]
    group = [by_name[name] for name in NREF_GROUP]
    nmos = [entry for entry in transistors if entry[1] == "nmos" and entry[0] not in NREF_GROUP] + group

    window = [unit for unit in resistors if unit[0].startswith("xrw")]
    divider = [unit for unit in resistors if unit[0].startswith("xrd")]
    window_nets = string_nets(window, "rtop")
    divider_nets = string_nets(divider, "vss")
    exposed = {"rtop", "nref", "vss", "dv", "dtop"}

    nets = {"vss"}
    for _, _, drain, gate, source, _ in transistors:
        nets.update((drain, gate, source))
    for _, top, bottom, _ in capacitors:
        nets.update((top, bottom))
    nets.update(exposed)
    order = ["vss"] + sorted(nets - {"vss", "vdd"}) + ["vdd"]
    channel = Channel(order)

    pmos_row(cell, devices, pmos, channel, channel.top + 1.5)
    nmos_top = -2.5
    nmos_right = nmos_row(cell, devices, nmos, channel, nmos_top)

    # window next to the diode, then the divider
    unit = devices["rhigh_unit"]
    window_left = snap(nmos_right + 3.0)
    window_right = resistor_array(cell, unit, window_left, nmos_top - 0.5, window_nets, exposed, channel)
    resistor_array(cell, unit, snap(window_right + 2.0), nmos_top - 0.5, divider_nets, exposed, channel)

    # capacitors in a column left of the nmos row, their plates reaching the channel past its end
    taken = [x for x, _, _ in channel.below]
    top = nmos_top - 2.0
    for _, top_net, bottom_net, side in capacitors:
        capacitor(cell, devices[unit_name(side)], 1, -4.0 - side, top - side, top_net, bottom_net, "up", channel, taken)
        top -= side + 4.5

    starts = channel.draw(cell)
    for net in PORTS:
        pin(cell, METAL2, *starts[net], net)
    return cell


def main(argv=None):
    return draw_and_write(__doc__, "startup.gds", lambda devices: [draw_startup(devices)], argv)


if __name__ == "__main__":
    sys.exit(main())
