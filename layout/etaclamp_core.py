#!/usr/bin/env python3
"""Layout of etaclamp_core in SKY130, drawn with gdstk from a few device functions."""

import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk

# Device sizes are in um, as in the netlists. Places, boxes and gaps are whole nm on the 5 nm
# grid, so that no sum of floats lands between grid points.

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
LABEL_TYPE = 5
GRID = 5

MOS = {
    "nfet_01v8": {"implant": "nsdm", "lvt": False, "well": False, "min_length": 150},
    "nfet_01v8_lvt": {"implant": "nsdm", "lvt": True, "well": False, "min_length": 150},
    "pfet_01v8": {"implant": "psdm", "lvt": False, "well": True, "min_length": 150},
    "pfet_01v8_lvt": {"implant": "psdm", "lvt": True, "well": True, "min_length": 350},
}

# rules
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
VIA1 = 150
VIA1_SPACE = 170
VIA2 = 200
VIA2_SPACE = 200
VIA3 = 200
VIA3_SPACE = 200
MIN_WIDTH = 420
GATE_TO_CONTACT = 55
DIFF_AROUND_CONTACT = 60
ENDCAP = 130
IMPLANT_AROUND = 125
WELL_AROUND = 180
LVTN_AROUND = 180
NWELL_MIN_WIDTH = 840
TAP_WIDTH = 290
TAP_TO_DIFF = 340

# layout choices
GATE_LEVEL_START = 275
GATE_LEVEL_PITCH = 510
BUS_SPACE = 200
RESISTOR_SLOT = (2000, 190)
RESISTOR_SLOT_SPACE = 520
RESISTOR_END = 2080
RESISTOR_GAP = 500
RPM_MIN_WIDTH = 1270


def nm(value):
    """um to nm, which must be on the grid."""
    result = round(value * 1000)
    if result % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return result


