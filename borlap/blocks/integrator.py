"""The two integrators of sdm2, int1 and int2, drawn from their capacitor values around one ota each."""

import argparse
import dataclasses
import sys
import types

import klayout.db as db

from ..cell import new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires
from ..devices.geometry import rect
from ..primitives import cap_array, tgate
from ..primitives.isolated_nfet import isolate
from ..tech import sky130 as tech
from . import route
from .bootstrap_switch import bootstrap_switch
from .dacdrive import DAC_GATE
from .midrail import CD2_SHORT, CS2_RETURN
from .ota import ota
from .place import Device, Pin, finish, insert, place, supplied

PORTS = ["VDDA", "VSSA", "VSUB", "INP", "INN", "VCMO", "IBIAS", "PHI1", "PHI1B", "PHI1E", "PHI1DB", "PHI2", "PHI2B",
         "PHI2E", "D1", "D1B", "D0", "D0B", "OUTP", "OUTN"]


@dataclasses.dataclass(frozen=True)
class Part:
    name: str
    cell: str
    nets: dict  # the cell's port: the integrator's net


@dataclasses.dataclass(frozen=True)
class Plate:
    name: str
    side: float  # um
    top: str
    bottom: str


# CAPACITORS: unit side in um and the groups of the common-centroid array, each side's groups in the plan's order
ARRAYS = {
    "int1": dict(unit=13.065, groups=[("Cs1p", 1), ("Ci1p", 4), ("Cs1n", 1), ("Ci1n", 4)]),
    "int2": dict(unit=6.91, groups=[("Cs2p", 2), ("Cd2p", 1), ("Ci2p", 4), ("Cs2n", 2), ("Cd2n", 1), ("Ci2n", 4)]),
}
# The plates of each group: top plates face the OTA, bottom plates the switches and outputs. In int2 Cs2 and Cd2 of a
# side share their right plate and its two nfets, since both go to VCMI in phi1 and to the OTA in phi2.
PLATES = {
    "Cs1p": ("rp", "lp"), "Ci1p": ("vgn", "OUTP"), "Cs1n": ("rn", "ln"), "Ci1n": ("vgp", "OUTN"),
    "Cs2p": ("rp", "sp"), "Cd2p": ("rp", "dp"), "Ci2p": ("vgn", "OUTP"),
    "Cs2n": ("rn", "sn"), "Cd2n": ("rn", "dn"), "Ci2n": ("vgp", "OUTN"),
}

# CMFB: Cc from each output to the CMFB pin, and Cr, charged to VCMO - VBCM in phi1 and placed across Cc in phi2
CC_SIDE = 6.8  # about 0.1 pF
CR_SIDE = 3.2  # about 25 fF, a quarter of Cc
CMFB_GATE = dict(wn=2.0, wp=4.0, l=0.15)  # RC of 2.3 ns on Cr at ss, -40 C, 1.62 V
RIGHT_PLATE = dict(w=2.0, l=0.15)


def array_name(name):
    spec = ARRAYS[name]
    return cap_array.name_of(spec["unit"], spec["unit"], tuple(count for _, count in spec["groups"]), 1)


def gate_name(values):
    return tgate.name_of(values["wn"], values["wp"], values["l"], values.get("fingers", 1), values.get("lvt", False))


