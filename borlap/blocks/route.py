"""A channel of horizontal met2 tracks, one per net, reached from every pin by a straight met3 riser."""

import dataclasses

import klayout.db as db

from ..devices import geometry as geo
from ..devices import wires
from ..primitives import bank
from ..tech import sky130 as tech

RISER = tech.nm("m3.1")
RISER_PITCH = bank.RISER_PITCH  # between risers of different nets; via2's met3 pad is 0.33 um wide
KEEP_CLEAR = 650  # from a placed cell's own met3 to a riser's centre
TRACK = 300
TRACK_GAP = 300
STEP = 50


@dataclasses.dataclass
class Channel:
    bottom: int  # y of the lowest track's lower edge
    order: list  # nets from the bottom track up
    widths: dict = dataclasses.field(default_factory=dict)  # net: track width, for the supplies

    def __post_init__(self):
        self.y = {}
        edge = self.bottom
        for net in self.order:
            width = self.widths.get(net, TRACK)
            self.y[net] = geo.snap_down(edge + width // 2)
            edge += width + TRACK_GAP
        self.top = edge - TRACK_GAP

    def width(self, net):
        return self.widths.get(net, TRACK)


def choose_x(pin, span, taken, keep_out):
    """The riser's x for pin: its own x where it gives one, else the free place nearest the pin's middle.
    span is the riser's (low, high) y; taken holds (x, net, low, high) of the risers drawn so far, and keep_out
    (box, net) the met3 that risers of other nets must pass clear of (net None: every riser)."""
    def free(x):
        if any(owner != pin.net and box.left - KEEP_CLEAR < x < box.right + KEEP_CLEAR
               and box.bottom - KEEP_CLEAR < span[1] and span[0] < box.top + KEEP_CLEAR for box, owner in keep_out):
            return False
        return all((net == pin.net and x == other) or abs(x - other) >= RISER_PITCH
                   or high + RISER_PITCH < span[0] or span[1] + RISER_PITCH < low for other, net, low, high in taken)

    if pin.x is not None:
        x = geo.snap_down(pin.x)
        if not free(x):
            raise ValueError(f"the riser of {pin.net} at x = {x * tech.DBU:g} um has no room")
        return x
    margin = 200
    middle = geo.snap_down(pin.box.center().x)
    reach = (pin.box.width() - 2 * margin) // 2
    for offset in range(0, max(reach, 0) + 1, STEP):
        for x in (middle - offset, middle + offset):
            if free(x):
                return x
    raise ValueError(f"no room for a riser of {pin.net} on its {pin.metal} pin at {pin.box}")


def route(top, pins, channel, keep_out=()):
    """Draw a riser from every pin to its net's track and the tracks themselves; returns {net: track box}."""
    missing = sorted({pin.net for pin in pins} - set(channel.order))
    if missing:
        raise ValueError(f"nets without a track: {', '.join(missing)}")
    taken, spans = [], {}
    ordered = sorted(pins, key=lambda pin: pin.x is None)
    for pin in ordered:
        y_pin = geo.snap_down(pin.box.center().y)
        y_track = channel.y[pin.net]
        span = (min(y_pin, y_track), max(y_pin, y_track))
        x = choose_x(pin, span, taken, keep_out)
        taken.append((x, pin.net, *span))
        stack = {"met1": ("met1", "met2", "met3"), "met2": ("met2", "met3"), "met3": ("met3",)}[pin.metal]
        for lower, upper in zip(stack, stack[1:]):
            wires.via_at(top, lower, upper, x, y_pin)
        wires.wire(top, "met3", (x, y_pin), (x, y_track), RISER)
        wires.via_at(top, "met2", "met3", x, y_track)
        spans.setdefault(pin.net, []).append(x)
    tracks = {}
    for net, xs in spans.items():
        half = 500
        tracks[net] = wires.wire(top, "met2", (min(xs) - half, channel.y[net]), (max(xs) + half, channel.y[net]), channel.width(net))
    return tracks
