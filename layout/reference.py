#!/usr/bin/env python3
"""Reference cell with its OTA, placed and wired from the kit's device cells."""
import math
import os
import sys

from capacitors import capacitors, unit_name
from core import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2,
                  LayoutError, box, cut, draw_and_write, gdstk, pin, read_devices, shapes)

VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

FIXED_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

PORTS = ["en", "na", "nb", "nbq", "vref", "ltop", "vgo", "pbf", "pbp", "vdd", "vss"]

TRACK_PITCH = 0.6
STUB = 0.26
STUB_PITCH = 0.5
PAD_HEIGHT = 0.52


# wiring channel

class Channel:
    """One Metal2 track per net. Devices above reach it on Metal1 (Metal4 from the capacitors), devices below on Metal3."""

    def __init__(self, nets):
        self.nets = list(nets)
        self.above = []
        self.below = []
        self.capacitors = []

    def y(self, net):
        return self.nets.index(net) * TRACK_PITCH

    @property
    def top(self):
        return (len(self.nets) - 1) * TRACK_PITCH + 0.15

    def from_above(self, net, x, y):
        self.above.append((x, net, y))

    def from_below(self, net, x, y):
        self.below.append((x, net, y))

    def from_capacitor(self, net, x, y):
        self.capacitors.append((x, net, y))

    def draw(self, cell):
        check_clearance(self.above, STUB_PITCH)
        check_clearance(self.below + self.capacitors, STUB_PITCH)
        reach = {}
        for x, net, _ in self.above + self.below + self.capacitors:
            reach.setdefault(net, []).append(x)
        unknown = set(reach) - set(self.nets)
        if unknown:
            raise LayoutError(f"channel: no track for {sorted(unknown)}")
        for net, xs in reach.items():
            y = self.y(net)
            box(cell, METAL2, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        for x, net, y in self.above:
            track = self.y(net)
            box(cell, METAL1, x - STUB / 2, track - 0.145, x + STUB / 2, y)
            cut(cell, VIA1, x, track)
        for x, net, y in self.below:
            track = self.y(net)
            box(cell, METAL3, x - STUB / 2, y - 0.145, x + STUB / 2, track + 0.145)
            cut(cell, VIA2, x, track)
        for x, net, y in self.capacitors:
            track = self.y(net)
            box(cell, METAL4, x - STUB / 2, track + (0.145 if y < track else -0.145), x + STUB / 2, y)
            box(cell, METAL3, x - 0.15, track - PAD_HEIGHT / 2, x + 0.15, track + PAD_HEIGHT / 2)
            cut(cell, VIA3, x, track)
            cut(cell, VIA2, x, track)
        return {net: (min(xs), self.y(net)) for net, xs in reach.items()}


def check_clearance(stubs, pitch):
    """Stubs of different nets on one layer must stand at least a pitch apart."""
    ordered = sorted(stubs)
    for (x0, net0, _), (x1, net1, _) in zip(ordered, ordered[1:]):
        if net0 != net1 and x1 - x0 < pitch - 1e-6:
            raise LayoutError(f"channel: stubs of {net0} and {net1} only {x1 - x0:.3f} um apart at x = {x0:.3f}")


def free_spot(start, end, taken, pitch=0.6, step=0.05):
    """First x from start towards end that stands a pitch clear of every x taken."""
    x = start
    while x <= end + 1e-9:
        if all(abs(x - other) >= pitch - 1e-9 for other in taken):
            return round(x, 3)
        x += step
    raise LayoutError(f"channel: no free spot between {start:.2f} and {end:.2f}")


def via_stack(cell, x, y):
    """Metal1 up to Metal3 at one point; the Metal2 pad is long enough for its minimum area."""
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    cut(cell, VIA1, x, y)
    box(cell, METAL2, x - 0.15, y - PAD_HEIGHT / 2, x + 0.15, y + PAD_HEIGHT / 2)
    cut(cell, VIA2, x, y)


def bounds(reference, layer):
    found = [polygon.bounding_box() for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1])]
    if not found:
        return []
    return sorted(found, key=lambda b: (round(b[0][1], 3), round(b[0][0], 3)))


