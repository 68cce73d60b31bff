"""Primitives placed inside a block, and banks of single transistors in a ring of their own."""

import dataclasses

import klayout.db as db

from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices.geometry import rect
from ..primitives import guarded, rings
from ..tech import sky130 as tech

METALS = ("met1", "met2", "met3", "met4")
RING = 290
DEVICE_GAP = 1600  # between neighbouring devices of a bank, room for a gate riser beside each
GATE_REACH = 800  # the gate bar's met1 beyond the last column, where its riser lands


@dataclasses.dataclass
class Pin:
    net: str
    metal: str
    box: db.Box  # in the block's frame
    x: int = None  # where the riser should land, if the pin needs one place


@dataclasses.dataclass
class Placed:
    name: str
    box: db.Box  # bounding box in the block's frame
    pins: dict  # port: (metal, box)
    keep_out: list  # boxes of the placed cell's own met3


def port_boxes(cell):
    """{port: (metal, box)} from the pin shapes and labels of a generator's top cell."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        pins = list(cell.shapes(geo.layer(layout, f"{metal}_pin")).each())
        for text in cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            point = text.text.trans.disp
            for pin in pins:
                if pin.box.contains(db.Point(point.x, point.y)):
                    found[text.text.string] = (metal, pin.box)
                    break
            else:
                raise ValueError(f"label {text.text.string} of {cell.name} lies on no {metal} pin shape")
    return found


def place(top, generated, x, y, nets):
    """Copy a generator's cell into the block with its lower left corner at (x, y), its labels and pin shapes removed.
    nets maps each of its ports to a block net. Returns the placed cell and a Pin for every port."""
    layout = top.layout()
    ports = port_boxes(generated.top)
    if set(ports) != set(nets):
        raise ValueError(f"{generated.name} has ports {sorted(ports)}, the block joins {sorted(nets)}")
    copy = layout.cell(generated.name)
    if copy is None:  # a cell placed twice is copied once
        copy = layout.create_cell(generated.name)
        copy.copy_tree(generated.top)
        for name in tech.LAYERS:
            if name.endswith(("_label", "_pin")):
                copy.shapes(geo.layer(layout, name)).clear()
    corner = copy.bbox().p1
    shift = db.Trans(x - corner.x, y - corner.y)
    top.insert(db.CellInstArray(copy.cell_index(), shift))
    met3 = db.Region(copy.begin_shapes_rec(geo.layer(layout, "met3"))).merged()
    keep_out = [shift * polygon.bbox() for polygon in met3.each()]
    placed = Placed(generated.name, shift * copy.bbox(), {port: (metal, shift * box) for port, (metal, box) in ports.items()}, keep_out)
    return placed, [Pin(nets[port], metal, box) for port, (metal, box) in placed.pins.items()]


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


def bank(layout, name, kind, devices):
    """Single transistors of one kind side by side in a tap ring (a filled n-well ring for pfets), gates on top.
    Returns the bank's cell, the pins of every terminal and the ring's sides, in the cell's own frame."""
    cell = layout.create_cell(name)
    pins = []
    left = 0
    for device in devices:
        drawn = mosfet.mos(layout, kind, device.w, device.l, device.fingers, gate="top")
        shift = db.Trans(left, 0)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), shift))
        source, drain = mosfet.join_columns(cell, drawn, shift)
        first_source, first_drain = shift * drawn.source[0], shift * drawn.drain[0]
        bar = shift * drawn.gate["top"]
        columns_right = max(box.right for box in (shift * column for column in drawn.source + drawn.drain))
        reach = rect(cell, "met1", (bar.left, bar.bottom, geo.snap_up(max(bar.right, columns_right + GATE_REACH + 200)), bar.top))
        drain_metal = "met2" if device.fingers > 1 else "met1"  # join_columns straps several drains on met2
        pins += [Pin(device.source, "met1", source, first_source.center().x),
                 Pin(device.drain, drain_metal, drain, first_drain.center().x),
                 Pin(device.gate, "met1", reach, columns_right + GATE_REACH)]
        left = reach.right + DEVICE_GAP

    # RING
    opening = geo.grow(guarded.drawn_extent(cell), guarded.CLEARANCE)
    guarded.check_opening(kind, opening, f"the bank {name}")
    ring = rings.draw_ring(cell, "p" if kind == "nfet" else "n", opening, RING, 1, filled=kind == "pfet")
    return cell, pins, ring.sides


def insert(top, cell, x, y, pins):
    """Place cell with its lower left corner at (x, y); returns its pins moved into top's frame."""
    corner = cell.bbox().p1
    shift = db.Trans(x - corner.x, y - corner.y)
    top.insert(db.CellInstArray(cell.cell_index(), shift))
    return [Pin(pin.net, pin.metal, shift * pin.box, None if pin.x is None else pin.x + shift.disp.x) for pin in pins]
