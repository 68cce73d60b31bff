"""Cascode current mirror 1:ratio of unit stacks: a mirror row under a cascode row, dummies at both ends, its own tap ring."""

import numbers

import klayout.db as db


from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices import wires
from ..devices.geometry import rect
from ..devices.row import SEGMENT_GAP, row, segment_length
from ..tech import sky130 as tech
from . import guarded, rings

RING = 290
ROW_GAP = 650  # mirror diffusion to cascode diffusion, nsd.2 between their implants
STRAP = tech.nm("via.1a") + 2 * tech.nm("m2.4")
STRAP_PITCH = 440  # IN above and OUT below the cascode row's middle
UNIT = 2  # fingers of a unit, source or drain outside and the other in the middle
TIE = 230  # met1 across a dummy unit's columns to the ring


def name_of(kind, w, l, wc, lc, ratio):
    tags = "_".join(f"{key}{mosfet.tag(value)}" for key, value in (("w", w), ("l", l), ("wc", wc), ("lc", lc)))
    return f"cascode_mirror_{kind}_{tags}_r{ratio}"


def check(kind, w, l, wc, lc, ratio):
    mosfet.check_size(kind, w, l)
    mosfet.check_size(kind, wc, lc, ("wc", "lc"))
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral):
        raise ValueError(f"ratio must be a whole number of unit stacks, not {ratio!r}")
    if ratio < 1:
        raise ValueError(f"ratio = {ratio} is below the least of 1")
    return int(ratio)


def unit_plan(ratio):
    """Unit letters left to right: D for a dummy, A the input stack in the middle, B the output stacks around it."""
    return ["D"] + ["B"] * (ratio // 2) + ["A"] + ["B"] * (ratio - ratio // 2) + ["D"]


def cascode_mirror(kind="nfet", w=4.0, l=1.0, wc=2.0, lc=0.5, ratio=4, out="build/prims"):
    """Mirror units of two w x l fingers under cascode units of two wc x lc fingers, one input stack and ratio output stacks."""
    # CHECK
    ratio = check(kind, w, l, wc, lc, ratio)
    name = name_of(kind, w, l, wc, lc, ratio)
    rail = "VSS" if kind == "nfet" else "VDD"
    units = unit_plan(ratio)
    w_units = geo.to_dbu(w, "w")
    l_units, lc_units = geo.to_dbu(l, "l"), geo.to_dbu(lc, "lc")

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    pitch = max(segment_length(UNIT, l_units), segment_length(UNIT, lc_units)) + SEGMENT_GAP
    segments = [UNIT] * len(units)
    mirror = row(top, f"{name}_mirror", kind, w, l, segments, 0, 0, pitch)
    cascode = row(top, f"{name}_cascode", kind, wc, lc, segments, 0, w_units + ROW_GAP, pitch)
    input_unit = units.index("A")
    active = (UNIT, UNIT * (len(units) - 1) - 1)

    # GATES
    mirror_bar = mirror.bar(*active, "bottom")
    cascode_bar = cascode.bar(*active, "top")
    dummy_bars = [placed.bar(first, first + UNIT - 1, side, toward)
                  for placed, side in ((mirror, "bottom"), (cascode, "top"))
                  for first, toward in ((0, "left"), (UNIT * (len(units) - 1), "right"))]

    # STACKS
    for unit in range(1, len(units) - 1):
        inner, outer = mirror.column(3 * unit + 1), cascode.column(3 * unit + 1)
        rect(top, "met1", (inner.left, inner.bottom, inner.right, outer.top))
    diode = mirror.column(3 * input_unit + 1)
    rect(top, "met1", (diode.left, mirror_bar.bottom, diode.right, diode.top))
    for offset in (0, 2):
        drain = cascode.column(3 * input_unit + offset)
        rect(top, "met1", (drain.left, drain.bottom, drain.right, cascode_bar.top))
        if drain.left < cascode_bar.left:
            rect(top, "met1", (drain.left, cascode_bar.bottom, cascode_bar.left + drain.width(), cascode_bar.top))

    # DRAIN STRAPS
    first, last = cascode.column(3), cascode.column(3 * (len(units) - 1) - 1)
    straps = {}
    for net, y, letter in (("IN", cascode.middle + STRAP_PITCH // 2, "A"), ("OUT", cascode.middle - STRAP_PITCH // 2, "B")):
        y = geo.snap_down(y)
        for unit, found in enumerate(units):
            if found == letter:
                for offset in (0, 2):
                    wires.via_at(top, "met1", "met2", cascode.column(3 * unit + offset).center().x, y)
        straps[net] = wires.wire(top, "met2", (first.center().x, y), (last.center().x, y), STRAP)

    # RING
    opening = geo.grow(guarded.drawn_extent(top), guarded.CLEARANCE)
    guarded.check_opening(kind, opening, f"w = {w} um and wc = {wc} um with ratio {ratio}")
    ring = rings.draw_ring(top, "p" if kind == "nfet" else "n", opening, RING, 1, filled=kind == "pfet")

    # RAIL
    y = mirror.middle
    for unit in range(1, len(units) - 1):
        for offset in (0, 2):
            wires.via_at(top, "met1", "met2", mirror.column(3 * unit + offset).center().x, y)
    x_left, x_right = ring.sides["left"].center().x, ring.sides["right"].center().x
    for x in (x_left, x_right):
        wires.via_at(top, "met1", "met2", x, y)
    wires.wire(top, "met2", (geo.snap_down(x_left), y), (geo.snap_down(x_right), y), STRAP)
    middle = opening.center().x
    for placed in (mirror, cascode):
        for first, last in ((0, 2), (3 * len(units) - 3, 3 * len(units) - 1)):
            across = placed.column(first) + placed.column(last)
            guarded.tie_to_ring(top, db.Box(across.left, placed.middle - TIE // 2, across.right, placed.middle + TIE // 2), opening, middle)
    for bar in dummy_bars:
        guarded.tie_to_ring(top, bar, opening, middle)

    # PINS
    geo.label(top, "met2", "IN", straps["IN"])
    geo.label(top, "met2", "OUT", straps["OUT"])
    geo.label(top, "met1", rail, ring.sides["bottom"])
    devices = _spice(kind, w, l, wc, lc, units, rail)
    cell = Cell(name, layout, top, ["IN", "OUT", rail], devices, {"OUT": "right", rail: None})
    if out is not None:
        cell.write(out)
    return cell


def _spice(kind, w, l, wc, lc, units, rail):
    model = tech.DEVICES[kind]
    mirror, cascode = f"{model} w={w:g} l={l:g}", f"{model} w={wc:g} l={lc:g}"
    lines, outputs, dummies = [], 0, 0
    for letter in units:
        for finger in range(UNIT):
            if letter == "A":
                lines.append(f"XC1_{finger} IN IN X1 {rail} {cascode}")
                lines.append(f"XM1_{finger} X1 X1 {rail} {rail} {mirror}")
            elif letter == "B":
                lines.append(f"XC2_{outputs}_{finger} OUT IN X2_{outputs} {rail} {cascode}")
                lines.append(f"XM2_{outputs}_{finger} X2_{outputs} X1 {rail} {rail} {mirror}")
            else:
                lines.append(f"XDC_{dummies} {rail} {rail} {rail} {rail} {cascode}")
                lines.append(f"XDM_{dummies} {rail} {rail} {rail} {rail} {mirror}")
                dummies += 1
        outputs += letter == "B"
    return lines
