"""An nfet in the isolated p-well of a deep n-well: the test of VSSA kept apart from VSUB."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..tech import sky130 as tech
from . import guarded, rings

PORTS = ["D", "G", "S", "VDDA", "VSSA", "VSUB"]
RING = 290
# From the p-well ring's tap to the n-tap ring: difftap.11 to the n-well, and the n-well's difftap.10 over its tap
TO_NWELL_TAP = tech.nm("difftap.11") + tech.nm("difftap.10") + 50
OUTSIDE = 300  # n-well to the substrate ring's tap


def isolate(top, pwell):
    """Around a p-tap ring, an n-well ring over a deep n-well (VDDA) and outside it a substrate ring (VSUB).
    Returns the two rings."""
    opening = geo.grow(pwell.outer, TO_NWELL_TAP)
    least = rings.LEAST_INNER["n"]
    if opening.width() < least or opening.height() < least:
        opening = geo.grow(opening, geo.snap_up((least - min(opening.width(), opening.height()) + 1) // 2))
    nwell = rings.draw_ring(top, "n", opening, RING, dnwell=True)
    substrate = rings.draw_ring(top, "p", geo.grow(nwell.well, OUTSIDE), RING)
    return nwell, substrate


def isolated_nfet(w=1.0, l=0.15, fingers=1, out="build/prims"):
    """nfet_01v8 in a p-tap ring (VSSA), inside a deep n-well with its n-well ring (VDDA), in a substrate ring (VSUB)."""
    # CHECK
    mosfet.check_size("nfet", w, l)
    fingers = mosfet.check_fingers(fingers)
    name = f"isolated_nfet_w{mosfet.tag(w)}_l{mosfet.tag(l)}_f{fingers}"
    layout = new_layout()
    top = layout.create_cell(name)

    # PLACE
    device = mosfet.mos(layout, "nfet", w, l, fingers)
    shift = db.Trans()
    top.insert(db.CellInstArray(device.cell.cell_index(), shift))
    mosfet.join_columns(top, device, shift)
    opening = geo.grow(guarded.drawn_extent(top), guarded.CLEARANCE)

    # RINGS
    pwell = rings.draw_ring(top, "p", opening, RING)
    nwell, substrate = isolate(top, pwell)

    # PINS
    guarded.label_device(top, device, shift)
    geo.label(top, "met1", "VSSA", pwell.sides["bottom"])
    geo.label(top, "met1", "VDDA", nwell.sides["bottom"])
    geo.label(top, "met1", "VSUB", substrate.sides["bottom"])
    cell = Cell(name, layout, top, PORTS, device.spice("M1", "D", "G", "S", "VSSA"), {"VSUB": "bottom"})
    if out is not None:
        cell.write(out)
    return cell