def circuit(name):
    """The parts, plates and transistors of int1 or int2."""
    supplies = {"VDD": "VDDA", "VSS": "VSSA"}
    dac = gate_name(DAC_GATE)
    cmfb = gate_name(CMFB_GATE)
    left = {"int1": ("lp", "ln"), "int2": ("dp", "dn")}[name]

    # OTA AND ARRAY
    parts = [Part("XOTA", "ota", {"VDDA": "VDDA", "VSSA": "VSSA", "INP": "vgp", "INN": "vgn", "OUTP": "OUTP",
                                  "OUTN": "OUTN", "CMFB": "CMFB", "VBCM": "VBCM", "VCMI": "VCMI", "IBIAS": "IBIAS"})]
    nets = {"DUM": "VSSA"}
    for index, (group, _) in enumerate(ARRAYS[name]["groups"], 1):
        nets[f"TOP{index}"], nets[f"BOT{index}"] = PLATES[group]
    parts.append(Part("XCAP", array_name(name), nets))

    # SAMPLING: the bootstrapped switches onto Cs1 or Cs2
    sampled = {"int1": ("lp", "ln"), "int2": ("sp", "sn")}[name]
    for side, node in zip("PN", sampled):
        parts.append(Part(f"XS{side}", "bootstrap_switch", {"VDDA": "VDDA", "VSSA": "VSSA", "VSUB": "VSUB",
                                                            "IN": f"IN{side}", "OUT": node, "PHI": "PHI1",
                                                            "PHIB": "PHI1DB"}))

    # DAC: a held 1 puts VDDA on the p plate and VSSA on the n plate
    for side, node in zip("PN", left):
        high, low = ("VDDA", "VSSA") if side == "P" else ("VSSA", "VDDA")
        parts.append(Part(f"XD{side}1", dac, {"A": node, "B": high, "EN": "D1", "ENB": "D1B", **supplies}))
        parts.append(Part(f"XD{side}0", dac, {"A": node, "B": low, "EN": "D0", "ENB": "D0B", **supplies}))

    # INT2'S MID-RAIL GATES: Cs2 back to VCMO in phi2, the Cd2 plates shorted in phi1
    if name == "int2":
        for side, node in zip("PN", sampled):
            parts.append(Part(f"XR{side}", gate_name(CS2_RETURN), {"A": node, "B": "VCMO", "EN": "PHI2", "ENB": "PHI2B",
                                                                    **supplies}))
        parts.append(Part("XSH", gate_name(CD2_SHORT), {"A": "dp", "B": "dn", "EN": "PHI1", "ENB": "PHI1B", **supplies}))

    # CMFB GATES
    for side, output in zip("PN", ("OUTP", "OUTN")):
        a, b = f"a{side.lower()}", f"b{side.lower()}"
        for index, (node, other, phase) in enumerate(((a, "VCMO", "PHI1"), (b, "VBCM", "PHI1"), (a, output, "PHI2"),
                                                      (b, "CMFB", "PHI2")), 1):
            parts.append(Part(f"XK{index}{side}", cmfb, {"A": node, "B": other, "EN": phase, "ENB": f"{phase}B",
                                                         **supplies}))

    plates = [Plate("CCP", CC_SIDE, "CMFB", "OUTP"), Plate("CCN", CC_SIDE, "CMFB", "OUTN"),
              Plate("CRP", CR_SIDE, "bp", "ap"), Plate("CRN", CR_SIDE, "bn", "an")]

    # RIGHT PLATES: to VCMI in phi1e, to the OTA's input in phi2e; the p side feeds INN, so OUTP follows INP
    w, l = RIGHT_PLATE["w"], RIGHT_PLATE["l"]
    transistors = [Device("MRCP", "nfet", w, l, 1, "rp", "PHI1E", "VCMI"), Device("MRIP", "nfet", w, l, 1, "rp", "PHI2E", "vgn"),
                   Device("MRCN", "nfet", w, l, 1, "rn", "PHI1E", "VCMI"), Device("MRIN", "nfet", w, l, 1, "rn", "PHI2E", "vgp")]
    return parts, plates, transistors


def placed_cells(name, out):
    """Write the views of the primitives that name places into out; returns their generated cells."""
    spec = ARRAYS[name]
    cells = [cap_array.cap_array(spec["unit"], spec["unit"], tuple(count for _, count in spec["groups"]), out=out),
             tgate.tgate(**DAC_GATE, out=out), tgate.tgate(**CMFB_GATE, out=out)]
    if name == "int2":
        cells += [tgate.tgate(**CS2_RETURN, out=out), tgate.tgate(**CD2_SHORT, out=out)]
    return cells


# LAYOUT
SUPPLY_TRACK = 600
GAP = 2000  # from each row to the channel, and between the two rows under it
SPACING = 1500  # between the parts of a row
CLEAR = 1500  # from a placed block's edge to its nearest riser, beyond capm.2b from its plates
SLOT = 300  # from a gate's edge to its riser
STUB = 300  # width of the met1 and met2 stubs that carry a pin to its riser
PAD = 200  # half the side of a riser's landing
MIM_STUB = 1500  # met4 from a plate to the via3 of its top-plate riser, beyond capm.2b
MARGIN = tech.nm("dnwell.3") // 2  # from every deep n-well to the cell's boundary
PITCH = route.RISER_PITCH


