"""nfet_01v8 and pfet_01v8 with contacted source and drain columns and a poly gate bar."""

import dataclasses
import numbers

import klayout.db as db

from ..tech import sky130 as tech
from . import geometry as geo
from . import wires
from .geometry import rect

SIDES = ("top", "bottom", "both")
KINDS = ("nfet", "nfet_lvt", "pfet")


@dataclasses.dataclass
class Mos:
    """A drawn transistor. Boxes are in database units in the cell's own frame; the diffusion starts at (0, 0)."""

    kind: str
    w: float  # per finger, um
    l: float
    fingers: int
    cell: db.Cell
    diff: db.Box
    source: list  # met1 columns on the source, from left to right
    drain: list
    gate: dict  # side: met1 bar

    @property
    def model(self):
        return tech.DEVICES[self.kind]

    def spice(self, name, drain, gate, source, body):
        """One line for each finger, which is how Magic extracts them."""
        return [f"X{name}_{finger} {drain} {gate} {source} {body} {self.model} w={self.w:g} l={self.l:g}" for finger in range(self.fingers)]


def tag(value):
    """0.15 -> 0p15, 1 -> 1p0: a number as it appears in cell names."""
    text = f"{value:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p").replace("-", "m")


def check_fingers(fingers, what="fingers"):
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral):
        raise ValueError(f"{what} must be a whole number, not {fingers!r}")
    if fingers < 1:
        raise ValueError(f"{what} = {fingers} is below the least of 1")
    return int(fingers)


