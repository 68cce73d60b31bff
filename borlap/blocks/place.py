"""Primitives and banks placed inside a block."""

import dataclasses

import klayout.db as db

from ..devices import geometry as geo
from ..primitives.bank import Device, Pin, bank  # noqa: F401
from ..tech import sky130 as tech

METALS = ("met1", "met2", "met3", "met4")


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


def insert(top, cell, x, y, pins):
    """Place cell with its lower left corner at (x, y); returns its pins moved into top's frame."""
    corner = cell.bbox().p1
    shift = db.Trans(x - corner.x, y - corner.y)
    top.insert(db.CellInstArray(cell.cell_index(), shift))
    return [Pin(pin.net, pin.metal, shift * pin.box, None if pin.x is None else pin.x + shift.disp.x) for pin in pins]