def landing(x, y):
    return db.Box(x - PAD, y - PAD, x + PAD, y + PAD)


def generated(pair):
    """A block generator's (layout, top) as place() takes it."""
    layout, top = pair
    return types.SimpleNamespace(name=top.name, layout=layout, top=top)


def staircase(top, placed, nets, side):
    """Carry every met2 track of a placed block past its side edge, each to a riser of its own a pitch further out,
    so that no riser crosses the block. Returns the pins."""
    pins = []
    ports = sorted(placed.pins, key=lambda port: placed.pins[port][1].center().y)
    for index, port in enumerate(ports):
        metal, box = placed.pins[port]
        offset = CLEAR + index * PITCH
        x = placed.box.right + offset if side == "right" else placed.box.left - offset
        y = geo.snap_down(box.center().y)
        rect(top, metal, (min(x - PAD, box.right), box.bottom, max(x + PAD, box.left), box.top))
        pins.append(Pin(nets[port], metal, landing(x, y), x))
    return pins


def array_pins(top, placed, nets):
    """Risers below the array: each top spine from its lower end, each bottom spine through a met4 extension and a
    via3 beside the cage's lowest shield, and DUM from the cage's lower left corner. Returns the pins."""
    pins = []
    y = placed.box.bottom + cap_array.SHIELD // 2
    for port, (metal, box) in sorted(placed.pins.items(), key=lambda item: item[1][1].left):
        x = geo.snap_down(box.center().x)
        if port.startswith("TOP"):
            pins.append(Pin(nets[port], metal, db.Box(box.left, box.bottom, box.right, box.bottom + cap_array.BUS), x))
        elif port.startswith("BOT"):
            rect(top, "met4", (box.left, y - PAD, box.right, box.bottom + cap_array.BUS))
            cut = wires.via_at(top, "met3", "met4", x, y)
            pins.append(Pin(nets[port], "met3", geo.grow(cut, tech.nm("via3.4")), x))
    dum = placed.pins["DUM"][1]
    corner = db.Box(dum.left, placed.box.bottom, dum.right, placed.box.bottom + cap_array.SHIELD)
    pins.append(Pin(nets["DUM"], "met3", corner, geo.snap_down(corner.center().x)))
    return pins


def gate_row(layout, cell, parts, name):
    """Transmission gates of one cell side by side in a cell of their own, their enables and supplies joined into rails
    along the row, each gate's A carried left to a riser and its B right. Returns the row and its pins."""
    row = layout.create_cell(name)
    pins, rails, wells = [], {}, []
    x_a = PAD
    for part in parts:
        placed, _ = place(row, cell, x_a + SLOT, 0, part.nets)
        copy = layout.cell(cell.name)
        wells.append(copy.bbox(geo.layer(layout, "nwell")).moved(placed.box.p1 - copy.bbox().p1))
        a, b = placed.pins["A"][1], placed.pins["B"][1]

        # A: met1 from the first column left to its riser
        y_a = geo.snap_down(a.bottom + 500)
        wires.wire(row, "met1", (x_a, y_a), (geo.snap_down(a.center().x), y_a), STUB)
        pins.append(Pin(part.nets["A"], "met1", landing(x_a, y_a), x_a))

        # B: via1 on the first column, met2 over the gate to its riser on the right
        x_b = placed.box.right + SLOT
        y_b = geo.snap_down(a.top - 500)
        wires.via_at(row, "met1", "met2", b.center().x, y_b)
        wires.wire(row, "met2", (geo.snap_down(b.center().x), y_b), (x_b, y_b), STUB)
        pins.append(Pin(part.nets["B"], "met2", landing(x_b, y_b), x_b))

        for port in ("EN", "ENB", "VDD", "VSS"):
            rails.setdefault(port, []).append(placed.pins[port][1])
        x_a = x_b + PITCH

    # RAILS: the enables and supplies from the first gate to a riser each beyond the last
    x_rail = x_b
    for port in ("EN", "ENB", "VDD", "VSS"):
        x_rail += PITCH
        first, last = rails[port][0], rails[port][-1]
        rect(row, "met1", (first.left, first.bottom, x_rail + PAD, last.top))
        end = db.Box(x_rail - PAD, first.bottom, x_rail + PAD, first.top)
        pins.append(Pin(parts[0].nets[port], "met1", end, x_rail))
    rect(row, "nwell", (wells[0].left, wells[0].bottom, wells[-1].right, wells[-1].top))
    return row, pins