def extent(reference, layer):
    found = bounds(reference, layer)
    return (min(b[0][0] for b in found), min(b[0][1] for b in found),
            max(b[1][0] for b in found), max(b[1][1] for b in found))


# transistors

def gate_head(cell, gate_x, edge_y, facing):
    """Poly head with one contact, 0.42 um beyond the gate end at edge_y. Returns the contact's centre."""
    sign = 1 if facing == "up" else -1
    contact_y = edge_y + sign * 0.42
    box(cell, GATPOLY, gate_x - 0.15, edge_y - sign * 0.2, gate_x + 0.15, contact_y + sign * 0.15)
    box(cell, CONT, gate_x - 0.08, contact_y - 0.08, gate_x + 0.08, contact_y + 0.08)
    box(cell, METAL1, gate_x - 0.13, contact_y - 0.13, gate_x + 0.13, contact_y + 0.13)
    return contact_y


def side_gate(cell, active_x, gate_y):
    """Poly tab to the left of a turned transistor, with one contact. Returns the contact's x."""
    x = active_x - 0.45
    box(cell, GATPOLY, x - 0.15, gate_y - 0.15, active_x - 0.1, gate_y + 0.15)
    box(cell, CONT, x - 0.08, gate_y - 0.08, x + 0.08, gate_y + 0.08)
    box(cell, METAL1, x - 0.13, gate_y - 0.13, x + 0.13, gate_y + 0.13)
    return x


def turned(cell, device, x, y, facing):
    """A transistor turned upright, active from x to x + w and one end at y.

    Facing down, the active stands on y with its near end at the bottom; facing up, it hangs from y
    with its near end at the top. Returns the active's corners and the Metal1 bars of both ends.
    """
    if facing == "down":
        probe = gdstk.Reference(device, (0, 0), rotation=math.pi / 2)
    else:
        probe = gdstk.Reference(device, (0, 0), rotation=-math.pi / 2)
    x0, y0, x1, y1 = extent(probe, ACTIV)
    origin = (x - x0, y - (y0 if facing == "down" else y1))
    reference = gdstk.Reference(device, origin, rotation=probe.rotation)
    cell.add(reference)
    x0, y0, x1, y1 = extent(reference, ACTIV)
    bars = bounds(reference, METAL1)
    near, far = (bars[0], bars[-1]) if facing == "down" else (bars[-1], bars[0])
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y1, "near": near, "far": far}


def hanging_terminals(cell, device, x, y, far_to=None):
    """An nmos hanging below the channel: gate, near end and far end brought up to via stacks above y.

    The far end goes down to the tie at far_to instead when that is given.
    """
    geometry = turned(cell, device, x, y, "up")
    x0, x1, top = geometry["x0"], geometry["x1"], geometry["y1"]
    near, far = geometry["near"], geometry["far"]
    centre = (x0 + x1) / 2
    stack_y = top + 0.35
    gate_x = side_gate(cell, x0, top - 0.64)
    box(cell, METAL1, gate_x - 0.13, top - 0.64, gate_x + 0.13, stack_y)
    box(cell, METAL1, centre - 0.13, near[0][1], centre + 0.13, stack_y)
    points = {"g": (gate_x, stack_y), "near": (centre, stack_y)}
    if far_to is None:
        right = x1 + 0.4
        box(cell, METAL1, far[1][0] - 0.1, far[0][1], right + 0.13, far[1][1])
        box(cell, METAL1, right - 0.13, far[0][1], right + 0.13, stack_y)
        points["far"] = (right, stack_y)
    else:
        box(cell, METAL1, centre - 0.25, far_to, centre + 0.25, far[1][1])
    return geometry, points


