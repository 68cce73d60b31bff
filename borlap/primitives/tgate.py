"""Transmission gate: an nfet and a pfet in parallel between A and B, with their own taps."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices import taps
from ..devices import wires
from ..devices.geometry import rect
from ..tech import sky130 as tech

PORTS = ["A", "B", "EN", "ENB", "VDD", "VSS"]
TAP_WIDTH = 290
TAP_TO_BAR = 300  # tap to gate poly bar


def name_of(wn, wp, l, fingers, lvt=False):
    name = f"tgate{'_lvt' if lvt else ''}_wn{mosfet.tag(wn)}_wp{mosfet.tag(wp)}_l{mosfet.tag(l)}"
    return name if fingers == 1 else f"{name}_f{fingers}"


def check(wn, wp, l, fingers):
    """Per-finger widths in db units, after the kit's rules and the latch-up distance."""
    fingers = mosfet.check_fingers(fingers)
    per_finger = {}
    for kind, total, what in (("nfet", wn, "wn"), ("pfet", wp, "wp")):
        units = geo.to_dbu(total, what)
        if units % (fingers * tech.GRID):
            raise ValueError(f"{what} = {total} um does not split into {fingers} fingers on the {tech.GRID} nm grid")
        finger = units // fingers * tech.DBU
        if units // fingers < tech.nm("difftap.2"):
            raise ValueError(f"{what} = {total} um in {fingers} fingers gives {finger:g} um each, below difftap.2 ({tech.rule('difftap.2')} um)")
        mosfet.check_size(kind, round(finger, 3), l)
        reach = TAP_TO_BAR + mosfet.BAR_HEIGHT + mosfet.BAR_GAP + units // fingers
        rule = "LU.2" if kind == "nfet" else "LU.3"
        if reach >= tech.nm(rule):
            raise ValueError(f"{what} = {total} um puts diffusion {reach * tech.DBU:g} um from its tap, beyond {rule} ({tech.rule(rule)} um); use more fingers")
        per_finger[kind] = round(finger, 3)
    return fingers, per_finger


def tgate(wn=1.0, wp=2.0, l=0.15, fingers=1, lvt=False, out="build/prims"):
    """Transmission gate with total widths wn and wp split over fingers, its nfet of low threshold where lvt is set.
    Writes its views into out unless out is None."""
    # CHECK
    fingers, widths = check(wn, wp, l, fingers)
    if not isinstance(lvt, bool):
        raise ValueError(f"lvt must be True or False, not {lvt!r}")
    name = name_of(wn, wp, l, fingers, lvt)
    layout = new_layout()
    top = layout.create_cell(name)

    # PLACE
    nfet = mosfet.mos(layout, "nfet_lvt" if lvt else "nfet", widths["nfet"], l, fingers, gate="bottom")
    pfet = mosfet.mos(layout, "pfet", widths["pfet"], l, fingers, gate="top")
    length = nfet.diff.width()
    n_bottom = TAP_WIDTH + TAP_TO_BAR + mosfet.BAR_HEIGHT + mosfet.BAR_GAP
    gap = tech.nm("difftap.9") + tech.nm("difftap.8")
    p_bottom = n_bottom + nfet.diff.height() + gap
    top.insert(db.CellInstArray(nfet.cell.cell_index(), db.Trans(0, n_bottom)))
    top.insert(db.CellInstArray(pfet.cell.cell_index(), db.Trans(0, p_bottom)))
    n_shift, p_shift = db.Trans(0, n_bottom), db.Trans(0, p_bottom)
    p_bar_top = p_bottom + pfet.diff.height() + mosfet.BAR_GAP + mosfet.BAR_HEIGHT
    ntap_bottom = p_bar_top + TAP_TO_BAR

    # TAPS
    vss = taps.strip(top, "p", db.Box(0, 0, length, TAP_WIDTH))
    vdd = taps.strip(top, "n", db.Box(0, ntap_bottom, length, ntap_bottom + TAP_WIDTH))
    well = tech.nm("difftap.8")
    rect(top, "nwell", (-well, p_bottom - well, length + well, ntap_bottom + TAP_WIDTH + tech.nm("difftap.10")))

    # ROUTE
    columns = []
    for n_column, p_column in zip(_columns(nfet, n_shift), _columns(pfet, p_shift)):
        columns.append(rect(top, "met1", (n_column.left, n_column.bottom, n_column.right, p_column.top)))
    a_columns, b_columns = columns[0::2], columns[1::2]
    if len(a_columns) > 1:
        _strap(top, a_columns, n_bottom + nfet.diff.height() // 2)
    if len(b_columns) > 1:
        _strap(top, b_columns, p_bottom + pfet.diff.height() // 2)
    en, enb = n_shift * nfet.gate["bottom"], p_shift * pfet.gate["top"]

    # PINS
    for text, box in (("A", a_columns[0]), ("B", b_columns[0]), ("EN", en), ("ENB", enb), ("VDD", vdd), ("VSS", vss)):
        geo.label(top, "met1", text, box)
    devices = nfet.spice("MN", "B", "EN", "A", "VSS") + pfet.spice("MP", "B", "ENB", "A", "VDD")
    cell = Cell(name, layout, top, PORTS, devices, {"B": "right"})
    if out is not None:
        cell.write(out)
    return cell


def _columns(device, shift):
    """Source and drain met1 columns, left to right, in the top cell's frame."""
    return sorted((shift * box for box in device.source + device.drain), key=lambda box: box.left)


def _strap(top, columns, y):
    """A met2 strap across the columns at height y, with a via on each."""
    half = tech.nm("via.1a") // 2
    y = geo.snap_down(y)
    cuts = []
    for column in columns:
        x = geo.snap_down(column.center().x - half)
        cuts.append(wires.via(top, "met1", "met2", db.Box(x, y - half, x + 2 * half, y + half)))
    wires.wire(top, "met2", (cuts[0].center().x, y), (cuts[-1].center().x, y), cuts[0].height() + 2 * tech.nm("m2.4"))