def gate_rows(name):
    """The gates of name grouped by cell and by their enables and supplies, in the order of circuit()."""
    parts, _, _ = circuit(name)
    rows = {}
    for part in parts:
        if part.cell.startswith("tgate_"):
            key = (part.cell, part.nets["EN"], part.nets["ENB"], part.nets["VDD"], part.nets["VSS"])
            rows.setdefault(key, []).append(part)
    return list(rows.values())


def plate_pins(top, plate, x, y):
    """A MiM plate with its met3 from x and up to y: the top plate through a met4 stub up to a via3, the bottom plate
    on its met3 tab. Returns the pins and the keep-out."""
    mim = capacitor.mim(top.layout(), plate.side, plate.side)
    shift = db.Trans(x - mim.met3.left, y - mim.met3.top)
    top.insert(db.CellInstArray(mim.cell.cell_index(), shift))
    met3, capm, tab = shift * mim.met3, shift * mim.top, shift * mim.bottom
    keep_out = (geo.grow(met3, tech.nm("capm.2b") - route.KEEP_CLEAR + route.RISER // 2), plate.bottom)
    x_via = geo.snap_down(capm.center().x)
    y_via = met3.top + MIM_STUB
    wires.wire(top, "met4", (x_via, capm.top), (x_via, y_via), tech.nm("m4.1") * 2)
    cut = wires.via_at(top, "met3", "met4", x_via, y_via)
    pins = [Pin(plate.top, "met3", geo.grow(cut, tech.nm("via3.4")), x_via),
            Pin(plate.bottom, "met3", tab, geo.snap_down(tab.center().x))]
    return pins, keep_out


def first_fit(widths, start, windows):
    """Left edges for parts of the given widths in their order, each at the first place from start where it keeps
    SPACING from the parts before it and out of every (low, high) window."""
    free = [[start, None]]
    for low, high in sorted(windows):
        if high > free[-1][0]:
            free[-1][1] = max(low, free[-1][0])
            free.append([high, None])
    lefts = []
    for width in widths:
        for gap in free:
            if gap[1] is None or gap[0] + width <= gap[1]:
                lefts.append(gap[0])
                gap[0] += width + SPACING
                break
    return lefts


def track_order(name):
    """Tracks from the bottom of the channel up: the ports in their order, then the inner nets, VDDA and VSUB last."""
    parts, plates, transistors = circuit(name)
    nets = {net for part in parts for net in part.nets.values()}
    nets |= {net for plate in plates for net in (plate.top, plate.bottom)}
    nets |= {net for device in transistors for net in (device.drain, device.gate, device.source)}
    inner = sorted(nets - set(PORTS))
    middle = [net for net in PORTS if net not in ("VSSA", "VDDA", "VSUB")]
    return ["VSSA"] + middle + inner + ["VDDA", "VSUB"]


def integrator(name, out="build/mod"):
    """The layout of int1 or int2. Writes NAME.gds and the views of the primitives it places into out unless out is
    None."""
    # PLACE: the array over the channel, the gates, the right-plate bank and the plates in a row under it, and the
    # OTA under the row
    layout = new_layout()
    top = layout.create_cell(name)
    parts, plates, transistors = circuit(name)
    by_name = {part.name: part for part in parts}
    cells = {cell.name: cell for cell in placed_cells(name, out)}
    channel = route.Channel(0, track_order(name), {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK, "VSUB": SUPPLY_TRACK})
    upper, lower = channel.top + GAP, -GAP
    pins, keep_out = [], []

    array, _ = place(top, cells[array_name(name)], 0, upper, by_name["XCAP"].nets)
    found = array_pins(top, array, by_name["XCAP"].nets)
    pins += found
    # The row keeps clear of the array's risers, except those of its top spines, which stay left of everything
    windows = [(pin.x - PITCH - PAD, pin.x + PITCH + PAD) for pin in found if pin.box.left >= array.pins["DUM"][1].left]

    # The OTA's tracks are carried left to risers under the cage, between the DUM riser and the row
    amplifier = generated(ota(out=None))
    x_ota = array.pins["DUM"][1].center().x + PITCH + (len(by_name["XOTA"].nets) - 1) * PITCH + CLEAR

    # ROW: from the OTA's left edge on, in the gaps between the array's risers
    rows = [gate_row(layout, cells[row[0].cell], row, f"{name}_gates{index}")
            for index, row in enumerate(gate_rows(name), 1)]
    rows.append(supplied(layout, f"{name}_right", "nfet", transistors, pitch=PITCH))
    mims = [capacitor.mim(layout, plate.side, plate.side).met3 for plate in plates]
    widths = [cell.bbox().width() for cell, _ in rows] + [met3.width() + 2 * CLEAR for met3 in mims]
    lefts = first_fit(widths, x_ota, windows)
    row_bottom = lower
    for (cell, row_pins), x in zip(rows, lefts):
        pins += insert(top, cell, x, lower - cell.bbox().height(), row_pins)
        row_bottom = min(row_bottom, lower - cell.bbox().height())
    y_plates = lower - MIM_STUB - 2 * route.RISER
    for plate, met3, x in zip(plates, mims, lefts[len(rows):]):
        found, box = plate_pins(top, plate, x + CLEAR, y_plates)
        pins += found
        keep_out.append(box)
        row_bottom = min(row_bottom, y_plates - met3.height())

    # OTA
    height = amplifier.top.bbox().height()
    placed, _ = place(top, amplifier, x_ota, row_bottom - GAP - height, by_name["XOTA"].nets)
    pins += staircase(top, placed, by_name["XOTA"].nets, "left")
    keep_out += [(box, None) for box in placed.keep_out]

    # ISOLATION: one deep n-well under all of it, its n-well ring on VDDA, a substrate ring on VSUB outside it
    inside = types.SimpleNamespace(outer=geo.grow(top.bbox(), tech.nm("nwell.2a")))
    nwell, substrate = isolate(top, inside)
    y_ring = geo.snap_down(channel.top + GAP // 2)
    x_nwell = geo.snap_down(nwell.sides["left"].center().x)
    x_substrate = geo.snap_down(substrate.sides["left"].center().x)
    pins += [Pin("VDDA", "met1", landing(x_nwell, y_ring), x_nwell),
             Pin("VSUB", "met1", landing(x_substrate, y_ring), x_substrate)]

    # SWITCHES: outside the deep n-well at the input edge, one over the channel and one under it, their risers
    # staggered so that those from above and below pass each other
    switch = generated(bootstrap_switch(out=None))
    count = len(by_name["XSP"].nets)
    x_upper = min(nwell.dnwell.left - MARGIN, x_substrate - PITCH - CLEAR - (count - 1) * PITCH)
    x_lower = x_upper - count * PITCH
    width, height = switch.top.bbox().width(), switch.top.bbox().height()
    for part, (x_right, y) in zip((by_name["XSP"], by_name["XSN"]), ((x_upper, upper), (x_lower, lower - height))):
        placed, _ = place(top, switch, x_right - width, y, part.nets)
        pins += staircase(top, placed, part.nets, "right")
        keep_out += [(box, None) for box in placed.keep_out]

    # ROUTE
    tracks = route.route(top, pins, channel, keep_out)

    # BOUNDARY: half of dnwell.3 around the deep n-well, as the switches carry around theirs
    boundary = top.bbox() + geo.grow(nwell.dnwell, MARGIN)
    rect(top, "prbndry", boundary)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/mod", help="folder for the GDS and the views of what they place")
    args = parser.parse_args(argv)
    for name in ARRAYS:
        _, top = integrator(name, out=args.out)
        print(f"{top.name} and the views of what it places in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
