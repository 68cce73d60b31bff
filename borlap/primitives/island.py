"""pfets in an n-well over a deep n-well of their own, so that their body can follow a boosted node."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from . import rings
from .bank import RING, RISER_PITCH, Device, bank
from .isolated_nfet import OUTSIDE

PAD = 300


def landing(cell, pin):
    """The met1 pad of the via1 under a met2 pin's riser, where the pin can be labelled on met1."""
    point = db.Point(geo.snap_down(pin.x), geo.snap_down(pin.box.center().y))
    for shape in cell.shapes(geo.layer(cell.layout(), "met1")).each():
        if shape.is_box() and shape.box.contains(point):
            return shape.box
    raise ValueError(f"no met1 under the riser of {pin.net} at {point}")


def riser_pad(pin):
    """The part of a met1 pin around the place its riser was given, so that a block finds that place again."""
    half = PAD // 2
    x = geo.snap_down(pin.x)
    return db.Box(max(x - half, pin.box.left), pin.box.bottom, min(x + half, pin.box.right), pin.box.top)


def island(w=0.42, l=0.15, fingers=1, count=1, out="build/prims"):
    """count pfet_01v8 side by side in a filled n-well ring (B) over a deep n-well, in a substrate ring (VSUB).
    w is the width of one finger."""
    # CHECK
    mosfet.check_size("pfet", w, l)
    fingers = mosfet.check_fingers(fingers)
    count = mosfet.check_fingers(count, "count")
    name = f"island_w{mosfet.tag(w)}_l{mosfet.tag(l)}_f{fingers}_n{count}"
    suffixes = [""] if count == 1 else [str(index) for index in range(1, count + 1)]
    devices = [Device(f"M{index}", "pfet", w, l, fingers, f"D{suffix}", f"G{suffix}", f"S{suffix}")
               for index, suffix in enumerate(suffixes, 1)]

    # PLACE
    layout = new_layout()
    top, pins, ring = bank(layout, name, "pfet", devices, dnwell=True, pitch=RISER_PITCH)

    # RINGS
    well = top.bbox(geo.layer(layout, "nwell"))
    substrate = rings.draw_ring(top, "p", geo.grow(well, OUTSIDE), RING)

    # PINS
    for pin in pins:
        geo.label(top, "met1", pin.net, riser_pad(pin) if pin.metal == "met1" else landing(top, pin))
    geo.label(top, "met1", "B", ring.sides["bottom"])
    geo.label(top, "met1", "VSUB", substrate.sides["bottom"])
    ports = [net for device in devices for net in (device.drain, device.gate, device.source)] + ["B", "VSUB"]
    drawn = mosfet.mos(layout, "pfet", w, l, fingers)
    body = [line for device in devices for line in drawn.spice(device.name, device.drain, device.gate, device.source, "B")]
    cell = Cell(name, layout, top, ports, body, {"B": "right"})
    if out is not None:
        cell.write(out)
    return cell