def lying(cell, device, x, y):
    """A transistor in the kit's own orientation, active lower left at (x, y)."""
    reference = gdstk.Reference(device, (0, 0))
    x0, y0, _, _ = extent(reference, ACTIV)
    reference = gdstk.Reference(device, (x - x0, y - y0))
    cell.add(reference)
    bars = sorted(bounds(reference, METAL1), key=lambda b: b[0][0])
    gx0, gy0, gx1, gy1 = extent(reference, GATPOLY)
    return {"left": bars[0], "right": bars[-1], "gate": (gx0, gy0, gx1, gy1), "active": extent(reference, ACTIV)}


def lying_terminals(cell, device, x, y, gate_offset, facing):
    """Lying transistor with its two ends and a gate head brought out on the side that faces the channel."""
    geometry = lying(cell, device, x, y)
    _, bottom, _, top = geometry["active"]
    gate_x = geometry["gate"][0] + gate_offset
    points = {}
    if facing == "down":
        points["g"] = (gate_x, gate_head(cell, gate_x, bottom, "down"))
        for side in ("left", "right"):
            (bx0, by0), (bx1, _) = geometry[side]
            points[side] = ((bx0 + bx1) / 2, by0 + 0.1)
    else:
        contact_y = gate_head(cell, gate_x, top, "up")
        stack_y = top + 1.0
        box(cell, METAL1, gate_x - 0.13, contact_y, gate_x + 0.13, stack_y)
        points["g"] = (gate_x, stack_y)
        for side in ("left", "right"):
            (bx0, _), (bx1, by1) = geometry[side]
            box(cell, METAL1, bx0, by1 - 0.1, bx1, stack_y)
            points[side] = ((bx0 + bx1) / 2, stack_y)
    return geometry, points


# the circuit

# pmos row, left to right; the ends are dummies on vdd
PMOS_ROW = ["dummy", "xma1", "xmb1", "xmc1", "xmf1", "xmr", "xml", "xmf2", "xmc2", "xmb2", "xma2", "dummy"]
# drain and gate of each unit, the source is vdd
PMOS_UNITS = {
    "xma1": ("na", "pbf"), "xma2": ("na", "pbf"), "xmb1": ("nb", "pbf"), "xmb2": ("nb", "pbf"),
    "xmr": ("vref", "pbf"), "xmc1": ("pbp", "pbp"), "xmc2": ("c2", "c2"), "xmf1": ("n1c", "pbp"),
    "xmf2": ("n2c", "c2"), "xml": ("ltop", "pbp"), "dummy": ("vdd", "vdd"),
}
# gate-leakage balance of the ota, after the row: (name, cell), drain and source on vdd, gate on x
BALANCE = [("xmx1", "pmos_unit")]
# ota loads and tail copy, bottom up: (left end, gate, right end)
PMOS_LOADS = [("xm3", "x", "x", "vdd"), ("xm4", "vgo", "x", "vdd"), ("xm5", "ntc", "pbf", "vdd")]
# nmos row, left to right: (name, cell, drain, gate, source)
NMOS_ROW = [
    ("xmn1c", "nmos_cascode", "n1c", "n1c", "n1"),
    ("xmo1c", "nmos_fold", "na", "n1c", "m1"),
    ("xmn1", "nmos_fold", "n1", "n1", "vss"),
    ("xmo1", "nmos_fold", "m1", "n1", "vss"),
    ("xmo2", "nmos_fold", "m2", "n2", "vss"),
    ("xmn2", "nmos_fold", "n2", "n2", "vss"),
    ("xmo2c", "nmos_fold", "nbq", "n2c", "m2"),
    ("xmn2c", "nmos_cascode", "n2c", "n2c", "n2"),
    ("xm8", "nmos_fold", "ntc", "ntc", "nt"),
    ("xm6", "nmos_fold", "nt", "nt", "vss"),
    ("xm7a", "nmos_fold", "tail", "nt", "vss"),
    ("xm7b", "nmos_fold", "tail", "nt", "vss"),
]
# ota input pair, top down: (name, left end, gate, right end)
PAIR = [("xm1", "tail", "nb", "x"), ("xm2", "tail", "na", "vgo")]
# q1 units in the 8 x 9 array, symmetric about its centre
Q1_PLACES = {(2, 2), (6, 5), (2, 5), (6, 2), (4, 1), (4, 6), (4, 3), (4, 4)}
NPN_COLUMNS = 8
NPN_ROWS = 9
# resistor row, left to right; the ends are dummies on vss
STRINGS = [("na", "naz6"), ("nbq", "nqz6")]

