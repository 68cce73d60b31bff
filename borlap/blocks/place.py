"""Primitives and banks placed inside a block."""

import argparse
import dataclasses
from pathlib import Path

import klayout.db as db

from ..cell import write_gds
from ..devices import geometry as geo
from ..primitives import bank as bank_module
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


def supplied(layout, name, kind, devices, pitch=bank_module.RISER_PITCH):
    """A bank whose ring is also a supply pin, VSSA on an nfet bank's top side and VDDA on a pfet bank's bottom side,
    the sides that face the channel. Returns the bank's cell and its pins."""
    cell, pins, ring = bank(layout, name, kind, devices, pitch=pitch)
    if kind == "nfet":
        pins.append(Pin("VSSA", "met1", ring.sides["top"]))
    else:
        pins.append(Pin("VDDA", "met1", ring.sides["bottom"]))
    return cell, pins


def insert(top, cell, x, y, pins):
    """Place cell with its lower left corner at (x, y); returns its pins moved into top's frame."""
    corner = cell.bbox().p1
    shift = db.Trans(x - corner.x, y - corner.y)
    top.insert(db.CellInstArray(cell.cell_index(), shift))
    return [Pin(pin.net, pin.metal, shift * pin.box, None if pin.x is None else pin.x + shift.disp.x) for pin in pins]


def finish(layout, top, tracks, ports, out):
    """Label every port on its met2 track in the top cell, and write TOP.gds into out unless out is None."""
    for port in ports:
        geo.label(top, "met2", port, tracks[port])
    if out is not None:
        folder = Path(out)
        folder.mkdir(parents=True, exist_ok=True)
        write_gds(layout, top, folder / f"{top.name}.gds")
    return layout, top


def command(generator, description, argv=None):
    """The command line of a block generator: python -m borlap.blocks.NAME [--out FOLDER]."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/mod", help="folder for the block's GDS and the views of what it places")
    args = parser.parse_args(argv)
    _, top = generator(out=args.out)
    print(f"{top.name} in {args.out}")
    return 0
