"""Common-centroid differential pair: devices A and B on a shared tail, dummies at the row ends, its own tap ring."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mos as mosfet
from ..devices import wires
from ..devices.geometry import rect
from ..devices.row import row
from ..tech import sky130 as tech
from . import guarded, rings

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
PATTERNS = {"ABBA": ["ABBA"], "ABBA/BAAB": ["ABBA", "BAAB"]}
PATTERN_TAGS = {"ABBA": "abba", "ABBA/BAAB": "abba_baab"}
SIDE = {"A": "top", "B": "bottom"}
OTHER_SIDE = {"top": "bottom", "bottom": "top"}

RING = 290
TIE = 230  # met1 across the dummy columns to the ring
CHANNEL = 400  # between the gate bars of neighbouring rows
STRAP = tech.nm("via.1a") + 2 * tech.nm("m2.4")  # met2 strap height over a via1
STRAP_PITCH = 450  # DA above and DB below the tail strap
# From the first or last active column outwards: the drain riser, the tail riser and the gate riser
TO_DRAIN_RISER, TO_TAIL_RISER, TO_GATE_RISER = 500, 700, 550
RISER = tech.nm("via2.1a") + 2 * tech.nm("m3.4")  # met3, as wide as a via2 pad
PAD = tech.nm("via2.1a") + 2 * tech.nm("via2.4")  # met2 height of a via2 on a strap
# The outer straps and their via2 pads keep m2.2 from the gate risers' met2, centred on the gate bars
LEAST_W = 2 * (STRAP_PITCH + max(STRAP, PAD) // 2 + tech.nm("m2.2") - mosfet.BAR_GAP - (mosfet.BAR_HEIGHT - STRAP) // 2)


def name_of(kind, w, l, fingers, pattern, dummies):
    name = f"diff_pair_{kind}_w{mosfet.tag(w)}_l{mosfet.tag(l)}_f{fingers}_{PATTERN_TAGS[pattern]}"
    return name if dummies == 1 else f"{name}_d{dummies}"


def check(kind, w, l, fingers, pattern, dummies):
    w_units, _ = mosfet.check_size(kind, w, l)
    fingers = mosfet.check_fingers(fingers)
    dummies = mosfet.check_fingers(dummies, "dummies")
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    multiple = 4 * len(PATTERNS[pattern])
    if fingers % multiple:
        raise ValueError(f"fingers = {fingers} per device cannot fill {pattern}: each group of the pattern is made of "
                         f"two-finger units (source, drain, source), so fingers must be even and a multiple of {multiple}")
    if w_units < LEAST_W:
        raise ValueError(f"w = {w} um leaves no room for the DA, S and DB met2 straps across the diffusion, "
                         f"which need {LEAST_W * tech.DBU:g} um (m2.2 to the gate risers)")
    return fingers, dummies


def finger_plan(row_pattern, group, dummies):
    """Runs of a row as (letter, first finger, last finger), D for dummies, and the net of every column."""
    runs = [("D", 0, dummies - 1)]
    for index, letter in enumerate(row_pattern):
        first = dummies + index * group
        runs.append((letter, first, first + group - 1))
    fingers = dummies + len(row_pattern) * group
    runs.append(("D", fingers, fingers + dummies - 1))
    letters = [letter for letter, first, last in runs for _ in range(first, last + 1)]
    active = len(row_pattern) * group
    nets = []
    for index in range(len(letters) + 1):
        position = index - dummies
        if position < 0 or position > active:
            nets.append("B")
        elif position % 2 == 0:
            nets.append("S")
        else:
            nets.append("D" + letters[index - 1])
    return runs, nets


def diff_pair(kind="pfet", w=6.25, l=1.0, fingers=8, pattern="ABBA/BAAB", dummies=1, out="build/prims"):
    """Pair of kind with fingers of w x l per device in a common-centroid pattern, dummies at both ends of every row."""
    # CHECK
    fingers, dummies = check(kind, w, l, fingers, pattern, dummies)
    name = name_of(kind, w, l, fingers, pattern, dummies)
    row_patterns = PATTERNS[pattern]
    group = fingers // (2 * len(row_patterns))
    w_units = geo.to_dbu(w, "w")

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    pitch = w_units + 2 * (mosfet.BAR_GAP + mosfet.BAR_HEIGHT) + CHANNEL
    plans = [finger_plan(row_pattern, group, dummies) for row_pattern in row_patterns]
    rows = [row(top, f"{name}_row{index}", kind, w, l, [runs[-1][2] + 1], 0, -index * pitch)
            for index, (runs, _) in enumerate(plans)]

    # GATES
    buses = [_gates(top, placed, runs) for placed, (runs, _) in zip(rows, plans)]

    # DRAINS AND TAIL
    straps = [_straps(top, placed, nets, dummies) for placed, (_, nets) in zip(rows, plans)]
    if len(rows) == 2:
        _join_rows(top, buses, straps)

    # RING
    opening = geo.grow(guarded.drawn_extent(top), guarded.CLEARANCE)
    guarded.check_opening(kind, opening, f"w = {w} um with {fingers} fingers in {pattern}")
    ring = rings.draw_ring(top, "p" if kind == "nfet" else "n", opening, RING, 1, filled=kind == "pfet")
    for placed, bus, (_, nets) in zip(rows, buses, plans):
        _tie_dummies(top, placed, bus["dummies"], nets, opening)

    # PINS
    geo.label(top, "met1", "GA", buses[0]["top"])
    geo.label(top, "met1", "GB", buses[0]["bottom"])
    for net in ("DA", "DB", "S"):
        geo.label(top, "met2", net, straps[0][net])
    geo.label(top, "met1", "B", ring.sides["bottom"])
    cell = Cell(name, layout, top, PORTS, _spice(kind, w, l, plans), {"B": "bottom", "DA": "right", "DB": "right"})
    if out is not None:
        cell.write(out)
    return cell


def _gates(top, placed, runs):
    """A bar per group and per dummy end, then a met1 bus over the active fingers on each side."""
    end_side = SIDE[runs[1][0]]
    bars, dummies = {"top": [], "bottom": []}, []
    previous = None
    for letter, first, last in runs:
        if letter == "D":
            toward = "left" if first == 0 else "right"
            dummies.append(placed.bar(first, last, OTHER_SIDE[end_side], toward))
            continue
        side = SIDE[letter]
        bars[side].append(placed.bar(first, last, side))
        if previous and previous[0] == side:
            _bridge_npc(placed, previous[1:], (first, last), side)
        previous = (side, first, last)
    everything = bars["top"] + bars["bottom"]
    left, right = min(bar.left for bar in everything), max(bar.right for bar in everything)
    buses = {side: rect(top, "met1", (left, bars[side][0].bottom, right, bars[side][0].top)) for side in bars}
    buses["dummies"] = dummies
    return buses


def _bridge_npc(placed, before, after, side):
    """One npc across two bars (first and last finger each) that meet on the same side, which would otherwise break npc.2."""
    w_units = placed.height
    contact_bottom = w_units + mosfet.BAR_GAP + tech.nm("licon.8a") if side == "top" else -mosfet.BAR_GAP - mosfet.BAR_HEIGHT + tech.nm("licon.8a")
    margin = tech.nm("licon.15")
    left = geo.snap_down((placed.gates[before[0]].left + placed.gates[before[1]].right) // 2)
    right = geo.snap_down((placed.gates[after[0]].left + placed.gates[after[1]].right) // 2)
    rect(placed.cell, "npc", (left, contact_bottom - margin, right, contact_bottom + tech.nm("licon.1") + margin))


def _straps(top, placed, nets, dummies):
    """DA above, S across the middle and DB below, each a met2 strap with a via1 on each of its columns."""
    first, last = dummies, len(nets) - 1 - dummies
    x_first, x_last = placed.column(first).center().x, placed.column(last).center().x
    heights = {"DA": placed.middle + STRAP_PITCH, "S": placed.middle, "DB": placed.middle - STRAP_PITCH}
    straps = {"span": (x_first, x_last), "y": heights}
    for net, y in heights.items():
        for index in range(first, last + 1):
            if nets[index] == net:
                wires.via_at(top, "met1", "met2", placed.column(index).center().x, y)
        straps[net] = wires.wire(top, "met2", (geo.snap_down(x_first), y), (geo.snap_down(x_last), y), STRAP)
    return straps


def _join_rows(top, buses, straps):
    """Risers between the two rows: DA and a tail riser on the left, DB and a tail riser on the right, the gates outside them.
    The right side is the left side turned half a turn with A and B exchanged, so both halves get equal wire and vias."""
    x_first, x_last = straps[0]["span"]
    upper, lower = straps
    for side, sign, x_edge in (("left", -1, x_first), ("right", 1, x_last)):
        drain = "DA" if side == "left" else "DB"
        x_drain = geo.snap_down(x_edge + sign * TO_DRAIN_RISER)
        x_tail = geo.snap_down(x_drain + sign * TO_TAIL_RISER)
        x_gate = geo.snap_down(x_tail + sign * TO_GATE_RISER)
        for net, x in ((drain, x_drain), ("S", x_tail)):
            for strap in (upper, lower):
                y = strap["y"][net]
                wires.wire(top, "met2", (geo.snap_down(x_edge), y), (x, y), STRAP)
                wires.via_at(top, "met2", "met3", x, y)
            wires.wire(top, "met3", (x, upper["y"][net]), (x, lower["y"][net]), RISER)

        # GATE RISER
        bus_side = "top" if side == "left" else "bottom"
        ends = []
        for bus in (buses[0][bus_side], buses[1][bus_side]):
            x_via = bus.left + tech.nm("via.5a") + tech.nm("via.1a") // 2 if side == "left" else bus.right - tech.nm("via.5a") - tech.nm("via.1a") // 2
            y = geo.snap_down(bus.center().y)
            wires.via_at(top, "met1", "met2", x_via, y)
            wires.wire(top, "met2", (geo.snap_down(x_via), y), (x_gate, y), STRAP)
            ends.append(y)
        wires.wire(top, "met2", (x_gate, ends[0]), (x_gate, ends[1]), STRAP)


def _tie_dummies(top, placed, bars, nets, opening):
    """Dummy gates and outer columns to the ring: met1 across the dummy columns and from each dummy bar."""
    outer = [index for index, net in enumerate(nets) if net == "B"]
    middle = placed.column(len(nets) // 2).center().x
    for side in ([index for index in outer if index < len(nets) // 2], [index for index in outer if index > len(nets) // 2]):
        across = placed.column(side[0]) + placed.column(side[-1])
        guarded.tie_to_ring(top, db.Box(across.left, placed.middle - TIE // 2, across.right, placed.middle + TIE // 2), opening, middle)
    for bar in bars:
        guarded.tie_to_ring(top, bar, opening, middle)


def _spice(kind, w, l, plans):
    model = tech.DEVICES[kind]
    lines, counts = [], {"A": 0, "B": 0, "D": 0}
    for runs, nets in plans:
        for letter, first, last in runs:
            for finger in range(first, last + 1):
                ends = {nets[finger], nets[finger + 1]}
                if letter == "D":
                    drain = "S" if "S" in ends else "B"
                    terminals = f"{drain} B B B"
                else:
                    terminals = f"D{letter} G{letter} S B"
                lines.append(f"X{letter}_{counts[letter]} {terminals} {model} w={w:g} l={l:g}")
                counts[letter] += 1
    return lines