def check_size(kind, w, l, names=("w", "l")):
    """The kit's least width and length of the 1.8 V devices; names are the parameters as the caller calls them."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    w_name, l_name = names
    w_units, l_units = geo.to_dbu(w, w_name), geo.to_dbu(l, l_name)
    if w_units < tech.nm("difftap.2"):
        raise ValueError(f"{w_name} = {w} um is below difftap.2, the least {tech.DEVICES[kind]} width of {tech.rule('difftap.2')} um")
    if l_units < tech.nm("poly.1a"):
        raise ValueError(f"{l_name} = {l} um is below poly.1a, the least poly width and channel length of {tech.rule('poly.1a')} um")
    return w_units, l_units


# Contacted pitch between gates, and the outer diffusion beyond the first and last gate
SD = 2 * tech.nm("licon.11") + tech.nm("licon.1")
END = tech.nm("licon.11") + tech.nm("licon.1") + tech.nm("licon.5a")
# Gap from the diffusion to the gate bar. It keeps the bar's contacts licon.9 from p+ diffusion
# and its met1 m1.2 from the source and drain met1.
BAR_GAP = 230
BAR_HEIGHT = tech.nm("licon.1") + 2 * tech.nm("licon.8a")
# The most a bar's met1 reaches past its contacted poly: li past licon.8, then met1 past the mcon
OVERHANG = tech.nm("li.5") - tech.nm("licon.8") + tech.nm("m1.5")


def fingers_from(start, fingers, l_units):
    """Diffusion length, gate left edges and contact column left edges of fingers whose diffusion starts at start."""
    gates = [start + END + finger * (l_units + SD) for finger in range(fingers)]
    columns = [start + tech.nm("licon.5a")] + [left + l_units + tech.nm("licon.11") for left in gates]
    return 2 * END + fingers * l_units + (fingers - 1) * SD, gates, columns


def mos(layout, kind, w, l, fingers=1, gate="top"):
    """A transistor cell in layout, reused where it exists. w is the width of one finger."""
    w_units, l_units = check_size(kind, w, l)
    fingers = check_fingers(fingers)
    if gate not in SIDES:
        raise ValueError(f"gate must be one of {', '.join(SIDES)}, not {gate!r}")
    name = f"{kind}_w{tag(w)}_l{tag(l)}_f{fingers}_g{gate}"
    existing = layout.cell(name)
    cell = existing or layout.create_cell(name)
    draw = existing is None

    # PLACE
    length, gates, lefts = fingers_from(0, fingers, l_units)
    diff = db.Box(0, 0, length, w_units)
    columns = [db.Box(x, 0, x + tech.nm("licon.1"), w_units) for x in lefts]
    sides = ["top", "bottom"] if gate == "both" else [gate]
    if draw:
        rect(cell, "diff", diff)
        rect(cell, "nsdm" if tech.channel(kind) == "nfet" else "psdm", geo.grow(diff, tech.nm("nsd.5a")))
        if kind == "pfet":
            rect(cell, "nwell", geo.grow(diff, tech.nm("difftap.8")))
        if kind.endswith("_lvt"):
            rect(cell, "lvtn", geo.grow(db.Box(gates[0], 0, gates[-1] + l_units, w_units), tech.nm("lvtn.4b")))

    # ROUTE
    source, drain, bars = [], [], {}
    for index, box in enumerate(columns):
        (source if index % 2 == 0 else drain).append(column(cell, box, draw))
    bottom, top = -tech.nm("poly.8"), w_units + tech.nm("poly.8")
    for side in sides:
        bars[side] = gate_bar(cell, gates[0], gates[-1] + l_units, w_units, side, draw)
        if side == "top":
            top = w_units + BAR_GAP + BAR_HEIGHT
        else:
            bottom = -BAR_GAP - BAR_HEIGHT
    if draw:
        for left in gates:
            rect(cell, "poly", (left, bottom, left + l_units, top))
    return Mos(kind, w, l, fingers, cell, diff, source, drain, bars)


def column(cell, box, draw=True):
    """Contacts, li and met1 on one source or drain column; returns the met1 box."""
    contacts = geo.cut_array(cell, "licon", box, 0, tech.nm("licon.5c"), draw=draw)
    if contacts is None:
        raise ValueError("a source or drain column has no room for a contact")
    li = geo.grow(contacts, 0, tech.nm("li.5"))
    mcons = geo.cut_array(cell, "mcon", li, 0, 0, draw=draw)
    met1 = geo.with_area(geo.grow(mcons, tech.nm("m1.4"), tech.nm("m1.5")), tech.rule("m1.6"), horizontal=False)
    if draw:
        rect(cell, "li", li)
        rect(cell, "met1", met1)
    return met1


def gate_bar(cell, left, right, w_units, side, draw=True, toward=None):
    """Poly bar joining the gates above or below the diffusion, contacted to li and met1; returns the met1 bar.
    A bar short of a contact grows at both ends, and a met1 bar short of the least area likewise.
    An end bar of a row is drawn with toward "left" or "right", its outer side: it grows only that way,
    and its met1 stops at the inner end of its gates, so that it keeps m1.2 from a neighbour one gate pitch away."""
    least = tech.nm("licon.1") + 2 * tech.nm("licon.8")
    inset = 0 if toward is None else OVERHANG
    short = least + inset - (right - left)
    if short > 0 and toward is None:
        extra = geo.snap_up((short + 1) // 2)
        left, right = left - extra, right + extra
    elif short > 0:
        left, right = (left - geo.snap_up(short), right) if toward == "left" else (left, right + geo.snap_up(short))
    if side == "top":
        bar = db.Box(left, w_units + BAR_GAP, right, w_units + BAR_GAP + BAR_HEIGHT)
    else:
        bar = db.Box(left, -BAR_GAP - BAR_HEIGHT, right, -BAR_GAP)
    room = db.Box(bar.left + (inset if toward == "right" else 0), bar.bottom, bar.right - (inset if toward == "left" else 0), bar.top)
    contacts = geo.cut_array(cell, "licon", room, tech.nm("licon.8"), tech.nm("licon.8a"), draw=draw)
    li = geo.grow(contacts, tech.nm("li.5"), 0)
    mcons = geo.cut_array(cell, "mcon", li, 0, 0, draw=draw)
    met1 = geo.grow(mcons, tech.nm("m1.5"), tech.nm("m1.4"))
    met1 = db.Box(min(met1.left, li.left), met1.bottom, max(met1.right, li.right), met1.top)
    grown = geo.with_area(met1, tech.rule("m1.6"))
    if toward == "left":
        met1 = db.Box(met1.right - grown.width(), met1.bottom, met1.right, met1.top)
    elif toward == "right":
        met1 = db.Box(met1.left, met1.bottom, met1.left + grown.width(), met1.top)
    else:
        met1 = grown
    if draw:
        rect(cell, "poly", bar)
        rect(cell, "npc", geo.grow(contacts, tech.nm("licon.15")))
        rect(cell, "li", li)
        rect(cell, "met1", met1)
    return met1


def join_columns(top, device, shift):
    """Join the source columns by a met1 bar under the diffusion and the drain columns by a met2 strap across
    its middle, drawn in top where device is placed by shift. The gate must be on top. Returns (source, drain) boxes."""
    if "bottom" in device.gate:
        raise ValueError("join_columns needs the space under the diffusion, so the gate must be on top only")
    sources = [shift * box for box in device.source]
    drains = [shift * box for box in device.drain]
    if len(sources) + len(drains) <= 2:
        return sources[0], drains[0]
    diff = shift * device.diff
    lowest = min(box.bottom for box in sources + drains)
    bar = db.Box(sources[0].left, lowest - tech.nm("m1.2") - 2 * tech.nm("m1.4") - tech.nm("ct.1"), sources[-1].right, lowest - tech.nm("m1.2"))
    rect(top, "met1", bar)
    for box in sources:
        rect(top, "met1", (box.left, bar.bottom, box.right, box.bottom))
    half = tech.nm("via.1a") // 2
    y = geo.snap_down(diff.center().y)
    cuts = [wires.via(top, "met1", "met2", db.Box(x - half, y - half, x + half, y + half))
            for x in (geo.snap_down(box.center().x) for box in drains)]
    strap = wires.wire(top, "met2", (cuts[0].center().x, y), (cuts[-1].center().x, y), cuts[0].height() + 2 * tech.nm("m2.4"))
    return bar, strap
