"""Banks of single transistors side by side in a tap ring of their own, gates on top."""

import dataclasses

import klayout.db as db

from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices.geometry import rect
from ..tech import sky130 as tech
from . import guarded, rings

RING = 290
DEVICE_GAP = 1600  # between neighbouring devices of a bank, room for a gate riser beside each
GATE_REACH = 800  # the gate bar's met1 beyond the last column, where its riser lands
TAB = 400  # side of a source tab's met1, room for a via1 pad
RISER_PITCH = 700  # centre to centre of two met3 risers, as the blocks route them
# From the opening to the deep n-well's edge, as rings.draw_ring draws a filled n-well ring over one
WELL_OUTSIDE = max(tech.nm("difftap.10"), tech.nm("nwell.5a") + tech.nm("nwell.6") - RING - tech.nm("difftap.10"))
DNWELL_OUTSIDE = RING + WELL_OUTSIDE - tech.nm("nwell.5a")


@dataclasses.dataclass
class Pin:
    net: str
    metal: str
    box: db.Box  # in the block's frame
    x: int = None  # where the riser should land, if the pin needs one place


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    w: float  # per finger, um
    l: float
    fingers: int
    drain: str
    gate: str
    source: str


def bank(layout, name, kind, devices, dnwell=False, pitch=None):
    """Single transistors of one kind side by side in a tap ring (a filled n-well ring for pfets), gates on top.
    dnwell puts a deep n-well under a pfet bank's n-well, its opening grown where the deep n-well would be under dnwell.2.
    pitch, where given, is the least distance between two risers: a device whose first source and drain columns are
    closer gets a met1 tab from the foot of its source column, and the source pin lands on the tab, pitch left of
    the drain. Returns the bank's cell, the pins of every terminal and its ring, in the cell's own frame."""
    if dnwell and kind != "pfet":
        raise ValueError(f"a deep n-well goes under a bank of pfets, not of {kind}s")
    cell = layout.create_cell(name)
    pins = []
    left = 0
    for device in devices:
        if tech.channel(device.kind) != kind:
            raise ValueError(f"{device.name} is of kind {device.kind}, and the bank {name} holds {kind}s")
        drawn = mosfet.mos(layout, device.kind, device.w, device.l, device.fingers, gate="top")
        shift = db.Trans(left, 0)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), shift))
        source, drain = mosfet.join_columns(cell, drawn, shift)
        first_source, first_drain = shift * drawn.source[0], shift * drawn.drain[0]
        bar = shift * drawn.gate["top"]
        columns_right = max(box.right for box in (shift * column for column in drawn.source + drawn.drain))
        reach = rect(cell, "met1", (bar.left, bar.bottom, geo.snap_up(max(bar.right, columns_right + GATE_REACH + 200)), bar.top))
        drain_metal = "met2" if device.fingers > 1 else "met1"  # join_columns straps several drains on met2
        source_x = first_source.center().x
        if pitch is not None and first_drain.center().x - source_x < pitch:
            source_x = geo.snap_down(first_drain.center().x - pitch)
            foot = first_source.bottom
            source = rect(cell, "met1", (source_x - TAB // 2, foot, first_source.right, foot + TAB))
        pins += [Pin(device.source, "met1", source, source_x),
                 Pin(device.drain, drain_metal, drain, first_drain.center().x),
                 Pin(device.gate, "met1", reach, columns_right + GATE_REACH)]
        left = reach.right + DEVICE_GAP

    # RING
    opening = geo.grow(guarded.drawn_extent(cell), guarded.CLEARANCE)
    if dnwell:
        least = tech.nm("dnwell.2") - 2 * DNWELL_OUTSIDE
        grow_x = geo.snap_up((max(least - opening.width(), 0) + 1) // 2)
        grow_y = geo.snap_up((max(least - opening.height(), 0) + 1) // 2)
        opening = geo.grow(opening, grow_x, grow_y)
    guarded.check_opening(kind, opening, f"the bank {name}")
    ring = rings.draw_ring(cell, "p" if kind == "nfet" else "n", opening, RING, 1, filled=kind == "pfet", dnwell=dnwell)
    return cell, pins, ring
