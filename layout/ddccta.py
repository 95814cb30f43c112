#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ddccta.py  drawing frame of the DDCCTA on SKY130 layers
# ----------------------------------------------------------------------------
import math
import os
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

# Layer numbers come from the kit's KLayout layer properties, read at run time.
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# A pin is a rectangle (x1, y1, x2, y2) in um on one metal (met1, met2, ...).
Pin = namedtuple("Pin", "metal box")


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- grid
DBU  = 0.001   # um a database unit
GRID = 0.005   # um, manufacturing grid


def snap(value, down=False):
    """Nearest grid point in um, or the one below."""
    steps = value / GRID
    steps = math.floor(steps + 1e-6) if down else math.floor(steps + 0.5)
    return round(steps * GRID, 3)


def to_dbu(value):
    return int(round(snap(value) / DBU))


# ---------------------------------------------------------------- rules, um
# contacts, one-direction enclosures marked "one"
LICON             = 0.17    # size and space
POLY_OVER_LICON   = 0.05
POLY_OVER_LICON1  = 0.08    # one
DIFF_OVER_LICON1  = 0.06    # one, also clears the gate by 0.055
LI_OVER_LICON1    = 0.08    # one
TAP_OVER_LICON1   = 0.12    # one
MET1_OVER_MCON1   = 0.06    # one

# MOS unit
DIFF_CONTACTED    = 0.29    # source and drain length
POLY_ENDCAP       = 0.13
GATE_BAR_GAP      = 0.25    # diffusion to gate contact bar
GATE_BAR          = 0.33
IMPLANT_OVER      = 0.125   # nsdm and psdm past diffusion and tap
LVTN_OVER         = 0.18
NPC_OVER          = 0.10
MET_STRIP         = 0.26    # narrowest met1 or met2 that takes a via
SOURCE_BUS_GAP    = 0.20
MIN_WIDTH         = 0.42

# wells and rings
NWELL_OVER_TAP    = 0.18
TAP_RING          = 0.50

# MIM capacitor
CAPM_BOTTOM_OVER  = 0.20    # met3 past capm
CAPM_VIA_INSIDE   = 0.20    # capm past via3
CAPM_TOP_INSIDE   = 0.10    # met4 edge inside capm

