#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ddccta.py  drawn DDCC and TA on SKY130 layers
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


# ================================================================ cells
# Every device is a chain of gates across one diffusion. Each terminal rises
# straight up on met2 (met4 from a MIM top plate) into the channel above its
# band, where every net of the band has one met3 track. Nets that reach more
# than one band meet on a met4 trunk right of the bands.

Terminal = namedtuple("Terminal", "net x y metal")
Item = namedtuple("Item", "cell extent terminals")

RISER        = 0.28    # met2 riser width
TRACK        = 0.40    # met3 track and met4 trunk width
TRACK_PITCH  = 1.00
ITEM_GAP     = 1.60
CHANNEL_GAP  = 0.80    # band edge to the first or last track
GATE_REACH   = 0.45    # gate via left of the diffusion
MIM_KEEPOUT  = 1.40    # capm to any unrelated met3
MIM_TAB      = 1.00    # bottom-plate tab above the capm edge
RISER_SPACE  = 0.42


# ---------------------------------------------------------------- chain of gates
def chain(layout, kind, w, l, nets, gates):
    """Gates across one diffusion, with its lower left corner at the origin.

    nets names the diffusion columns from the left and gates the gates between
    them. Neighbouring gates on one net share a contact bar. A chain with a
    single gate net reaches it at its left end; one with several needs gates
    long enough for a riser between the columns.
    """
    if kind not in MOS_KINDS:
        raise LayoutError(f"{kind}: unknown MOS kind")
    implant, low_vt, shortest = MOS_KINDS[kind]
    if w < MIN_WIDTH or l < shortest or len(nets) != len(gates) + 1:
        raise LayoutError(f"{kind}: W = {w}, L = {l}, {len(gates)} gates out of range")
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(index)
        else:
            runs.append((net, [index]))
    if len(runs) > 1 and l < 0.55:
        raise LayoutError(f"{kind}: L = {l} leaves no room for a gate riser between columns")

    cell = layout.create_cell(f"chain_{layout.cells()}")
    mcon = CUTS["li1"]
    pitch = DIFF_CONTACTED + l
    drawn, terminals = [], []

    # diffusion and implants
    diff = (0, 0, len(gates) * pitch + DIFF_CONTACTED, w)
    drawn.append(rect(cell, "diff.drawing", diff))
    drawn.append(rect(cell, f"{implant}.drawing", grow(diff, IMPLANT_OVER)))
    if low_vt:
        drawn.append(rect(cell, "lvtn.drawing", grow(diff, LVTN_OVER)))

    # gates, one contact bar a run
    bar_bottom = w + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR
    contact_rows = []
    for net, members in runs:
        lefts = [DIFF_CONTACTED + index * pitch for index in members]
        for left in lefts:
            drawn.append(rect(cell, "poly.drawing", (left, -POLY_ENDCAP, left + l, bar_top)))
        bar_left, bar_right = lefts[0], lefts[-1] + l
        shortfall = LICON + 2 * POLY_OVER_LICON - (bar_right - bar_left)
        if shortfall > 0:
            extra = snap(shortfall / 2, down=True) + GRID
            bar_left, bar_right = bar_left - extra, bar_right + extra
        bar = rect(cell, "poly.drawing", (bar_left, bar_bottom, bar_right, bar_top))
        contacts = cut_array(cell, "licon1", (bar[0] + POLY_OVER_LICON, bar[1] + POLY_OVER_LICON1,
                                              bar[2] - POLY_OVER_LICON, bar[3] - POLY_OVER_LICON1),
                             LICON, LICON)
        contact_rows.append(contacts)
        reach = LI_OVER_LICON1 - POLY_OVER_LICON
        gate_li = rect(cell, "li1.drawing", (bar[0] - reach, contacts[1], bar[2] + reach, contacts[3]))
        mcons = cut_array(cell, "mcon", gate_li, mcon.size, mcon.space)
        middle = (mcons[1] + mcons[3]) / 2
        left = mcons[0] - MET1_OVER_MCON1
        if len(runs) == 1:
            left = -GATE_REACH - CUTS["met1"].size / 2 - CUTS["met1"].below_one
            riser_x = -GATE_REACH
        else:
            centre = members[len(members) // 2]
            riser_x = DIFF_CONTACTED + centre * pitch + l / 2
        drawn.append(rect(cell, "met1.drawing", (left, middle - MET_STRIP / 2,
                                                 mcons[2] + MET1_OVER_MCON1, middle + MET_STRIP / 2)))
        terminals.append(Terminal(net, riser_x, middle, "met1"))
    drawn.append(rect(cell, "npc.drawing", grow(bounds(contact_rows), NPC_OVER)))

    # source and drain columns
    for column, net in enumerate(nets):
        left = column * pitch
        centre = left + DIFF_CONTACTED / 2
        cut_array(cell, "licon1", (left + DIFF_OVER_LICON1, DIFF_OVER_LICON1,
                                   left + DIFF_CONTACTED - DIFF_OVER_LICON1, w - DIFF_OVER_LICON1),
                  LICON, LICON)
        reach = LI_OVER_LICON1 - DIFF_OVER_LICON1
        li = rect(cell, "li1.drawing", (centre - LICON / 2, -reach, centre + LICON / 2, w + reach))
        cut_array(cell, "mcon", (li[0], 0, li[2], w), mcon.size, mcon.space)
        rect(cell, "met1.drawing", (centre - MET_STRIP / 2, -MET1_OVER_MCON1,
                                    centre + MET_STRIP / 2, w + MET1_OVER_MCON1))
        terminals.append(Terminal(net, centre, w - 0.1, "met1"))

    extent = bounds(drawn)
    extent = (min(extent[0], -GATE_REACH - RISER / 2), extent[1], extent[2], extent[3])
    return Item(cell, extent, terminals)


# ---------------------------------------------------------------- MIM unit
def mim_unit(layout, w, l, top_net, bottom_net):
    """cap_mim_m3_1 with a bottom-plate tab and a top-plate riser above it;
    its extent keeps unrelated met3 clear of the capm."""
    cell = layout.create_cell(f"mim_{layout.cells()}")
    mim_cap(cell, 0, 0, w, l)
    tab_x = snap(w / 4)
    rect(cell, "met3.drawing", (tab_x - 0.4, l, tab_x + 0.4, l + MIM_TAB))
    top_x = snap(3 * w / 4)
    rect(cell, "met4.drawing", (top_x - TRACK / 2, l - 1.0, top_x + TRACK / 2, l - CAPM_TOP_INSIDE))
    terminals = [Terminal(bottom_net, tab_x, l + 0.6, "met3"),
                 Terminal(top_net, top_x, l - 0.5, "met4")]
    return Item(cell, grow((0, 0, w, l), MIM_KEEPOUT), terminals)


# ---------------------------------------------------------------- rows of items
def place_row(layout, items, gap=ITEM_GAP):
    """Items side by side with their extents bottom-aligned, as one new item."""
    cell = layout.create_cell(f"row_{layout.cells()}")
    x, extents, terminals = 0.0, [], []
    for item in items:
        dx, dy = snap(x - item.extent[0]), snap(-item.extent[1])
        cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(to_dbu(dx), to_dbu(dy))))
        extents.append((item.extent[0] + dx, item.extent[1] + dy, item.extent[2] + dx, item.extent[3] + dy))
        terminals += [t._replace(x=round(t.x + dx, 3), y=round(t.y + dy, 3)) for t in item.terminals]
        x = extents[-1][2] + gap
    return Item(cell, bounds(extents), terminals)


