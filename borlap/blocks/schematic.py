"""xschem schematics and symbols drawn from the blocks' device tables, the LVS references of their layouts."""

import argparse
import re
import sys
from pathlib import Path

from ..tech import sky130 as tech
from . import clkgen, comparator, dacdrive, integrator, refs

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
PINS = {"in": "ipin", "out": "opin", "inout": "iopin"}
SUPPLIES = ("VDDA", "VSSA", "VSUB")

# PORT DIRECTIONS, in each block's port order
DIRECTIONS = {
    "clkgen": dict(VDDA="inout", VSSA="inout", CLK="in", PHI1="out", PHI1B="out", PHI1E="out", PHI1DB="out",
                   PHI2="out", PHI2B="out", PHI2E="out"),
    "comparator": dict(VDDA="inout", VSSA="inout", INP="in", INN="in", STROBE="in", Y="out", YB="out", DOUT="out"),
    "dacdrive": dict(VDDA="inout", VSSA="inout", PHI2B="in", Y="in", YB="in", D1="out", D1B="out", D0="out",
                     D0B="out"),
    "refs": dict(VDDA="inout", VSSA="inout", VSUB="inout", IBIAS="in", VCM="out", IB1="inout", IB2="inout"),
}
# What the banks do not hold: the upper divider nfet in its pocket, and the MiM plates (name, top, bottom, side)
EXTRA = {"refs": [refs.UPPER]}
BODIES = {"MU": "VCM"}
PLATES = {
    "clkgen": [("CD1", "a1", "VSSA", clkgen.DELAY), ("CD2", "a2", "VSSA", clkgen.DELAY)],
    "refs": [("CDH", "VCM", "VDDA", refs.DECOUPLING), ("CDL", "VCM", "VSSA", refs.DECOUPLING)],
}
MODULES = {"clkgen": clkgen, "comparator": comparator, "dacdrive": dacdrive, "refs": refs}
NOTE = "T {{Drawn by python -m borlap.blocks.schematic from the tables of borlap/blocks/{module}.py}} -600 -1300 0 0 0.4 0.4 {{}}"


class Sheet:
    """The lines of one schematic, with its label counter."""

    def __init__(self, ports, directions, origin):
        self.lines = list(HEADER)
        self.labels = 0
        for index, port in enumerate(ports):
            x, y = origin
            self.lines.append(f"C {{{PINS[directions[port]]}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def transistor(self, device, x, y, body):
        model = tech.DEVICES[device.kind].removeprefix("sky130_fd_pr__")
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={device.name} L={device.l:g} W={device.w:g} "
                          f"nf=1 mult={device.fingers} model={model} spiceprefix=X}}")
        upper, lower = (device.drain, device.source) if tech.channel(device.kind) == "nfet" else (device.source, device.drain)
        self.label(x + 20, y - 30, upper, 1)
        self.label(x - 20, y, device.gate)
        self.label(x + 20, y + 30, lower, 1)
        self.label(x + 20, y, body, 1)

    def plate(self, name, top, bottom, side, x, y):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side:g} "
                          f"L={side:g} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def text(self):
        return "\n".join(self.lines) + "\n"