def half_up(shortfall):
    """Half a shortfall, rounded up to the grid; zero if there is none."""
    return -(-max(0, shortfall) // (2 * GRID)) * GRID


@dataclasses.dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def centre(self):
        return (self.x0 + self.x1) // (2 * GRID) * GRID, (self.y0 + self.y1) // (2 * GRID) * GRID


@dataclasses.dataclass
class Placed:
    """What a device function leaves for routing: pins by net, its extent and its diffusion."""

    pins: dict
    extent: tuple
    diffusion: Box = None

    def pin(self, net, layer=None):
        return next(box for box in self.pins[net] if layer in (None, box.layer))


def draw(cell, layer, x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} box")
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    return Box(layer, x0, y0, x1, y1)


def cut_count(length, size, space, margin):
    """How many cuts of one size fit along a length, at least margin from either end."""
    return (length - 2 * margin + space) // (size + space)


def cuts(cell, layer, box, size, space, margin):
    """A centred array of cuts of size (x, y) in box, at least margin (x, y) from its edges."""
    (x0, y0, x1, y1), (width, height), (margin_x, margin_y) = box, size, margin
    columns = cut_count(x1 - x0, width, space, margin_x)
    rows = cut_count(y1 - y0, height, space, margin_y)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {box}")
    left = x0 + (x1 - x0 - columns * width - (columns - 1) * space) // (2 * GRID) * GRID
    bottom = y0 + (y1 - y0 - rows * height - (rows - 1) * space) // (2 * GRID) * GRID
    return [draw(cell, layer, left + column * (width + space), bottom + row * (height + space),
                 left + column * (width + space) + width, bottom + row * (height + space) + height)
            for column in range(columns) for row in range(rows)]


def extent(boxes):
    return (min(box.x0 for box in boxes), min(box.y0 for box in boxes),
            max(box.x1 for box in boxes), max(box.y1 for box in boxes))


def _diffusions(pattern, nets):
    """The net of each diffusion beside a finger, turning fingers so that neighbours share one."""
    for first in (2, 0):
        side = nets[pattern[0]][first]
        strips = [side]
        for letter in pattern:
            drain, _, source = nets[letter]
            if side not in (drain, source):
                break
            side = source if side == drain else drain
            strips.append(side)
        else:
            return strips
    raise ValueError(f"neighbouring fingers in {pattern} share no source or drain")


def mos_row(cell, model, width, length, pattern, nets, x=0, y=0, bus_width=400):
    """A row of fingers of one width and length, with its diffusion's lower left at (x, y).

    pattern has a letter a finger, e.g. "AAAA", or "ABBA" to interdigitate two devices, and nets
    gives each letter's (drain, gate, source). Every source and drain strip runs down in metal 1
    to its net's metal 2 bus below the row. Each device's gates join in their own bar above it,
    in metal 1 and metal 2, the first device's lowest.
    """
    kind = MOS[model]
    w, l = nm(width), nm(length)
    if w < MIN_WIDTH or l < kind["min_length"]:
        raise ValueError(f"a {model} finger of {width} x {length} um is under the minimum")
    if not pattern or set(pattern) - set(nets):
        raise ValueError(f"pattern {pattern!r} names a device that nets does not give")
    strips = _diffusions(pattern, nets)
    devices = list(dict.fromkeys(pattern))
    pitch = l + 2 * GATE_TO_CONTACT + CONTACT
    shapes, pins = [], {}

    def put(layer, x0, y0, x1, y1):
        shapes.append(draw(cell, layer, x + x0, y + y0, x + x1, y + y1))
        return shapes[-1]

    def put_cuts(layer, x0, y0, x1, y1, size, space, margin):
        placed = cuts(cell, layer, (x + x0, y + y0, x + x1, y + y1), size, space, margin)
        shapes.extend(placed)
        return placed

    # diffusion, implants and well
    right = len(pattern) * pitch + CONTACT + 2 * DIFF_AROUND_CONTACT
    diffusion = put("diff", 0, 0, right, w)
    put(kind["implant"], -IMPLANT_AROUND, -IMPLANT_AROUND, right + IMPLANT_AROUND, w + IMPLANT_AROUND)
    if kind["lvt"]:
        put("lvtn", -LVTN_AROUND, -LVTN_AROUND, right + LVTN_AROUND, w + LVTN_AROUND)
    if kind["well"]:
        short = half_up(NWELL_MIN_WIDTH - w - 2 * WELL_AROUND)
        put("nwell", -WELL_AROUND, -WELL_AROUND - short, right + WELL_AROUND, w + WELL_AROUND + short)

    # source and drain buses
    buses = {}
    for index, net in enumerate(dict.fromkeys(strips)):
        top = -BUS_SPACE - index * (bus_width + BUS_SPACE)
        buses[net] = put("met2", DIFF_AROUND_CONTACT - 45, top - bus_width, right - DIFF_AROUND_CONTACT + 45, top)
        pins.setdefault(net, []).append(buses[net])

    # source and drain strips
    for index, net in enumerate(strips):
        left = DIFF_AROUND_CONTACT + index * pitch
        contacts = put_cuts("licon", left, 0, left + CONTACT, w, (CONTACT, CONTACT), CONTACT_SPACE,
                            (0, DIFF_AROUND_CONTACT))
        low, high = contacts[0].y0 - y - 80, contacts[-1].y1 - y + 80
        put("li", left, low, left + CONTACT, high)
        mcons = put_cuts("mcon", left, low, left + CONTACT, high, (CONTACT, CONTACT), MCON_SPACE, (0, 0))
        top = mcons[-1].y1 - y + 60
        bus = buses[net]
        put("met1", left - 45, bus.y0 - y, left + CONTACT + 45, top)
        put_cuts("via1", left - 45, bus.y0 - y, left + CONTACT + 45, bus.y1 - y, (VIA1, VIA1), VIA1_SPACE, (55, 85))

    # gates
    gate_left = [DIFF_AROUND_CONTACT + CONTACT + GATE_TO_CONTACT + index * pitch for index in range(len(pattern))]
    contact_left = [left + (l - CONTACT) // (2 * GRID) * GRID for left in gate_left]
    for level, letter in enumerate(devices):
        bottom = w + GATE_LEVEL_START + level * GATE_LEVEL_PITCH
        mine = [index for index, finger in enumerate(pattern) if finger == letter]
        first, last = contact_left[mine[0]], contact_left[mine[-1]] + CONTACT
        for index in mine:
            put("poly", gate_left[index], -ENDCAP, gate_left[index] + l, bottom)
            put("licon", contact_left[index], bottom, contact_left[index] + CONTACT, bottom + CONTACT)
            put("mcon", contact_left[index], bottom, contact_left[index] + CONTACT, bottom + CONTACT)
        if letter == devices[-1]:
            put("poly", min(gate_left[mine[0]], first - 80), bottom - 50,
                max(gate_left[mine[-1]] + l, last + 80), bottom + CONTACT + 50)
        else:
            # Gates of the devices above pass between these, so each finger gets its own head,
            # joined only to a neighbour of the same device.
            heads = {}
            for index in mine:
                heads[index] = put("poly", min(gate_left[index], contact_left[index] - 50), bottom - 80,
                                   max(gate_left[index] + l, contact_left[index] + CONTACT + 50),
                                   bottom + CONTACT + 80)
                if index - 1 in heads:
                    put("poly", heads[index - 1].x1 - x, bottom - 80, heads[index].x0 - x, bottom + CONTACT + 80)
        put("li", first - 80, bottom, last + 80, bottom + CONTACT)
        bar = (first - 75, bottom - 45, last + 75, bottom + CONTACT + 45)
        pins.setdefault(nets[letter][1], []).extend([put("met1", *bar), put("met2", *bar)])
        put_cuts("via1", *bar, (VIA1, VIA1), VIA1_SPACE, (85, 55))
    put("npc", min(contact_left) - 100, w + GATE_LEVEL_START - 100, max(contact_left) + CONTACT + 100,
        w + GATE_LEVEL_START + (len(devices) - 1) * GATE_LEVEL_PITCH + CONTACT + 100)

    return Placed(pins, extent(shapes), diffusion)


def tap(cell, kind, x0, y0, x1, y1):
    """A contacted tap strip: p+ ("substrate") or n+ ("well", whose n-well the caller draws)."""
    implant = {"substrate": "psdm", "well": "nsdm"}[kind]
    draw(cell, "tap", x0, y0, x1, y1)
    draw(cell, implant, x0 - IMPLANT_AROUND, y0 - IMPLANT_AROUND, x1 + IMPLANT_AROUND, y1 + IMPLANT_AROUND)
    # A tap contact needs 0.12 um of tap on two opposite sides, so the cuts keep clear of the ends.
    margin = (150, 60) if x1 - x0 >= y1 - y0 else (60, 150)
    cuts(cell, "licon", (x0, y0, x1, y1), (CONTACT, CONTACT), CONTACT_SPACE, margin)
    draw(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", (x0, y0, x1, y1), (CONTACT, CONTACT), MCON_SPACE, margin)
    return draw(cell, "met1", x0, y0, x1, y1)


def guard_ring(cell, kind, x0, y0, x1, y1, gap=300):
    """A tap ring in metal 1 around the box (x0, y0, x1, y1), gap nm outside it.

    kind is "substrate" for a p+ ring around NMOS, or "well" for an n+ ring whose n-well covers
    everything inside it.
    """
    left, bottom, right, top = x0 - gap, y0 - gap, x1 + gap, y1 + gap
    side = TAP_WIDTH
    pieces = [
        tap(cell, kind, left - side, bottom - side, right + side, bottom),
        tap(cell, kind, left - side, top, right + side, top + side),
        tap(cell, kind, left - side, bottom, left, top),
        tap(cell, kind, right, bottom, right + side, top),
    ]
    if kind == "well":
        draw(cell, "nwell", left - side - WELL_AROUND, bottom - side - WELL_AROUND,
             right + side + WELL_AROUND, top + side + WELL_AROUND)
    return Placed({"ring": pieces}, extent(pieces))


def mim_cap(cell, width, length, x=0, y=0):
    """A cap_mim_m3_1, its capm width along x and length along y from (x, y).

    The bottom plate is metal 3 and the top plate metal 4, reached through via3 on the capm.
    """
    w, l = nm(width), nm(length)
    if min(w, l) < 1000:
        raise ValueError("a MIM capacitor is at least 1 um on each side")
    draw(cell, "capm", x, y, x + w, y + l)
    plate = draw(cell, "met3", x - 200, y - 200, x + w + 200, y + l + 200)
    cuts(cell, "via3", (x, y, x + w, y + l), (VIA3, VIA3), VIA3_SPACE, (200, 200))
    top = draw(cell, "met4", x + 100, y + 100, x + w - 100, y + l - 100)
    # Metal 3 under the capm belongs to the top plate in extraction, so the bottom plate's pin
    # is its rim.
    rim = Box("met3", plate.x0, plate.y0, x, plate.y1)
    return Placed({"top": [top], "bottom": [rim]}, (plate.x0, plate.y0, plate.x1, plate.y1))


def poly_resistor(cell, width, length, x=0, y=0, segments=1):
    """A res_high_po of width and total length, in straight segments along x from (x, y).

    Segments stack upwards and join in metal 1 at alternate ends, which LVS reads as one
    resistor. Each end carries a 2 um contact slot beyond the body.
    """
    w, total = nm(width), nm(length)
    if total % (segments * GRID):
        raise ValueError(f"{length} um does not split into {segments} segments on the grid")
    l = total // segments
    if w < 350 or l < 500:
        raise ValueError("a res_high_po segment is at least 0.35 um wide and 0.5 um long")

    # segments
    ends = []
    for index in range(segments):
        bottom = y + index * (w + RESISTOR_GAP)
        draw(cell, "polyres", x, bottom, x + l, bottom + w)
        draw(cell, "poly", x - RESISTOR_END, bottom, x + l + RESISTOR_END, bottom + w)
        pads = []
        for start in (x - RESISTOR_SLOT[0], x + l):
            cuts(cell, "licon", (start, bottom, start + RESISTOR_SLOT[0], bottom + w),
                 RESISTOR_SLOT, RESISTOR_SLOT_SPACE, (0, 80))
            pad = (start - 80, bottom, start + RESISTOR_SLOT[0] + 80, bottom + w)
            draw(cell, "li", *pad)
            cuts(cell, "mcon", pad, (CONTACT, CONTACT), MCON_SPACE, (0, 0))
            pads.append(draw(cell, "met1", *pad))
        ends.append(pads)

    # series joins
    for index in range(segments - 1):
        side = 1 - index % 2
        lower, upper = ends[index][side], ends[index + 1][side]
        draw(cell, "met1", lower.x0, lower.y0, lower.x1, upper.y1)

    # implant and markers
    x0, y0 = x - RESISTOR_END, y
    x1, y1 = x + l + RESISTOR_END, y + segments * w + (segments - 1) * RESISTOR_GAP
    draw(cell, "npc", x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    draw(cell, "psdm", x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    grow = max(200, half_up(RPM_MIN_WIDTH - (y1 - y0)))
    rpm = draw(cell, "rpm", x0 - 200, y0 - grow, x1 + 200, y1 + grow)
    return Placed({"a": [ends[0][0]], "b": [ends[-1][segments % 2]]}, (rpm.x0, rpm.y0, rpm.x1, rpm.y1))


def parallel_resistor(cell, width, length, columns, x=0, y=0):
    """Two rows of res_high_po segments, all in parallel, their bodies along y from (x, y).

    Each row has columns segments side by side. The inner ends of both rows join in metal 1 as
    pin b, and the outer ends as pin a, through a metal 1 strap down each side, so b is reached
    from metal 2 only.
    """
    w, l = nm(width), nm(length)
    # Magic takes 80 nm off each end of the body, which must keep 0.35 um.
    if w < 350 or l < 510:
        raise ValueError("a res_high_po segment is at least 0.35 um wide and 0.51 um long")
    slot = RESISTOR_SLOT[::-1]
    span = columns * w + (columns - 1) * RESISTOR_GAP
    rows = (y, y + l + 2 * RESISTOR_END + RESISTOR_GAP)

    # segments, with their lower and upper pads
    ends = []
    for bottom in rows:
        pads = ([], [])
        for index in range(columns):
            left = x + index * (w + RESISTOR_GAP)
            draw(cell, "polyres", left, bottom, left + w, bottom + l)
            draw(cell, "poly", left, bottom - RESISTOR_END, left + w, bottom + l + RESISTOR_END)
            for side, start in enumerate((bottom - slot[1], bottom + l)):
                cuts(cell, "licon", (left, start, left + w, start + slot[1]), slot, RESISTOR_SLOT_SPACE, (80, 0))
                pad = (left, start - 80, left + w, start + slot[1] + 80)
                draw(cell, "li", *pad)
                cuts(cell, "mcon", pad, (CONTACT, CONTACT), MCON_SPACE, (0, 0))
                pads[side].append(draw(cell, "met1", *pad))
        ends.append(pads)

    # parallel joins
    inner = draw(cell, "met1", x, ends[0][1][0].y0, x + span, ends[1][0][0].y1)
    outer = [draw(cell, "met1", x - 1300, pad.y0, x + span + 1300, pad.y1)
             for pad in (ends[0][0][0], ends[1][1][0])]
    straps = [draw(cell, "met1", left, outer[0].y0, left + 1000, outer[1].y1)
              for left in (x - 1300, x + span + 300)]

    # implant and markers
    x0, y0, x1, y1 = x, y - RESISTOR_END, x + span, rows[1] + l + RESISTOR_END
    draw(cell, "npc", x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    draw(cell, "psdm", x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    grow = max(200, half_up(RPM_MIN_WIDTH - (x1 - x0)))
    rpm = draw(cell, "rpm", x0 - grow, y0 - 200, x1 + grow, y1 + 200)
    return Placed({"a": outer, "b": [inner]}, extent([rpm, *straps]))


def port_label(cell, name, box):
    """A port's name on the label purpose of the metal under it, at the box's centre."""
    number, _ = LAYERS[box.layer]
    x, y = box.centre
    cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=number, texttype=LABEL_TYPE))


# wiring

METALS = ["met1", "met2", "met3", "met4"]
VIAS = {
    "met2": ("via1", VIA1, VIA1_SPACE, 85),
    "met3": ("via2", VIA2, VIA2_SPACE, 100),
    "met4": ("via3", VIA3, VIA3_SPACE, 100),
}
PAD = 400


def stack(cell, box, low, high):
    """Metal on every level from low to high over box, with the cuts between; the cuts by layer."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    placed = {}
    for upper in levels[1:]:
        name, size, space, margin = VIAS[upper]
        placed[name] = len(cuts(cell, name, box, (size, size), space, (margin, margin)))
    for layer in levels:
        draw(cell, layer, *box)
    return placed


def wire(cell, layer, x0, y0, x1, y1, pins=(), stacks=None):
    """A wire, with a via stack where it crosses each pin on another metal.

    The cut counts of each stack go into the list stacks, where one is given."""
    line = draw(cell, layer, x0, y0, x1, y1)
    for pin in pins:
        box = [max(x0, pin.x0), max(y0, pin.y0), min(x1, pin.x1), min(y1, pin.y1)]
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"a {layer} wire at {x0, y0} misses its {pin.layer} pin at {pin.x0, pin.y0}")
        if pin.layer == layer:
            continue
        for low, high in ((0, 2), (1, 3)):
            short = half_up(PAD - (box[high] - box[low]))
            box[low], box[high] = box[low] - short, box[high] + short
        placed = stack(cell, tuple(box), *sorted((pin.layer, layer), key=METALS.index))
        if stacks is not None:
            stacks.append(placed)
    return line


def strap(cell, box):
    """Metal 3 and 4 over a metal 2 bus, kept 0.3 um from the strap of the bus beside it."""
    x0, y0, x1, y1 = box
    stack(cell, (x0, y0 + STRAP_INSET, x1, y1 - STRAP_INSET), "met2", "met4")


def jumper(cell, x, pins, width=PAD):
    """A vertical metal 3 wire from x joining pins."""
    return wire(cell, "met3", x, min(pin.y0 for pin in pins), x + width, max(pin.y1 for pin in pins), pins)


def bus(unit, net):
    return unit.pins[net][0]


def bar(unit, net):
    return unit.pins[net][-1]


# core

ROW_GAP = 1000
TRUNK = 800
LANE_PITCH = 800
RAIL = 3000
CAP_OFFSET = 66300

# clamp current paths
# The pulse drives up to 43 mA through each clamp, so the input lane, the clamp buses and the
# drain wiring are wide stacks of metal 2 to metal 4, and the rail stubs are tall.
IN_LANE = 8000
CLAMP_BUS = 3000
RAIL_STUB = 3000
GATE_FEED = 3500
STRAP_INSET = 50

# Fingers, finger width and replica width (um) of each clamp. The n clamp's fingers are 5 um
# long, so each gate's poly is short and the gates keep still while the input's edge passes.
CLAMPS = {"n": (60, 5.0, 0.6), "p": (100, 10.0, 0.75)}

# Segment width, length and columns of each clamp's drain resistor, two rows in parallel
DRAIN_POLY = (5.73, 0.52, 3)


def inverter_half(cell, model, length, group, keeper_width, nets, keepers, x, y):
    """Three groups of inverter fingers with the two keeper devices between them, on one centre."""
    units = []
    for index in range(5):
        if index % 2:
            offset = (10000 - nm(keeper_width)) // (2 * GRID) * GRID
            unit = mos_row(cell, model, keeper_width, 20.0, "A", {"A": keepers[index // 2]}, x, y + offset)
        else:
            unit = mos_row(cell, model, 10.0, length, "A" * group, {"A": nets}, x, y)
        units.append(unit)
        x = unit.diffusion.x1 + ROW_GAP
    return units


def side_stub(cell, pin, length):
    """A metal 2 stub that carries a bus out to the right of its row."""
    return draw(cell, "met2", pin.x1 - PAD, pin.y0, pin.x1 + length, pin.y0 + PAD)


def lna(cell, x, y, lanes):
    """The inverter with its switches, keeper, feedback and restore followers, and the pins that leave it."""
    pins = {}
    vdd_reach, vss_reach = lanes["vdd"].x1, lanes["vss"].x1

    # switches under the inverter
    pins["vss_taps"] = [tap(cell, "substrate", x, y, vss_reach, y + TAP_WIDTH)]
    row = y + 1800
    foot = mos_row(cell, "nfet_01v8", 10.0, 0.35, "A" * 15, {"A": ("nsrc", "en", "vss")}, x, row)
    park_p = mos_row(cell, "nfet_01v8", 1.0, 0.15, "A", {"A": ("psrc", "en_n", "vss")},
                     foot.diffusion.x1 + ROW_GAP, row)
    kn_trunk = draw(cell, "met2", x, row + 10900, x + 40000, row + 10900 + PAD)
    nsrc_trunk = draw(cell, "met2", x, row + 11500, lanes["nsrc"].x1, row + 11500 + TRUNK)

    # inverter NMOS and keeper
    row += 13800
    n_units = inverter_half(cell, "nfet_01v8_lvt", 0.5, 4, 0.42, ("out", "in", "nsrc"),
                            (("out", "out", "kn"), ("kn", "out", "vss")), x, row)
    follower_n = mos_row(cell, "nfet_01v8_lvt", 4.0, 0.15, "AA", {"A": ("vdd", "out", "fn")},
                         n_units[-1].diffusion.x1 + ROW_GAP, row)

    # channel: tap, feedback and restore resistors, trunks
    channel = row + 10900
    pins["vss_taps"].append(tap(cell, "substrate", x, channel, vss_reach, channel + TAP_WIDTH))
    low = channel + 1000
    feedback = poly_resistor(cell, 0.35, 123.0, x + 2200, low, segments=4)
    restore_p = poly_resistor(cell, 0.35, 2.0, feedback.extent[2] + 3120, low)
    restore_n = poly_resistor(cell, 0.35, 2.0, restore_p.extent[2] + 3120, low)
    cap_x = x + CAP_OFFSET
    in_trunk = draw(cell, "met2", lanes["in"].x0, low + 3200, cap_x - 1500, low + 3200 + TRUNK)
    out_trunk = draw(cell, "met2", x, low + 5000, cap_x - 800, low + 5000 + TRUNK)
    well_tap = tap(cell, "well", x, low + 6200, vdd_reach, low + 6200 + TAP_WIDTH)

    # inverter PMOS and keeper
    row = low + 7900
    p_units = inverter_half(cell, "pfet_01v8_lvt", 0.5, 6, 1.68, ("out", "in", "psrc"),
                            (("out", "out", "kp"), ("kp", "out", "vdd")), x, row)
    follower_p = mos_row(cell, "pfet_01v8_lvt", 8.0, 0.35, "AA", {"A": ("vss", "out", "fp")},
                         p_units[-1].diffusion.x1 + ROW_GAP, row)
    kp_trunk = draw(cell, "met2", x, row + 10900, x + 45000, row + 10900 + PAD)
    psrc_trunk = draw(cell, "met2", x, row + 11500, lanes["psrc"].x1, row + 11500 + TRUNK)

    # switches over the inverter
    row += 13800
    head = mos_row(cell, "pfet_01v8", 10.0, 0.35, "A" * 50, {"A": ("psrc", "en_n", "vdd")}, x, row)
    park_n = mos_row(cell, "pfet_01v8", 1.0, 0.15, "A", {"A": ("nsrc", "en", "vdd")},
                     head.diffusion.x1 + ROW_GAP, row)
    top_tap = tap(cell, "well", x, row + 10900, vdd_reach, row + 10900 + TAP_WIDTH)
    draw(cell, "nwell", x - 2 * WELL_AROUND, well_tap.y0 - WELL_AROUND, vdd_reach + WELL_AROUND,
         top_tap.y1 + WELL_AROUND)
    pins["vdd_taps"] = [well_tap, top_tap]

    # switch wiring
    for offset in (500, 5000):
        jumper(cell, foot.diffusion.x0 + offset, [bus(foot, "vss"), pins["vss_taps"][0]])
    for offset in (2500, 7500):
        jumper(cell, foot.diffusion.x0 + offset, [bus(foot, "nsrc"), nsrc_trunk])
    jumper(cell, park_p.diffusion.x0 + 160, [bus(park_p, "vss"), pins["vss_taps"][0]])
    for offset in (400, 10500, 20500, 30500):
        jumper(cell, head.diffusion.x0 + offset, [bus(head, "psrc"), psrc_trunk])
    for offset in (1500, 11500, 21500, 29500):
        jumper(cell, head.diffusion.x0 + offset, [bus(head, "vdd"), top_tap])
    jumper(cell, park_n.diffusion.x0 + 160, [bus(park_n, "vdd"), top_tap])

    # inverter and keeper wiring
    for units, source, source_trunk, keeper, keeper_trunk, rail, rail_tap in (
            (n_units, "nsrc", nsrc_trunk, "kn", kn_trunk, "vss", pins["vss_taps"][1]),
            (p_units, "psrc", psrc_trunk, "kp", kp_trunk, "vdd", well_tap)):
        for unit in units[::2]:
            left = unit.diffusion.x0
            jumper(cell, left + 400, [bus(unit, source), source_trunk])
            jumper(cell, left + 1500, [bus(unit, "out"), out_trunk])
            jumper(cell, left + 2600, [bar(unit, "in"), in_trunk])
        first, second = units[1], units[3]
        centre = bar(first, "out").centre[0] - PAD // 2
        jumper(cell, centre, [bus(first, "out"), bar(first, "out"), out_trunk])
        jumper(cell, bar(second, "out").centre[0] - PAD // 2, [bar(second, "out"), out_trunk])
        jumper(cell, first.diffusion.x0 + 2000, [bus(first, keeper), keeper_trunk])
        jumper(cell, second.diffusion.x0 + 2000, [bus(second, keeper), keeper_trunk])
        jumper(cell, second.diffusion.x0 + 5000, [bus(second, rail), rail_tap])

    # feedback and restore wiring
    # The feedback resistor's output end shares the first NMOS group's output jumper, which
    # crosses the same pad.
    jumper(cell, n_units[0].diffusion.x0 + 1500, [feedback.pin("a"), out_trunk])
    jumper(cell, feedback.pin("b").x0 + 100, [feedback.pin("b"), in_trunk])
    for resistor in (restore_p, restore_n):
        jumper(cell, resistor.pin("a").x0 + 100, [resistor.pin("a"), in_trunk])
    # The n follower's gate takes the last PMOS group's output jumper, which lands on the same trunk.
    jumper(cell, p_units[4].diffusion.x0 + 1500, [bar(follower_n, "out"), out_trunk])
    jumper(cell, bar(follower_p, "out").centre[0] - PAD // 2, [bar(follower_p, "out"), out_trunk])
    fn_stub = side_stub(cell, bus(follower_n, "fn"), 1500)
    fn_jog = wire(cell, "met2", restore_n.pin("b").x0, low - 25, fn_stub.x1, low + 375, [restore_n.pin("b")])
    jumper(cell, fn_stub.x1 - PAD, [fn_stub, fn_jog])
    fp_stub = side_stub(cell, bus(follower_p, "fp"), 1500)
    fp_jog = draw(cell, "met2", restore_p.pin("b").x0, low + 1500, fp_stub.x1, low + 1500 + PAD)
    # The fp drop keeps clear of the second keeper's output jumper, which crosses this row.
    jumper(cell, restore_p.pin("b").x0 + 930, [restore_p.pin("b"), fp_jog])
    jumper(cell, fp_stub.x1 - PAD, [fp_stub, fp_jog])
    if fp_stub.x1 + 300 > in_trunk.x1 - PAD:
        raise ValueError("the feedback capacitor's input via is too close to the fp jumper")

    # feedback capacitor, its bottom plate on the output
    feedback_cap = mim_cap(cell, 5.0, 5.0, cap_x, low + 3100)
    top_plate = feedback_cap.pin("top")
    stack(cell, (in_trunk.x1 - PAD, in_trunk.y0, in_trunk.x1, in_trunk.y1), "met2", "met4")
    draw(cell, "met4", in_trunk.x1 - PAD, in_trunk.y0, top_plate.x0 + 2000, in_trunk.y1)
    wire(cell, "met3", out_trunk.x1 - PAD, out_trunk.y0, feedback_cap.pin("bottom").x1, out_trunk.y1,
         [out_trunk])

    pins.update(
        in_trunk=in_trunk, out_trunk=out_trunk, nsrc_trunk=nsrc_trunk, psrc_trunk=psrc_trunk,
        en=[bar(foot, "en"), bar(park_n, "en")], en_n=[bar(head, "en_n"), bar(park_p, "en_n")],
        nsrc=bus(park_n, "nsrc"), psrc=bus(park_p, "psrc"),
        vdd=[bus(head, "vdd"), bus(follower_n, "vdd")], vss=[bus(follower_p, "vss")])
    return pins


def clamp(cell, kind, x, y):
    """A follower clamp in its guard ring, with its replica diode over the middle of the fingers
    and its drain resistor to the right of the ring."""
    model = {"n": "nfet_01v8", "p": "pfet_01v8"}[kind]
    gate, drain, body = {"n": ("gn", "dn", "vss"), "p": ("gp", "dp", "vdd")}[kind]
    fingers, width, replica_width = CLAMPS[kind]
    # The input takes the inner diffusions, so its junction is the smaller one.
    array = mos_row(cell, model, width, 0.15, "A" * fingers, {"A": ("in", gate, drain)}, x, y,
                    bus_width=CLAMP_BUS)
    middle = (array.diffusion.x0 + array.diffusion.x1) // (2 * GRID) * GRID
    replica = mos_row(cell, model, replica_width, 0.15, "A", {"A": (gate, gate, body)},
                      middle - 360, y + 12100)
    bounds = [Box("", *array.extent), Box("", *replica.extent)]
    ring = guard_ring(cell, {"n": "substrate", "p": "well"}[kind], *extent(bounds)).pins["ring"]
    jumper(cell, middle - PAD // 2, [bar(array, gate), bus(replica, gate), bar(replica, gate)])
    source = bus(replica, body)
    tie = draw(cell, "met2", source.x0 - 1500, source.y0, source.x1, source.y1)
    jumper(cell, tie.x0, [tie, ring[1]])

    # drain resistor, its lower bar under the drain bus and its rail end brought up to metal 2
    resistor = parallel_resistor(cell, *DRAIN_POLY, ring[3].x1 + 2000, y)
    drain_bus = bus(array, drain)
    strap(cell, (drain_bus.x0, drain_bus.y0, resistor.extent[0], drain_bus.y1))
    joints = []
    wire(cell, "met2", drain_bus.x1 - PAD, drain_bus.y0, resistor.pin("a").x1, drain_bus.y1, [resistor.pin("a")],
         joints)
    end = resistor.pin("b")
    rail = wire(cell, "met2", end.x0, end.y0, end.x1, end.y0 + RAIL_STUB, [end], joints)
    return {"in": bus(array, "in"), "rail": rail, "gate": bar(array, gate), "ring": ring,
            "poly_vias": (joints[0]["via1"], joints[1]["via1"])}


def clamp_paths():
    """What carries each clamp's current from the in port to its rail, as drawn.

    Each piece is a dict of its name and either metals, the width (um) of each stacked metal,
    or cut, a via layer and its count, with the number of such pieces in parallel.
    """
    strip = (CONTACT + 90) / 1000
    strap_width = (CLAMP_BUS - 2 * STRAP_INSET) / 1000
    stack_widths = {"met2": CLAMP_BUS / 1000, "met3": strap_width, "met4": strap_width}
    strip_vias = cut_count(CLAMP_BUS, VIA1, VIA1_SPACE, 85)
    lane_vias = (cut_count(RAIL, VIA2, VIA2_SPACE, VIAS["met3"][3])
                 * cut_count(RAIL_STUB, VIA2, VIA2_SPACE, VIAS["met3"][3]))
    paths = {}
    for kind, rail in (("n", "vdd"), ("p", "vss")):
        fingers, width, _ = CLAMPS[kind]
        to_poly, from_poly = clamp(gdstk.Cell("count"), kind, 0, 0)["poly_vias"]
        licons = cut_count(nm(width), CONTACT, CONTACT_SPACE, DIFF_AROUND_CONTACT)
        strip_mcons = cut_count(licons * CONTACT + (licons - 1) * CONTACT_SPACE + 160, CONTACT, MCON_SPACE, 0)
        paths[kind] = [
            {"name": "input lane", "metals": {"met2": IN_LANE / 1000, "met3": IN_LANE / 1000, "met4": IN_LANE / 1000}},
            {"name": "input bus", "metals": stack_widths},
            {"name": "input strip vias", "cut": ("via1", strip_vias), "parallel": fingers // 2},
            {"name": "input strips", "metals": {"met1": strip}, "parallel": fingers // 2},
            {"name": "input strip contacts", "cut": ("mcon", strip_mcons), "parallel": fingers // 2},
            {"name": "drain strip contacts", "cut": ("mcon", strip_mcons), "parallel": fingers // 2 + 1},
            {"name": "drain strips", "metals": {"met1": strip}, "parallel": fingers // 2 + 1},
            {"name": "drain strip vias", "cut": ("via1", strip_vias), "parallel": fingers // 2 + 1},
            {"name": "drain bus", "metals": stack_widths},
            {"name": "drain bus to poly vias", "cut": ("via1", to_poly)},
            {"name": "poly to rail stub vias", "cut": ("via1", from_poly)},
            {"name": f"{rail} stub", "metals": {"met2": RAIL_STUB / 1000}},
            {"name": f"{rail} stub to lane vias", "cut": ("via2", lane_vias)},
            {"name": f"{rail} lane", "metals": {"met3": RAIL / 1000}},
        ]
    return paths


def drain_poly_width():
    """Total width (um) of the parallel segments of one drain resistor."""
    width, _, columns = DRAIN_POLY
    return 2 * columns * width


def core(name):
    cell = gdstk.Cell(name)
    left = IN_LANE + 2000

    # lanes, left to right after the feedback capacitor
    lanes = {"in": Box("met3", 0, 0, IN_LANE, 0)}
    start = left + CAP_OFFSET + 5000 + 1400
    for index, net in enumerate(("en", "en_n", "nsrc", "psrc")):
        lanes[net] = Box("met3", start + index * LANE_PITCH, 0, start + index * LANE_PITCH + PAD, 0)
    lanes["vdd"] = Box("met3", start + 4 * LANE_PITCH, 0, start + 4 * LANE_PITCH + RAIL, 0)
    lanes["vss"] = Box("met3", lanes["vdd"].x1 + PAD, 0, lanes["vdd"].x1 + PAD + RAIL, 0)
    column = lanes["vss"].x1 + 1500
    on_lane = {net: [] for net in lanes}

    def out_to(net, pin, height=PAD):
        """A metal 2 stub from the right end of pin to its lane."""
        on_lane[net].append(draw(cell, "met2", pin.x1 - PAD, pin.y0, lanes[net].x1, pin.y0 + height))

    def in_to_lane(pin):
        strap(cell, (lanes["in"].x1, pin.y0, pin.x1, pin.y1))
        on_lane["in"].append(Box("met2", lanes["in"].x0, pin.y0, pin.x1, pin.y1))

    def rail_to(net, rail):
        out_to(net, rail, rail.y1 - rail.y0)

    def ring_to(net, ring, rail):
        """The ring's right side to its lane, clear above the clamp's rail stub."""
        side, low = ring[3], rail.y1 + 1000
        on_lane[net].append(wire(cell, "met2", side.x0, low, lanes[net].x1, low + PAD, [side]))

    # n clamp
    n_clamp = clamp(cell, "n", left, 3000)
    in_to_lane(n_clamp["in"])
    rail_to("vdd", n_clamp["rail"])
    ring_to("vss", n_clamp["ring"], n_clamp["rail"])

    # n clamp rest: 160 um of poly under its 5 pF decoupling
    gn = n_clamp["gate"]
    cap_n = mim_cap(cell, 50.0, 50.0, column, 200)
    rest_n = poly_resistor(cell, 0.35, 160.0, column + 3000, gn.y0 + GATE_FEED - 2950, segments=4)
    wire(cell, "met2", gn.x1 - PAD, rest_n.pin("b").y0 - 25, rest_n.pin("b").x1, rest_n.pin("b").y0 + 375,
         [rest_n.pin("b")])
    on_lane["vdd"].append(wire(cell, "met2", lanes["vdd"].x0, rest_n.pin("a").y0 - 25, rest_n.pin("a").x1,
                               rest_n.pin("a").y0 + 375, [rest_n.pin("a")]))
    draw(cell, "met2", gn.x1 - PAD, gn.y0, start - 1500, gn.y0 + GATE_FEED)
    stack(cell, (start - 3500, gn.y0, start - 1500, gn.y0 + GATE_FEED), "met2", "met4")
    draw(cell, "met4", start - 3500, gn.y0, cap_n.pin("top").x0 + 2000, gn.y0 + GATE_FEED)
    draw(cell, "met3", lanes["vss"].x0, 25000, cap_n.pin("bottom").x1, 27000)

    # LNA
    pins = lna(cell, left, 22000, lanes)
    on_lane["in"].append(pins["in_trunk"])
    on_lane["nsrc"].append(pins["nsrc_trunk"])
    on_lane["psrc"].append(pins["psrc_trunk"])
    on_lane["vdd"].extend(pins["vdd_taps"])
    on_lane["vss"].extend(pins["vss_taps"])
    for net in ("en", "en_n", "vdd", "vss"):
        for pin in pins[net]:
            out_to(net, pin)
    for net in ("nsrc", "psrc"):
        out_to(net, pins[net])

    # p clamp
    p_clamp = clamp(cell, "p", left, 92300)
    in_to_lane(p_clamp["in"])
    rail_to("vss", p_clamp["rail"])
    ring_to("vdd", p_clamp["ring"], p_clamp["rail"])

    # p clamp rest, its plate reached from above
    gp = p_clamp["gate"]
    cap_p = mim_cap(cell, 50.0, 50.0, column, 51800)
    rest_p = poly_resistor(cell, 0.35, 160.0, column + 3000, 96100, segments=4)
    plate_tap = column + 10000
    gp_line = draw(cell, "met2", gp.x1 - PAD, gp.y1 - GATE_FEED, plate_tap + 2000, gp.y1)
    wire(cell, "met2", rest_p.pin("b").x0, rest_p.pin("b").y0, rest_p.pin("b").x0 + PAD, gp_line.y1,
         [rest_p.pin("b")])
    wire(cell, "met3", plate_tap, cap_p.extent[3] - 200, plate_tap + 2000, gp_line.y1, [gp_line])
    on_lane["vss"].append(wire(cell, "met2", lanes["vss"].x0, rest_p.pin("a").y0 - 25, rest_p.pin("a").x1,
                               rest_p.pin("a").y0 + 375, [rest_p.pin("a")]))
    stack(cell, (lanes["vdd"].x0, 75000, lanes["vdd"].x1, 75000 + PAD), "met3", "met4")
    draw(cell, "met4", lanes["vdd"].x0, 75000, cap_p.pin("top").x0 + 2000, 75000 + PAD)

    # lanes, the input's a stack of metal 2 to 4 for the clamp current
    for net, joined in on_lane.items():
        if net == "in":
            lane = Box("met3", lanes[net].x0, min(pin.y0 for pin in joined), lanes[net].x1,
                       max(pin.y1 for pin in joined))
            stack(cell, (lane.x0, lane.y0, lane.x1, lane.y1), "met2", "met4")
        else:
            lane = jumper(cell, lanes[net].x0, joined, lanes[net].x1 - lanes[net].x0)
        if net not in ("nsrc", "psrc"):
            port_label(cell, net, lane)
    port_label(cell, "lna_out", pins["out_trunk"])
    return cell


# test cells

def body_tap(cell, kind, diffusion):
    """A tap strip left of a device's diffusion, for its body."""
    right = diffusion.x0 - TAP_TO_DIFF
    strip = tap(cell, kind, right - TAP_WIDTH, diffusion.y0, right, max(diffusion.y1, diffusion.y0 + 600))
    if kind == "well":
        short = half_up(NWELL_MIN_WIDTH - (strip.y1 - strip.y0) - 2 * WELL_AROUND)
        draw(cell, "nwell", strip.x0 - WELL_AROUND, strip.y0 - WELL_AROUND - short,
             diffusion.x1 + WELL_AROUND, strip.y1 + WELL_AROUND + short)
    return strip


def label_pins(cell, placed):
    for net, boxes in placed.pins.items():
        port_label(cell, net, boxes[0])


def mos_test(name, model, width, length, pattern, nets):
    cell = gdstk.Cell(name)
    row = mos_row(cell, model, width, length, pattern, nets)
    label_pins(cell, row)
    port_label(cell, "b", body_tap(cell, "well" if MOS[model]["well"] else "substrate", row.diffusion))
    return cell


def ring_test(name, model, kind):
    cell = gdstk.Cell(name)
    row = mos_row(cell, model, 1.0, 0.15, "AA", SINGLE)
    label_pins(cell, row)
    port_label(cell, "b", guard_ring(cell, kind, *row.extent).pin("ring"))
    return cell


def mim_test(name):
    cell = gdstk.Cell(name)
    label_pins(cell, mim_cap(cell, 10.0, 5.0))
    return cell


def resistor_test(name, drawing):
    cell = gdstk.Cell(name)
    resistor = drawing(cell)
    label_pins(cell, resistor)
    x0, y0, x1, _ = resistor.extent
    port_label(cell, "body", tap(cell, "substrate", x0, y0 - 1500, x1, y0 - 1500 + TAP_WIDTH))
    return cell


SINGLE = {"A": ("d", "g", "s")}
PAIR = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}

CELLS = {
    "etaclamp_core": core,
    "test_nfet_01v8": lambda name: mos_test(name, "nfet_01v8", 1.0, 0.15, "AAAA", SINGLE),
    "test_nfet_01v8_lvt": lambda name: mos_test(name, "nfet_01v8_lvt", 1.0, 0.5, "AAA", SINGLE),
    "test_pfet_01v8": lambda name: mos_test(name, "pfet_01v8", 2.0, 0.15, "AA", SINGLE),
    "test_pfet_01v8_lvt": lambda name: mos_test(name, "pfet_01v8_lvt", 1.0, 0.35, "AAAA", SINGLE),
    "test_nfet_abba": lambda name: mos_test(name, "nfet_01v8_lvt", 1.0, 0.15, "ABBA", PAIR),
    "test_pfet_abba": lambda name: mos_test(name, "pfet_01v8", 1.0, 0.5, "ABBAABBA", PAIR),
    "test_ring_substrate": lambda name: ring_test(name, "nfet_01v8", "substrate"),
    "test_ring_well": lambda name: ring_test(name, "pfet_01v8", "well"),
    "test_mim": mim_test,
    "test_res_high_po": lambda name: resistor_test(name, lambda cell: poly_resistor(cell, 0.35, 20.0)),
    "test_res_meander": lambda name: resistor_test(name, lambda cell: poly_resistor(cell, 0.35, 40.0, segments=4)),
    "test_res_parallel": lambda name: resistor_test(name, lambda cell: parallel_resistor(cell, 5.73, 0.52, 3)),
}


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder for the GDS files, one a cell")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(CELLS)
    if unknown:
        parser.error(f"unknown cells: {' '.join(sorted(unknown))}")
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        print(write(CELLS[name](name), args.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
