"""A guard ring around the transistor it taps: the form in which the ring generators are signed off."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices.geometry import rect
from ..tech import sky130 as tech
from . import rings

CLEARANCE = 300  # from the transistor's diffusion, poly and metal to the ring's tap
DEVICE = {"w": 0.42, "l": 0.15}
DRAWN_LAYERS = ("diff", "poly", "li", "met1", "met2")


def drawn_extent(cell):
    """Bounding box of the layers that must keep clear of a ring."""
    layout = cell.layout()
    return sum((cell.bbox(geo.layer(layout, name)) for name in DRAWN_LAYERS), db.Box())


def place_centered(top, device, opening):
    """Place device's cell with its drawn extent centred in opening; returns the transform."""
    extent = drawn_extent(device.cell)
    dx = geo.snap_down(opening.center().x - extent.center().x)
    dy = geo.snap_down(opening.center().y - extent.center().y)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(dx, dy)))
    return db.Trans(dx, dy)


def label_device(top, device, shift):
    geo.label(top, "met1", "D", shift * device.drain[0])
    geo.label(top, "met1", "G", shift * next(iter(device.gate.values())))
    geo.label(top, "met1", "S", shift * device.source[0])


def check_room(kind, width, height, extent):
    need_w, need_h = extent.width() + 2 * CLEARANCE, extent.height() + 2 * CLEARANCE
    if width < need_w or height < need_h:
        raise ValueError(f"inner {width * tech.DBU:g} x {height * tech.DBU:g} um does not hold a {kind} "
                         f"({need_w * tech.DBU:g} x {need_h * tech.DBU:g} um with {CLEARANCE * tech.DBU:g} um to the tap, difftap.3 and poly.5)")
    check_opening(kind, db.Box(0, 0, width, height), f"a {kind} centred in inner {width * tech.DBU:g} x {height * tech.DBU:g} um")


def check_opening(kind, opening, described):
    """Half the shorter side of an opening bounds the distance from what it holds to the ring: LU.2 for an nfet, LU.3 for a pfet."""
    reach = min(opening.width(), opening.height()) // 2
    rule = "LU.2" if kind == "nfet" else "LU.3"
    if reach >= tech.nm(rule):
        raise ValueError(f"{described}, an opening of {opening.width() * tech.DBU:g} x {opening.height() * tech.DBU:g} um, "
                         f"leaves diffusion {reach * tech.DBU:g} um from its tap ring, beyond {rule} ({tech.rule(rule)} um)")


def tie_to_ring(top, box, opening, middle):
    """met1 over box's height from box to the ring side of opening nearer to it, left of middle or right of it."""
    if box.center().x < middle:
        return rect(top, "met1", (opening.left, box.bottom, box.right, box.top))
    return rect(top, "met1", (box.left, box.bottom, opening.right, box.top))


def guarded(kind, inner_w=2.0, inner_h=2.0, ring_w=0.29, rows=1, out="build/prims"):
    """A minimum nfet in a p+ tap ring (kind nfet) or a minimum pfet in a filled n-well ring (kind pfet)."""
    # CHECK
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"kind must be nfet or pfet, not {kind!r}")
    ring_kind, supply = ("p", "VSS") if kind == "nfet" else ("n", "VDD")
    width, height, ring, rows = rings.check_ring(ring_kind, inner_w, inner_h, ring_w, rows, filled=True)
    scratch = new_layout()
    check_room(kind, width, height, drawn_extent(mosfet.mos(scratch, kind, **DEVICE).cell))

    # PLACE
    name = rings.ring_name(ring_kind, inner_w, inner_h, ring_w, rows, filled=kind == "pfet") + f"_{kind}"
    layout = new_layout()
    top = layout.create_cell(name)
    opening = db.Box(0, 0, width, height)
    drawn = rings.draw_ring(top, ring_kind, opening, ring, rows, filled=kind == "pfet")
    device = mosfet.mos(layout, kind, **DEVICE)
    shift = place_centered(top, device, opening)

    # PINS
    label_device(top, device, shift)
    geo.label(top, "met1", supply, drawn.sides["bottom"])
    cell = Cell(name, layout, top, ["D", "G", "S", supply], device.spice("M1", "D", "G", "S", supply), {supply: None})
    if out is not None:
        cell.write(out)
    return cell