NETS = ["vss", "tail", "x", "nt", "ntc", "m1", "m2", "n1", "n2", "n1c", "n2c", "na", "nb", "nbq",
        "naz6", "nqz6", "pbp", "c2", "pbf", "en", "vgo", "vref", "ltop", "vdd"]


def npn_array(cell, npn, left, top, channel):
    """Q1 and Q2 in one array with a ring of dummies; rows are wired in the gaps, columns in Metal3 on the left."""
    (cx0, cy0), (cx1, cy1) = npn.bounding_box()
    pitch_x, pitch_y = cx1 - cx0, cy1 - cy0
    columns, rows = NPN_COLUMNS + 2, NPN_ROWS + 2
    centre_x = left - cx0
    centre_y = top - cy1 - (rows - 1) * pitch_y

    def at(row, column):
        return centre_x + column * pitch_x, centre_y + row * pitch_y

    nets = ["pbp", "c2", "na", "nbq"]
    strap_x = {net: left - 1.0 - 0.6 * index for index, net in enumerate(["vss"] + nets)}
    right = centre_x + (columns - 1) * pitch_x + 1.0
    for row in range(rows):
        for column in range(columns):
            x, y = at(row, column)
            cell.add(gdstk.Reference(npn, (x, y)))
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            if not inner:
                box(cell, METAL1, x - 0.975, y - 1.25, x + 0.975, y + 1.26)
                continue
            unit = (row - 1, column - 1)
            collector, base = ("pbp", "na") if unit in Q1_PLACES else ("c2", "nbq")
            collector_y = y + (1.85 if collector == "pbp" else 2.45)
            base_y = y - pitch_y + (4.55 if base == "na" else 5.15)
            box(cell, METAL1, x - 0.63, y + 1.02, x - 0.37, collector_y + 0.145)
            cut(cell, VIA1, x - 0.5, collector_y)
            box(cell, METAL1, x + 0.37, base_y - 0.145, x + 0.63, y - 1.01)
            cut(cell, VIA1, x + 0.5, base_y)
        x, y = at(row, 0)
        box(cell, METAL2, strap_x["vss"] - 0.15, y - 0.5, right, y + 0.5)
        cut(cell, VIA2, strap_x["vss"], y)
        if row < rows - 1:
            for net, offset in (("pbp", 1.85), ("c2", 2.45), ("na", 4.55), ("nbq", 5.15)):
                box(cell, METAL2, strap_x[net] - 0.15, y + offset - 0.15, right, y + offset + 0.15)
                cut(cell, VIA2, strap_x[net], y + offset)
    bottom = at(0, 0)[1]
    for net, x in strap_x.items():
        channel.from_below(net, x, bottom - 0.5)
    return centre_x + (columns - 1) * pitch_x + cx1