# cut above each metal: size, space, enclosure below and above (all round, one)
Cut = namedtuple("Cut", "layer size space below_all below_one above_all above_one")
CUTS = {
    "li1":  Cut("mcon",  0.17, 0.19, 0.0,   0.0,   0.03,  0.06),
    "met1": Cut("via",   0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    "met2": Cut("via2",  0.20, 0.20, 0.04,  0.085, 0.065, 0.065),
    "met3": Cut("via3",  0.20, 0.20, 0.06,  0.09,  0.065, 0.065),
}
METALS   = ["li1", "met1", "met2", "met3", "met4"]
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# kind: implant, low-Vt marker, shortest L
MOS_KINDS = {
    "pfet_01v8":     ("psdm", False, 0.15),
    "pfet_01v8_lvt": ("psdm", True,  0.35),
    "nfet_01v8":     ("nsdm", False, 0.15),
    "nfet_01v8_lvt": ("nsdm", True,  0.15),
}


# ---------------------------------------------------------------- layers
@lru_cache(maxsize=None)
def kit_layers():
    """Layer numbers by name (met1.drawing, met1.pin, ...) from the kit."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(pdk_root) / LAYER_PROPERTIES
    if not path.is_file():
        raise LayoutError(f"{path}: no layer properties")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or " - " not in name or not source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name.split(" - ")[0].strip()] = (int(number), int(datatype))
    return layers


def layer_index(layout, name):
    if name not in kit_layers():
        raise LayoutError(f"{name}: not in the kit's layer properties")
    number, datatype = kit_layers()[name]
    return layout.layer(number, datatype)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# ---------------------------------------------------------------- boxes
def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def bounds(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def rect(cell, name, box):
    """Draw one rectangle in um; the corner and the size are snapped apart."""
    x1, y1, x2, y2 = box
    left, bottom = snap(min(x1, x2)), snap(min(y1, y2))
    width, height = snap(abs(x2 - x1)), snap(abs(y2 - y1))
    if width <= 0 or height <= 0:
        raise LayoutError(f"{name}: empty rectangle {box}")
    right, top = round(left + width, 3), round(bottom + height, 3)
    shape = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return (left, bottom, right, top)


def cut_array(cell, layer, region, size, space):
    """Fill a region with as many centred cuts as fit; at least one must."""
    x1, y1, x2, y2 = region
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-6)
    rows = int((y2 - y1 + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise LayoutError(f"{layer}: no cut fits in {region}")
    left = x1 + snap((x2 - x1 - columns * pitch + space) / 2, down=True)
    bottom = y1 + snap((y2 - y1 - rows * pitch + space) / 2, down=True)
    cuts = []
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cuts.append(rect(cell, f"{layer}.drawing", (x, y, x + size, y + size)))
    return bounds(cuts)


def inset(box, along, across):
    """Shrink a box by `along` on its long axis and `across` on its short one."""
    x1, y1, x2, y2 = box
    if x2 - x1 >= y2 - y1:
        return (x1 + along, y1 + across, x2 - along, y2 - across)
    return (x1 + across, y1 + along, x2 - across, y2 - along)


# ---------------------------------------------------------------- via stacks
def via_stack(cell, box, bottom, top):
    """Metal box on every level from bottom to top (li1..met4) with cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise LayoutError(f"via stack {bottom} to {top}: bottom must lie below top")
    area = (box[2] - box[0]) * (box[3] - box[1])
    for metal in METALS[low:high + 1]:
        if area < MIN_AREA[metal]:
            raise LayoutError(f"via stack {box}: {metal} below its minimum area")
        rect(cell, f"{metal}.drawing", box)
    for metal in METALS[low:high]:
        cut = CUTS[metal]
        along = max(cut.below_one, cut.above_one)
        across = max(cut.below_all, cut.above_all)
        cut_array(cell, cut.layer, inset(box, along, across), cut.size, cut.space)
    return {metal: Pin(metal, box) for metal in METALS[low:high + 1]}


# ---------------------------------------------------------------- MOS unit
def mos(cell, kind, x, y, w, l, fingers=1):
    """MOS unit with the lower left corner of its diffusion at (x, y).

    Gates run up the page into a poly contact bar above the diffusion.
    Diffusions go source, drain, source from the left, so sources meet on a
    met1 bus below and drains on a met2 bar across the middle.
    """
    if kind not in MOS_KINDS:
        raise LayoutError(f"{kind}: unknown MOS kind")
    implant, low_vt, shortest = MOS_KINDS[kind]
    if w < MIN_WIDTH or l < shortest or fingers < 1:
        raise LayoutError(f"{kind}: W = {w}, L = {l}, {fingers} fingers out of range")
    mcon, via = CUTS["li1"], CUTS["met1"]
    pitch = DIFF_CONTACTED + l
    top = y + w
    drawn = []

    # diffusion and implants
    diff = (x, y, x + fingers * pitch + DIFF_CONTACTED, top)
    drawn.append(rect(cell, "diff.drawing", diff))
    drawn.append(rect(cell, f"{implant}.drawing", grow(diff, IMPLANT_OVER)))
    if low_vt:
        drawn.append(rect(cell, "lvtn.drawing", grow(diff, LVTN_OVER)))

    # gates and contact bar
    bar_bottom = top + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR
    gates = []
    for finger in range(fingers):
        left = x + DIFF_CONTACTED + finger * pitch
        gates.append(rect(cell, "poly.drawing", (left, y - POLY_ENDCAP, left + l, bar_top)))
    bar_left, bar_right = gates[0][0], gates[-1][2]
    shortfall = LICON + 2 * POLY_OVER_LICON - (bar_right - bar_left)
    if shortfall > 0:
        extra = snap(shortfall / 2, down=True) + GRID
        bar_left, bar_right = bar_left - extra, bar_right + extra
    bar = rect(cell, "poly.drawing", (bar_left, bar_bottom, bar_right, bar_top))
    drawn.append(bar)

    contacts = cut_array(cell, "licon1", (bar[0] + POLY_OVER_LICON, bar[1] + POLY_OVER_LICON1,
                                          bar[2] - POLY_OVER_LICON, bar[3] - POLY_OVER_LICON1), LICON, LICON)
    drawn.append(rect(cell, "npc.drawing", grow(contacts, NPC_OVER)))
    reach = LI_OVER_LICON1 - POLY_OVER_LICON
    gate_li = rect(cell, "li1.drawing", (bar[0] - reach, contacts[1], bar[2] + reach, contacts[3]))
    mcons = cut_array(cell, "mcon", gate_li, mcon.size, mcon.space)
    middle = (mcons[1] + mcons[3]) / 2
    gate_met1 = rect(cell, "met1.drawing", (gate_li[0] - MET1_OVER_MCON1, middle - MET_STRIP / 2,
                                            gate_li[2] + MET1_OVER_MCON1, middle + MET_STRIP / 2))
    drawn.append(gate_met1)

    # source and drain contacts
    strips = []
    for region in range(fingers + 1):
        left = x + region * pitch
        centre = left + DIFF_CONTACTED / 2
        cut_array(cell, "licon1", (left + DIFF_OVER_LICON1, y + DIFF_OVER_LICON1,
                                   left + DIFF_CONTACTED - DIFF_OVER_LICON1, top - DIFF_OVER_LICON1),
                  LICON, LICON)
        reach = LI_OVER_LICON1 - DIFF_OVER_LICON1
        li = rect(cell, "li1.drawing", (centre - LICON / 2, y - reach, centre + LICON / 2, top + reach))
        cut_array(cell, "mcon", (li[0], y, li[2], top), mcon.size, mcon.space)
        strips.append((centre - MET_STRIP / 2, y - MET1_OVER_MCON1, centre + MET_STRIP / 2, top + MET1_OVER_MCON1))

    # source bus on met1
    bus_top = y - MET1_OVER_MCON1 - SOURCE_BUS_GAP
    bus_bottom = bus_top - MET_STRIP
    sources = strips[0::2]
    for strip in sources:
        drawn.append(rect(cell, "met1.drawing", (strip[0], bus_bottom, strip[2], strip[3])))
    source_bus = rect(cell, "met1.drawing", (sources[0][0], bus_bottom, sources[-1][2], bus_top))
    drawn.append(source_bus)

    # drain bar on met2
    middle = y + w / 2
    vias = []
    for strip in strips[1::2]:
        drawn.append(rect(cell, "met1.drawing", strip))
        centre = (strip[0] + strip[2]) / 2
        vias.append(rect(cell, "via.drawing", (centre - via.size / 2, middle - via.size / 2,
                                               centre + via.size / 2, middle + via.size / 2)))
    drain_bar = rect(cell, "met2.drawing", (vias[0][0] - via.above_one, middle - MET_STRIP / 2,
                                            vias[-1][2] + via.above_one, middle + MET_STRIP / 2))
    drawn.append(drain_bar)

    return {
        "gate":   Pin("met1", gate_met1),
        "source": Pin("met1", source_bus),
        "drain":  Pin("met2", drain_bar),
        "extent": bounds(drawn),
    }


def mos_extent(kind, w, l, fingers=1):
    """Extent of a MOS unit drawn with its diffusion corner at the origin."""
    scratch = new_layout()
    return mos(scratch.create_cell("scratch"), kind, 0, 0, w, l, fingers)["extent"]


# ---------------------------------------------------------------- taps and wells
def tap_ring(cell, inner, implant, width=TAP_RING):
    """Contacted tap ring whose inner edge is `inner`; returns its met1 sides
    in the order bottom, top, left, right."""
    x1, y1, x2, y2 = inner
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    met1 = []
    for side in sides:
        rect(cell, "tap.drawing", side)
        rect(cell, f"{implant}.drawing", grow(side, IMPLANT_OVER))
        rect(cell, "li1.drawing", side)
        met1.append(rect(cell, "met1.drawing", side))
        cut_array(cell, "licon1", inset(side, TAP_OVER_LICON1, 0.0), LICON, LICON)
        cut_array(cell, "mcon", inset(side, MET1_OVER_MCON1, 0.0), CUTS["li1"].size, CUTS["li1"].space)
    return met1


def guarded_nwell(cell, box, clearance=0.5, gap=0.5):
    """N-well around `box` with an n-tap ring inside its edge and a p-tap
    guard ring outside it, both contacted up to met1."""
    well_ring = grow(box, clearance)
    well_sides = tap_ring(cell, well_ring, "nsdm")
    nwell = rect(cell, "nwell.drawing", grow(well_ring, TAP_RING + NWELL_OVER_TAP))
    guard_ring = grow(nwell, gap)
    guard_sides = tap_ring(cell, guard_ring, "psdm")
    return {
        "well":      [Pin("met1", side) for side in well_sides],
        "substrate": [Pin("met1", side) for side in guard_sides],
        "extent":    grow(guard_ring, TAP_RING + IMPLANT_OVER),
    }


# ---------------------------------------------------------------- MIM capacitor
def mim_cap(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l um (capm) with its lower left corner at (x, y).
    The bottom plate is met3, the top plate met4 through a via3 array."""
    capm = rect(cell, "capm.drawing", (x, y, x + w, y + l))
    bottom = rect(cell, "met3.drawing", grow(capm, CAPM_BOTTOM_OVER))
    cut = CUTS["met3"]
    cut_array(cell, cut.layer, grow(capm, -CAPM_VIA_INSIDE), cut.size, cut.space)
    top = rect(cell, "met4.drawing", grow(capm, -CAPM_TOP_INSIDE))
    return {"top": Pin("met4", top), "bottom": Pin("met3", bottom), "extent": bottom}


# ---------------------------------------------------------------- ports and output
def port(cell, pin, name, box=None):
    """Port on a metal: a pin rectangle and the name as text on the label
    purpose at its centre, as Magic reads them into a port."""
    box = rect(cell, f"{pin.metal}.pin", box or pin.box)
    centre = db.Point(to_dbu((box[0] + box[2]) / 2), to_dbu((box[1] + box[3]) / 2))
    cell.shapes(layer_index(cell.layout(), f"{pin.metal}.label")).insert(db.Text(name, db.Trans(centre)))
    return box


def write_gds(layout, path):
    """Write GDS, only below build/ because layout output is never committed."""
    path = Path(path).resolve()
    if BUILD.resolve() not in path.parents:
        raise LayoutError(f"{path}: GDS goes below {BUILD}")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