def symbol(ports, directions):
    """A box with the inputs on the left, the outputs on the right and the supplies above and below."""
    left = [port for port in ports if port not in SUPPLIES and directions[port] == "in"]
    right = [port for port in ports if port not in SUPPLIES and directions[port] != "in"]
    half = max(50, (max(len(left), len(right)) * 20 + 20) // 2 // 10 * 10)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"P 4 5 -80 {-half} 80 {-half} 80 {half} -80 {half} -80 {-half} {{}}"]
    supplies = {"VDDA": [f"B 5 -2.5 {-half - 22.5} 2.5 {-half - 17.5} {{name=VDDA dir=inout}}", f"L 4 0 {-half - 20} 0 {-half} {{}}",
                         f"T {{VDDA}} 4 {-half + 4} 1 0 0.2 0.2 {{}}"],
                "VSSA": [f"B 5 -2.5 {half + 17.5} 2.5 {half + 22.5} {{name=VSSA dir=inout}}", f"L 4 0 {half + 20} 0 {half} {{}}",
                         f"T {{VSSA}} -4 {half - 4} 1 1 0.2 0.2 {{}}"],
                "VSUB": [f"B 5 37.5 {half + 17.5} 42.5 {half + 22.5} {{name=VSUB dir=inout}}", f"L 4 40 {half + 20} 40 {half} {{}}",
                         f"T {{VSUB}} 36 {half - 4} 1 1 0.2 0.2 {{}}"]}
    for port in SUPPLIES:
        if port in ports:
            lines += supplies[port]
    for side, group in ((-1, left), (1, right)):
        y = -(len(group) - 1) * 10
        for port in group:
            pin, end = 100 * side, 80 * side
            lines += [f"B 5 {pin - 2.5} {y - 2.5} {pin + 2.5} {y + 2.5} {{name={port} dir={directions[port]}}}",
                      f"L 4 {pin} {y} {end} {y} {{}}", f"T {{{port}}} {end - 4 * side} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}"]
            y += 20
    lines += [f"T {{@symname}} -80 {-half - 20} 0 0 0.25 0.25 {{}}", f"T {{@name}} -80 {half + 5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def block(name):
    """The schematic and symbol of a block of banks: nfets in one row, pfets in another, then the rest."""
    module, directions = MODULES[name], DIRECTIONS[name]
    sheet = Sheet(module.PORTS, directions, (-400, -600))
    for row, devices in ((150, module.NMOS), (-100, module.PMOS), (400, EXTRA.get(name, []))):
        for index, device in enumerate(devices):
            body = BODIES.get(device.name, "VSSA" if tech.channel(device.kind) == "nfet" else "VDDA")
            sheet.transistor(device, -100 + 200 * index, row, body)
    for index, plate in enumerate(PLATES.get(name, [])):
        sheet.plate(*plate, -100 + 200 * index, 650)
    sheet.lines.append(NOTE.format(module=name))
    return sheet.text(), symbol(module.PORTS, directions)


def pin_places(cell, folders):
    """{port: (x, y)} of a placed cell's symbol, found in folders."""
    for folder in folders:
        path = Path(folder) / f"{cell}.sym"
        if path.exists():
            return {match.group(5): ((float(match.group(1)) + float(match.group(3))) / 2,
                                     (float(match.group(2)) + float(match.group(4))) / 2)
                    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}", path.read_text(), re.M)}
    raise FileNotFoundError(f"no symbol {cell}.sym in {', '.join(str(folder) for folder in folders)}")


def integrator_sheet(name, views):
    """The schematic and symbol of int1 or int2, from circuit(); the placed cells' symbols come from views."""
    directions = {port: "in" for port in integrator.PORTS}
    directions.update(VDDA="inout", VSSA="inout", VSUB="inout", OUTP="out", OUTN="out")
    parts, plates, transistors = integrator.circuit(name)
    sheet = Sheet(integrator.PORTS, directions, (-600, -1200))
    for index, part in enumerate(parts):
        x, y = (index % 6) * 400, 400 + (index // 6) * 400
        sheet.lines.append(f"C {{{part.cell}.sym}} {x} {y} 0 0 {{name={part.name}}}")
        places = pin_places(part.cell, (ROOT / "xschem", views))
        if set(places) != set(part.nets):
            raise ValueError(f"{part.name}: the symbol {part.cell} has ports {sorted(places)}, the table {sorted(part.nets)}")
        for port, (px, py) in places.items():
            sheet.label(x + px, y + py, part.nets[port], 1 if px > 0 else 0)
    for index, plate in enumerate(plates):
        sheet.plate(plate.name, plate.top, plate.bottom, plate.side, index * 200, 2000)
    for index, device in enumerate(transistors):
        sheet.transistor(device, index * 200, 2300, "VSSA")
    sheet.lines.append(NOTE.format(module="integrator"))
    return sheet.text(), symbol(integrator.PORTS, directions)


def draw(name, views="build/mod"):
    """(schematic, symbol) of one cell."""
    return integrator_sheet(name, Path(views)) if name in integrator.ARRAYS else block(name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=[*MODULES, *integrator.ARRAYS], help="cells to draw, all by default")
    parser.add_argument("--views", default="build/mod", help="folder with the symbols of the cells the integrators place")
    parser.add_argument("--out", default=str(ROOT / "xschem"), help="folder for NAME.sch and NAME.sym")
    args = parser.parse_args(argv)
    for name in args.cells:
        sheet, box = draw(name, args.views)
        (Path(args.out) / f"{name}.sch").write_text(sheet)
        (Path(args.out) / f"{name}.sym").write_text(box)
        print(f"{name}.sch and {name}.sym in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