def resistor_row(cell, unit, left, head_y, channel):
    """Two strings of six units side by side, dummies at both ends; every string end is a top head."""
    heads = shapes(unit, METAL1)
    (hx0, by0), (hx1, by1) = heads[0]
    (_, ty0), (_, ty1) = heads[1]
    origin_y = head_y - (ty0 + ty1) / 2
    bottom_y = origin_y + (by0 + by1) / 2
    pitch = 0.9
    count = 2 + sum(6 for _ in STRINGS)
    for index in range(count):
        cell.add(gdstk.Reference(unit, (left + index * pitch, origin_y)))
    for layer in (PSD, EXTBLOCK):
        found = shapes(unit, layer)
        x0, y0 = min(b[0][0] for b in found), min(b[0][1] for b in found)
        x1, y1 = max(b[1][0] for b in found), max(b[1][1] for b in found)
        box(cell, layer, left + x0, origin_y + y0, left + (count - 1) * pitch + x1, origin_y + y1)

    def head_x(index):
        return left + index * pitch + (hx0 + hx1) / 2

    for index in (0, count - 1):
        via_stack(cell, head_x(index), head_y)
        via_stack(cell, head_x(index), bottom_y)
        channel.from_below("vss", head_x(index), bottom_y)
    for number, (start, end) in enumerate(STRINGS):
        first = 1 + 6 * number
        for step in range(5):
            y = bottom_y if step % 2 == 0 else head_y
            a, b = first + step, first + step + 1
            box(cell, METAL1, left + a * pitch + hx0, y - 0.15, left + b * pitch + hx1, y + 0.15)
        for index, net in ((first, start), (first + 5, end)):
            via_stack(cell, head_x(index), head_y)
            channel.from_below(net, head_x(index), head_y)
    return left + (count - 1) * pitch + hx1