def ring_corner(sides):
    """Riser point on the top-left corner of a tap ring."""
    top, left = sides[1].box, sides[2].box
    return (left[0] + left[2]) / 2, (top[1] + top[3]) / 2


def well_row(layout, items, well_net, substrate="vss", gap=ITEM_GAP):
    """Items in one n-well, n-tap ring inside and p-tap guard ring outside."""
    row = place_row(layout, items, gap)
    guard = guarded_nwell(row.cell, row.extent)
    terminals = list(row.terminals)
    for net, sides in ((well_net, guard["well"]), (substrate, guard["substrate"])):
        x, y = ring_corner(sides)
        terminals.append(Terminal(net, x, y, "met1"))
    return Item(row.cell, guard["extent"], terminals)


def substrate_row(layout, items, net="vss", gap=ITEM_GAP):
    """NMOS items inside one p-tap ring."""
    row = place_row(layout, items, gap)
    inner = grow(row.extent, 0.5)
    sides = [Pin("met1", side) for side in tap_ring(row.cell, inner, "psdm")]
    x, y = ring_corner(sides)
    extent = grow(inner, TAP_RING + IMPLANT_OVER)
    return Item(row.cell, extent, row.terminals + [Terminal(net, x, y, "met1")])


# ---------------------------------------------------------------- bands, channels, trunks
class Floor:
    """Bands stacked upwards, each with its channel of tracks above it."""

    def __init__(self, name):
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)
        self.y = 0.0
        self.right = 0.0
        self.tracks = {}   # net -> [(y, x_low, x_high)]
        self.wells = []

    def band(self, item, x=0.0):
        dx, dy = snap(x - item.extent[0]), snap(self.y - item.extent[1])
        self.top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(to_dbu(dx), to_dbu(dy))))
        top = item.extent[3] + dy
        self.right = max(self.right, item.extent[2] + dx)
        terminals = [t._replace(x=round(t.x + dx, 3), y=round(t.y + dy, 3)) for t in item.terminals]

        ordered = sorted(terminals, key=lambda t: t.x)
        for left, right in zip(ordered, ordered[1:]):
            if left.net != right.net and right.x - left.x < RISER_SPACE:
                raise LayoutError(f"risers of {left.net} and {right.net} at {left.x} um are too close")

        nets = sorted({t.net for t in terminals}, key=lambda net: min(t.x for t in terminals if t.net == net))
        track_y = {net: snap(top + CHANNEL_GAP + TRACK / 2 + index * TRACK_PITCH) for index, net in enumerate(nets)}
        for terminal in terminals:
            self.riser(terminal, track_y[terminal.net])
        for net in nets:
            near = [t.x for t in terminals if t.net == net]
            self.tracks.setdefault(net, []).append((track_y[net], min(near), max(near)))
        self.y = snap(top + 2 * CHANNEL_GAP + len(nets) * TRACK_PITCH)

    def riser(self, terminal, track):
        x, y = terminal.x, terminal.y
        via1, via2, via3 = CUTS["met1"], CUTS["met2"], CUTS["met3"]
        if terminal.metal == "met4":
            rect(self.top, "met4.drawing", (x - TRACK / 2, y, x + TRACK / 2, track + TRACK / 2))
            rect(self.top, "via3.drawing", (x - via3.size / 2, track - via3.size / 2,
                                            x + via3.size / 2, track + via3.size / 2))
            return
        if terminal.metal == "met1":
            rect(self.top, "via.drawing", (x - via1.size / 2, y - via1.size / 2, x + via1.size / 2, y + via1.size / 2))
            start = y - via1.size / 2 - via1.above_one
        else:
            rect(self.top, "via2.drawing", (x - via2.size / 2, y - via2.size / 2, x + via2.size / 2, y + via2.size / 2))
            start = y - via2.size / 2 - via2.below_one
        end = track + via2.size / 2 + via2.below_one
        rect(self.top, "met2.drawing", (x - RISER / 2, start, x + RISER / 2, end))
        rect(self.top, "via2.drawing", (x - via2.size / 2, track - via2.size / 2,
                                        x + via2.size / 2, track + via2.size / 2))

    def finish(self, ports):
        """Tracks, trunks for nets in several bands, port pins, then flatten."""
        via3 = CUTS["met3"]
        trunk_x = snap(self.right + 1.5)
        for net in sorted(self.tracks, key=lambda net: -len(self.tracks[net])):
            pieces = self.tracks[net]
            trunk = None
            if len(pieces) > 1:
                trunk = trunk_x
                trunk_x = snap(trunk_x + TRACK_PITCH)
                low, high = min(p[0] for p in pieces), max(p[0] for p in pieces)
                rect(self.top, "met4.drawing", (trunk - TRACK / 2, low - TRACK / 2 - 0.1,
                                                trunk + TRACK / 2, high + TRACK / 2 + 0.1))
            for y, left, right in pieces:
                if trunk is not None:
                    right = trunk
                    rect(self.top, "via3.drawing", (trunk - via3.size / 2, y - via3.size / 2,
                                                    trunk + via3.size / 2, y + via3.size / 2))
                right = max(right, left + 1.0)
                rect(self.top, "met3.drawing", (left - 0.35, y - TRACK / 2, right + 0.35, y + TRACK / 2))
        for name in ports:
            if name not in self.tracks:
                raise LayoutError(f"port {name} has no track")
            y, left, _ = self.tracks[name][0]
            port(self.top, Pin("met3", (left - 0.35, y - TRACK / 2, left + 0.65, y + TRACK / 2)), name)
        self.top.flatten(True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                cell.delete()


# ---------------------------------------------------------------- device helpers
def fingers(layout, kind, w, l, count, outer, inner, gate):
    """count equal fingers on one gate, columns alternating from outer."""
    nets = [outer if column % 2 == 0 else inner for column in range(count + 1)]
    return chain(layout, kind, w, l, nets, [gate] * count)


# ---------------------------------------------------------------- DDCC
DDCC_PORTS = "yp1 yp2 yn1 yn2 x xs d1 d1s wella wellb ib vbg vcm settle vdd vss".split()
CB = 22.2


def pair_island(layout, well, drain, near, third, switched):
    """Two pair fingers, half of the well's pseudo-resistors and settle switches.

    near takes a whole antiparallel pair, and third one device of the third
    input's pair (a gate net and a column). switched is the third input's
    switch, or the well itself for a dummy, so every island holds the same shapes.
    """
    plvt = "pfet_01v8_lvt"
    gate, column = third
    return well_row(layout, [
        fingers(layout, plvt, 5, 5, 2, "s", drain, "vbg"),
        chain(layout, "pfet_01v8", 0.42, 1, [well, near, well], [well, near]),
        chain(layout, "pfet_01v8", 0.42, 1, [well, column], [gate]),
        chain(layout, plvt, 0.42, 0.35, [near, well], ["settleb"]),
        chain(layout, plvt, 0.42, 0.35, [switched, well], ["settleb" if switched != well else well]),
    ], well)


def draw_ddcc():
    floor = Floor("ddcc")
    layout = floor.layout
    nfet, nlvt = "nfet_01v8", "nfet_01v8_lvt"
    pfet, plvt = "pfet_01v8", "pfet_01v8_lvt"

    # drain sinks and FVF shunt
    floor.band(substrate_row(layout, [
        chain(layout, nfet, 2, 20, ["vss", "n4a", "d1", "n4b", "vss"], ["nb"] * 4),
        fingers(layout, nlvt, 2, 1, 2, "vss", "s", "d1s"),
    ]))
    floor.band(substrate_row(layout, [
        chain(layout, nfet, 2, 20, ["vss", "n5a", "d2", "n5b", "vss"], ["nb"] * 4),
        fingers(layout, nlvt, 2, 1, 3, "vss", "x", "d2"),
    ]))

    # pull-up gate sink, settle inverter, NMOS reference
    floor.band(substrate_row(layout, [
        chain(layout, nfet, 0.5, 20, ["gr", "nrs1", "nrs2", "nrs3", "vss"], ["nb"] * 4),
        chain(layout, nfet, 0.42, 0.5, ["vss", "settleb"], ["settle"]),
    ]))
    floor.band(substrate_row(layout, [
        chain(layout, nfet, 2, 20, ["nb", "nd", "vss"], ["nb"] * 2),
    ]))

    # bias mirrors, tail and pull-up
    floor.band(well_row(layout, [
        fingers(layout, plvt, 2, 2, 2, "vdd", "ib", "ib"),
        fingers(layout, plvt, 2, 2, 1, "vdd", "nb", "ib"),
        fingers(layout, plvt, 2, 2, 6, "vdd", "s", "ib"),
        fingers(layout, plvt, 2, 2, 3, "vdd", "x", "gp"),
        fingers(layout, plvt, 8, 1, 1, "ib", "gr", "gr"),
        chain(layout, pfet, 0.84, 0.5, ["vdd", "settleb"], ["settle"]),
    ], "vdd"))
    floor.band(well_row(layout, [
        chain(layout, plvt, 0.9, 20, ["gp", "nr1", "ib"], ["gr"] * 2),
    ], "vdd"))

    # input pair, A B over B A
    floor.band(place_row(layout, [
        pair_island(layout, "wella", "d2", "yp1", ("wella", "vcm"), "vcm"),
        pair_island(layout, "wellb", "d1", "yn1", ("wellb", "xs"), "xs"),
    ]))
    floor.band(place_row(layout, [
        pair_island(layout, "wellb", "d1", "yn2", ("xs", "xs"), "wellb"),
        pair_island(layout, "wella", "d2", "yp2", ("vcm", "vcm"), "wella"),
    ]))

    # bulk capacitors, common centroid with dummies on vss
    grid = [
        [("wellb", "yn1"), ("wella", "vcm"), ("vss", "vss")],
        [("wella", "yp2"), ("vss", "vss"), ("wellb", "yn2")],
        [("vss", "vss"), ("wellb", "xs"), ("wella", "yp1")],
    ]
    for row in grid:
        floor.band(place_row(layout, [mim_unit(layout, CB, CB, top, bottom) for top, bottom in row], gap=0.0))

    # compensation
    floor.band(place_row(layout, [
        mim_unit(layout, 22, 22, "d2", "gp"),
        mim_unit(layout, 12.25, 12.25, "d1", "vss"),
        mim_unit(layout, 8.6, 8.6, "d2", "x"),
    ], gap=0.0))

    floor.finish(DDCC_PORTS)
    return floor


# ---------------------------------------------------------------- TA
TA_PORTS = "tp tn op on iset vdd vss".split()


def draw_ta():
    floor = Floor("ta")
    layout = floor.layout
    pfet, plvt, nfet = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"

    # NMOS mirrors: bottoms, then cascodes
    floor.band(substrate_row(layout, [
        chain(layout, nfet, 1, 20, ["ncas", "vss"], ["ncas"]),
        fingers(layout, nfet, 16, 4, 1, "vss", "load_p_mid", "drain_p"),
        fingers(layout, nfet, 16, 4, 1, "vss", "op_sink_mid", "drain_p"),
        fingers(layout, nfet, 16, 4, 1, "vss", "turn_mid", "drain_p"),
        fingers(layout, nfet, 16, 4, 1, "vss", "load_n_mid", "drain_n"),
        fingers(layout, nfet, 16, 4, 1, "vss", "on_sink1_mid", "drain_n"),
        fingers(layout, nfet, 16, 4, 1, "vss", "on_sink2_mid", "drain_n"),
    ]))
    floor.band(substrate_row(layout, [
        fingers(layout, nfet, 20, 2, 2, "load_p_mid", "drain_p", "ncas"),
        fingers(layout, nfet, 20, 2, 2, "op_sink_mid", "op", "ncas"),
        fingers(layout, nfet, 20, 2, 2, "turn_mid", "pgate_on", "ncas"),
        fingers(layout, nfet, 20, 2, 2, "load_n_mid", "drain_n", "ncas"),
        fingers(layout, nfet, 20, 2, 2, "on_sink1_mid", "on", "ncas"),
        fingers(layout, nfet, 20, 2, 2, "on_sink2_mid", "on", "ncas"),
    ]))

    # pair, degeneration and on source tops
    floor.band(well_row(layout, [
        fingers(layout, plvt, 20, 0.7, 7, "source_p", "pair_p_mid", "tp"),
        fingers(layout, plvt, 14, 0.35, 5, "pair_p_mid", "drain_p", "tp"),
        fingers(layout, plvt, 19.5, 0.7, 4, "source_p", "middle", "tp"),
        fingers(layout, plvt, 17, 0.7, 1, "source_n", "source_p", "tp"),
        fingers(layout, plvt, 17, 0.7, 1, "source_p", "source_n", "tn"),
        fingers(layout, plvt, 19.5, 0.7, 4, "source_n", "middle", "tn"),
        fingers(layout, plvt, 14, 0.35, 5, "pair_n_mid", "drain_n", "tn"),
        fingers(layout, plvt, 20, 0.7, 7, "source_n", "pair_n_mid", "tn"),
    ], "vdd"))
    floor.band(well_row(layout, [
        fingers(layout, pfet, 20, 0.4, 3, "pdiode_mid", "pgate_on", "pgate_on"),
        fingers(layout, pfet, 20, 0.4, 3, "on_source1_mid", "on", "pgate_on"),
        fingers(layout, pfet, 20, 0.4, 3, "on_source2_mid", "on", "pgate_on"),
        fingers(layout, pfet, 20, 2.9, 3, "vdd", "pdiode_mid", "pgate_on"),
        fingers(layout, pfet, 20, 2.9, 3, "vdd", "on_source1_mid", "pgate_on"),
        fingers(layout, pfet, 20, 2.9, 3, "vdd", "on_source2_mid", "pgate_on"),
    ], "vdd"))

    # self-cascode tops on iset, 64/0.5 a unit as four fingers of 16
    floor.band(well_row(layout, [
        fingers(layout, pfet, 16, 0.5, 20, "iset_mid", "iset", "iset"),
        fingers(layout, pfet, 16, 0.5, 24, "tail_p_mid", "source_p", "iset"),
        fingers(layout, pfet, 16, 0.5, 4, "ncas_mid", "ncas", "iset"),
    ], "vdd"))
    floor.band(well_row(layout, [
        fingers(layout, pfet, 16, 0.5, 24, "tail_n_mid", "source_n", "iset"),
        fingers(layout, pfet, 16, 0.5, 24, "op_dc_mid", "op", "iset"),
    ], "vdd"))

    # self-cascode bottoms, 24/1.5 a unit as two fingers of 12
    floor.band(well_row(layout, [
        fingers(layout, pfet, 12, 1.5, 10, "vdd", "iset_mid", "iset"),
        fingers(layout, pfet, 12, 1.5, 12, "vdd", "tail_p_mid", "iset"),
        fingers(layout, pfet, 12, 1.5, 2, "vdd", "ncas_mid", "iset"),
    ], "vdd"))
    floor.band(well_row(layout, [
        fingers(layout, pfet, 12, 1.5, 12, "vdd", "tail_n_mid", "iset"),
        fingers(layout, pfet, 12, 1.5, 12, "vdd", "op_dc_mid", "iset"),
    ], "vdd"))

    floor.finish(TA_PORTS)
    return floor


# ---------------------------------------------------------------- n-well figures
def wells(layout, cell):
    """Each merged n-well: lower left corner, area in um2 and edge in um."""
    region = db.Region(cell.begin_shapes_rec(layer_index(layout, "nwell.drawing"))).merged()
    figures = []
    for polygon in region.each():
        box = polygon.bbox()
        figures.append((box.left * DBU, box.bottom * DBU, polygon.area() * DBU * DBU, polygon.perimeter() * DBU))
    return sorted(figures, key=lambda f: (f[1], f[0]))


def main():
    for draw in (draw_ddcc, draw_ta):
        floor = draw()
        name = floor.top.name
        box = floor.top.bbox()
        path = write_gds(floor.layout, BUILD / "layout" / f"{name}.gds")
        print(f"{path}: {box.width() * DBU:.2f} x {box.height() * DBU:.2f} um")
        for x, y, area, edge in wells(floor.layout, floor.top):
            print(f"  n-well at ({x:.2f}, {y:.2f}): {area:.1f} um2, {edge:.1f} um")


if __name__ == "__main__":
    main()