def capacitor(cell, device, count, x, y, top_net, bottom_net, facing, channel, taken):
    """A square of count x count MIM units in parallel, lower left corner at (x, y).

    Both plates come out on the edge that faces the channel, on Metal4 at spots clear of the
    Metal3 stubs below. Returns the block's size.
    """
    (mx0, my0), (mx1, my1) = shapes(device, (36, 0))[0]
    side = mx1 - mx0
    pitch = side + 3.0
    size = count * pitch - 3.0
    for row in range(count):
        for column in range(count):
            cell.add(gdstk.Reference(device, (x + column * pitch - mx0, y + row * pitch - my0)))
    if count > 1:
        box(cell, METAL5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
        for row in range(count):
            for column in range(count - 1):
                left = x + column * pitch + side - 2.0
                middle = y + row * pitch + side / 2
                box(cell, TOPMETAL1, left, middle - 5.0, left + 7.0, middle + 5.0)
        for row in range(count - 1):
            bottom = y + row * pitch + side - 2.0
            box(cell, TOPMETAL1, x + side / 2 - 5.0, bottom, x + side / 2 + 5.0, bottom + 7.0)

    sign = -1 if facing == "down" else 1
    edge = y if facing == "down" else y + size
    top_x = free_spot(x + 1.2, x + side / 2, taken)
    bottom_x = free_spot(top_x + 3.0, x + side - 1.0, taken)
    landing_y = edge + sign * 1.6
    box(cell, TOPMETAL1, top_x - 0.9, landing_y + sign * 0.82, top_x + 0.9, edge - sign * 2.0)
    box(cell, TOPVIA1, top_x - 0.21, landing_y - 0.21, top_x + 0.21, landing_y + 0.21)
    box(cell, METAL5, top_x - 0.31, landing_y - 0.31, top_x + 0.31, landing_y + 0.31)
    box(cell, METAL5, bottom_x - 0.31, landing_y + sign * 0.31, bottom_x + 0.31, edge)
    for spot, net in ((top_x, top_net), (bottom_x, bottom_net)):
        box(cell, VIA4, spot - 0.095, landing_y - 0.095, spot + 0.095, landing_y + 0.095)
        channel.from_capacitor(net, spot, landing_y - sign * 0.145)
        taken.append(spot)
    return size


def pmos_band(cell, devices, channel, y):
    """Matched pmos row, ota loads and power-down switch standing on y, under one well and its tie.

    Returns the top of the well.
    """
    tops = []
    x = 0.0
    for name in PMOS_ROW:
        drain, gate = PMOS_UNITS[name]
        geometry = turned(cell, devices["pmos_unit"], x, y, "down")
        gate_y = geometry["y0"] + 0.64
        channel.from_above(gate, side_gate(cell, geometry["x0"], gate_y), gate_y + 0.13)
        centre = (geometry["x0"] + geometry["x1"]) / 2
        channel.from_above(drain, centre, geometry["near"][1][1])
        tops.append((centre, geometry["far"]))
        x = geometry["x1"] + 2.0
    row_top = geometry["y1"]

    for _, device in BALANCE:
        geometry = turned(cell, devices[device], x, y, "down")
        gate_y = geometry["y0"] + 0.64
        channel.from_above("x", side_gate(cell, geometry["x0"], gate_y), gate_y + 0.13)
        centre = (geometry["x0"] + geometry["x1"]) / 2
        channel.from_above("vdd", centre, geometry["near"][1][1])
        tops.append((centre, geometry["far"]))
        x = geometry["x1"] + 2.0

    # ota loads, stacked and shifted so that every stub passes clear of the devices below
    load_y = y
    for index, (_, left_net, gate, right_net) in enumerate(PMOS_LOADS):
        geometry, points = lying_terminals(cell, devices["pmos_load"], x + 0.5 + index * 1.0, load_y, 3.0 + 3.0 * index, "down")
        for key, net in (("left", left_net), ("g", gate), ("right", right_net)):
            channel.from_above(net, *points[key])
        load_y = geometry["active"][3] + 1.0
    x = geometry["active"][2] + 2.0

    # power-down switch, its source straight up to the well tie
    geometry = lying(cell, devices["pmos_powerdown"], x + 0.5, y)
    gate_x = geometry["gate"][2] - 0.15
    channel.from_above("en", gate_x, gate_head(cell, gate_x, geometry["active"][1], "down"))
    (bx0, by0), (bx1, _) = geometry["left"]
    box(cell, METAL1, bx0, by0 - 0.6, bx1, by0 + 0.1)
    channel.from_above("pbf", (bx0 + bx1) / 2, by0 - 0.5)
    (bx0, _), (bx1, _) = geometry["right"]
    tops.append(((bx0 + bx1) / 2, geometry["right"]))
    row_right = geometry["active"][2] + 1.0

    # well tie along the top, sources up to it
    tap_y = row_top + 0.8
    strip = devices["ntap_strip"]
    probe = gdstk.Reference(strip, (0, 0), rotation=-math.pi / 2)
    ax0, ay0, ax1, _ = extent(probe, ACTIV)
    x = -1.5
    while x < row_right:
        cell.add(gdstk.Reference(strip, (x - ax0, tap_y - ay0), rotation=-math.pi / 2))
        x += ax1 - ax0
    rail_y = tap_y + 0.5
    box(cell, METAL1, -1.5, rail_y - 0.42, x, rail_y + 0.42)
    for centre, far in tops:
        box(cell, METAL1, centre - 0.25, far[0][1], centre + 0.25, rail_y)
    box(cell, METAL1, -1.63, y - 0.6, -1.37, rail_y)
    channel.from_above("vdd", -1.5, y - 0.6)
    box(cell, NWELL, -2.2, y - 0.9, x + 0.3, tap_y + 1.3)
    return tap_y + 1.3


def nmos_band(cell, devices, channel, top):
    """Nmos row and ota pair hanging from top over one substrate tie. Returns (left, right, bottom) of the tie."""
    x = 0.0
    for _, kind, drain, gate, source in NMOS_ROW:
        device = devices[kind]
        active = extent(gdstk.Reference(device, (0, 0)), ACTIV)
        tie_middle = top - (active[2] - active[0]) - 1.7
        geometry, points = hanging_terminals(cell, device, x, top, tie_middle if source == "vss" else None)
        for key, net in (("g", gate), ("near", drain), ("far", source)):
            if key in points:
                via_stack(cell, *points[key])
                channel.from_below(net, *points[key])
        x = geometry["x1"] + 2.0
    bottom = geometry["y0"]

    # ota input pair, stacked and shifted as the loads
    active = extent(gdstk.Reference(devices["nmos_pair"], (0, 0)), ACTIV)
    height = active[3] - active[1]
    y = bottom + height + 1.8
    for index, (_, left_net, gate, right_net) in enumerate(PAIR):
        geometry, points = lying_terminals(cell, devices["nmos_pair"], x + 1.0 + index * 1.0, y, 2.0 + 3.0 * index, "up")
        for key, net in (("left", left_net), ("g", gate), ("right", right_net)):
            via_stack(cell, *points[key])
            channel.from_below(net, *points[key])
        y -= height + 1.8
    tie_right = geometry["active"][2] + 1.0

    # substrate tie in whole strips, ending at the pair
    tie = devices["ptap_strip"]
    tie_y = bottom - 1.2
    probe = gdstk.Reference(tie, (0, 0), rotation=-math.pi / 2)
    ax0, _, ax1, ay1 = extent(probe, ACTIV)
    count = math.ceil((tie_right + 2.0) / (ax1 - ax0))
    tie_left = tie_right - count * (ax1 - ax0)
    for index in range(count):
        cell.add(gdstk.Reference(tie, (tie_left + index * (ax1 - ax0) - ax0, tie_y - ay1), rotation=-math.pi / 2))
    box(cell, METAL1, tie_left, tie_y - 0.92, tie_right, tie_y - 0.08)
    via_stack(cell, -1.5, tie_y - 0.5)
    channel.from_below("vss", -1.5, tie_y - 0.5)
    return tie_left, tie_right, tie_y - 1.0


def draw_reference(devices, npn):
    cell = gdstk.Cell("reference")
    channel = Channel(NETS)
    well_top = pmos_band(cell, devices, channel, channel.top + 1.5)
    nmos_top = -2.5
    tie_left, tie_right, tie_bottom = nmos_band(cell, devices, channel, nmos_top)
    npn_left = tie_right + 5.0
    npn_right = npn_array(cell, npn, npn_left, nmos_top, channel)
    res_right = resistor_row(cell, devices["rppd_unit"], npn_right + 3.0, nmos_top - 0.5, channel)

    # largest capacitors first above the pmos row, as far as the bands below reach; the rest under the nmos row
    taken = [x for x, _, _ in channel.below]
    above_x, below_x = 0.0, tie_left
    for name, top_net, bottom_net, side, count in sorted(capacitors(), key=lambda entry: -entry[3] * entry[4]):
        size = count * (side + 3.0) - 3.0
        device = devices[unit_name(side)]
        if above_x + size <= res_right:
            above_x += capacitor(cell, device, count, above_x, well_top + 3.0, top_net, bottom_net, "down", channel, taken) + 3.0
        elif below_x + size <= npn_left - 5.0:
            below_x += capacitor(cell, device, count, below_x, tie_bottom - 3.0 - size, top_net, bottom_net, "up", channel, taken) + 3.0
        else:
            raise LayoutError(f"reference: no room for {name}")

    starts = channel.draw(cell)
    for net in PORTS:
        pin(cell, METAL2, *starts[net], net)
    return cell


def with_fixed_npn(devices):
    npn = read_devices(FIXED_CELLS).get("npn13G2")
    if npn is None:
        raise LayoutError(f"{FIXED_CELLS} has no npn13G2")
    return [draw_reference(devices, npn)]


def main(argv=None):
    return draw_and_write(__doc__, "reference.gds", with_fixed_npn, argv)


if __name__ == "__main__":
    sys.exit(main())
