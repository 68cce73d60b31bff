"""Common-centroid array of cap_mim_m3_1 units with dummy rings and a DUM shield cage."""

import numbers

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices.geometry import rect
from ..devices.mos import tag
from ..tech import sky130 as tech

# Every unit sits in a cage of DUM lines drawn on met3 and met4 together, and each routing
# channel carries either top buses or bottom buses, never both. Magic extracts no coupling across
# such a line, so TOPk meets BOTk only inside its own units' cages and the ratio holds exactly.
# DUM buses and spines between those of two groups keep the groups apart as well.
GAP = tech.nm("capm.2b") + tech.nm("capm.3")  # plate to unrelated met3, 1.34 um in both decks
SPACE = max(tech.nm("m3.3d"), tech.nm("m4.5b"))  # met3 and met4 beside wide plates
SHIELD = 500  # cage line width
BUS = 500
JUMPER = 400  # met3 jumper in a top channel, met2 jumper in a bottom channel
STUB = 500  # met4 from the top plate
TAB = 400  # met3 from the bottom plate
SPINE = 500
OFFSET = 500  # stub off the plate centre, so the two rows of a channel pass each other

VIA3 = tech.nm("via3.1")
VIA2 = tech.nm("via2.1a")
# From a channel's shield to its first bus: space, the jumper's via3 under the top stub's end, space
LAND = geo.snap_up(SPACE + tech.nm("via3.5") + VIA3 + tech.nm("m4.3") + SPACE)


def name_of(w, l, ratios, rings):
    name = f"cap_array_w{tag(w)}_l{tag(l)}_r{'x'.join(str(count) for count in ratios)}"
    return name if rings == 1 else f"{name}_d{rings}"


def check(w, l, ratios, rings):
    """Plate sides in db units, the ratios as a tuple of ints and the ring count."""
    w_units, l_units = capacitor.check_size(w, l)
    if not isinstance(ratios, (list, tuple)):
        raise ValueError(f"ratios must be a list of whole unit counts, not {ratios!r}")
    if not ratios:
        raise ValueError("ratios = [] holds no group; give at least one unit count")
    for index, count in enumerate(ratios):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral):
            raise ValueError(f"ratios[{index}] = {count!r} is not a whole number of units")
        if count < 1:
            raise ValueError(f"ratios[{index}] = {count} is below the least of 1 unit")
    if isinstance(rings, bool) or not isinstance(rings, numbers.Integral):
        raise ValueError(f"rings must be a whole number, not {rings!r}")
    if rings < 1:
        raise ValueError(f"rings = {rings} is below the least of 1 dummy ring")
    return w_units, l_units, tuple(int(count) for count in ratios), int(rings)


# PLACEMENT

def _shapes(total, odd):
    """Candidate (rows, columns) of the active grid, smallest and squarest first."""
    found = []
    for rows in range(1, total + 1):
        for columns in range(rows, rows + 3):
            if rows * columns < total or (odd and not (rows % 2 and columns % 2)):
                continue
            found.append((rows * columns, columns - rows, rows, columns))
    return [(rows, columns) for _, _, rows, columns in sorted(found)]


def _assign(rows, columns, ratios):
    """Groups on a rows x columns grid, each point-symmetric about the centre where its count allows; None if they don't fit."""
    pairs = []
    for row in range(rows):
        for column in range(columns):
            dx, dy = 2 * column - (columns - 1), 2 * row - (rows - 1)
            if dy > 0 or (dy == 0 and dx > 0):
                pairs.append((dx * dx + dy * dy, dy, dx, (row, column), (rows - 1 - row, columns - 1 - column)))
    pairs = [(slot, mirror) for *_, slot, mirror in sorted(pairs)]
    grid = [[None] * columns for _ in range(rows)]
    odd = sorted((count, group) for group, count in enumerate(ratios) if count % 2)
    if odd:
        grid[rows // 2][columns // 2] = odd[0][1]

    # The smallest odd group takes the centre. Each other odd group keeps one unit that can't be paired.
    # Two such units share a mirrored pair of slots nearest the centre.
    lone = [group for _, group in odd[1:]]
    while lone:
        if not pairs:
            return None
        slot, mirror = pairs.pop(0)
        grid[slot[0]][slot[1]] = lone.pop(0)
        if lone:
            grid[mirror[0]][mirror[1]] = lone.pop(0)

    # The group furthest behind its share takes the next pair out from the centre.
    needed = [count // 2 for count in ratios]
    left = list(needed)
    while any(left):
        if not pairs:
            return None
        slot, mirror = pairs.pop(0)
        group = max((group for group in range(len(ratios)) if left[group]), key=lambda group: (left[group] / needed[group], -group))
        grid[slot[0]][slot[1]] = grid[mirror[0]][mirror[1]] = group
        left[group] -= 1
    return grid


def active_grid(ratios):
    """The group index of each active slot (None for a filler dummy), rows from the bottom."""
    odd = any(count % 2 for count in ratios)
    grids = (_assign(rows, columns, ratios) for rows, columns in _shapes(sum(ratios), odd))
    return next(grid for grid in grids if grid is not None)


class Frame:
    """Pitches and channel layout of one array, in db units."""

    def __init__(self, w_units, l_units, groups, rows, columns):
        self.w, self.l, self.groups = w_units, l_units, groups
        self.rows, self.columns = rows, columns
        self.buses = 2 * groups + 1  # DUM at even indices, group g at 2 g + 1
        self.channel = 2 * SHIELD + 2 * LAND + self.buses * BUS + (self.buses - 1) * SPACE
        self.pitch_x = w_units + 2 * GAP + SHIELD
        self.pitch_y = l_units + 2 * GAP + self.channel
        self.right = columns * self.pitch_x  # left edge of the right cage line
        self.stub = geo.snap_down(w_units // 2) + OFFSET  # top jumper on an even row's plate, bottom jumper at w - stub
        # The top stub widens toward the plate's centre on a narrow plate, so that no met4 neck
        # under m4.1 forms where it leaves the plate's corner.
        self.stub_left = min(self.stub - STUB // 2, w_units - STUB)
        self.stub_right = self.stub + STUB // 2

    def plate(self, row, column):
        """Lower left corner of a plate."""
        return column * self.pitch_x + SHIELD + GAP, row * self.pitch_y + self.channel + GAP

    def channel_bottom(self, index):
        return index * self.pitch_y

    def bus(self, index):
        """Bottom of a bus above its channel's bottom."""
        return SHIELD + LAND + index * (BUS + SPACE)

    def stub_x(self, row, column):
        """x of a unit's top jumper and bottom jumper. Rows alternate by a half turn, so odd rows swap sides."""
        x, _ = self.plate(row, column)
        top, bottom = x + self.stub, x + self.w - self.stub
        return (top, bottom) if row % 2 == 0 else (bottom, top)

    def stub_span(self, row, column):
        """x extent of a unit's met4 top stub."""
        x, _ = self.plate(row, column)
        if row % 2 == 0:
            return x + self.stub_left, x + self.stub_right
        return x + self.w - self.stub_right, x + self.w - self.stub_left


def _members(w_units, l_units, ratios, rings):
    """The frame and (row, column, group or None) of every unit, the rings included."""
    grid = active_grid(ratios)
    frame = Frame(w_units, l_units, len(ratios), len(grid) + 2 * rings, len(grid[0]) + 2 * rings)
    members = []
    for row in range(frame.rows):
        for column in range(frame.columns):
            inner_row, inner_column = row - rings, column - rings
            inside = 0 <= inner_row < len(grid) and 0 <= inner_column < len(grid[0])
            members.append((row, column, grid[inner_row][inner_column] if inside else None))
    return frame, members


def slots(w, l, ratios, rings=1):
    """(group or None, x, y) of every plate centre in um, rows from the bottom; None is a dummy."""
    w_units, l_units, ratios, rings = check(w, l, ratios, rings)
    frame, members = _members(w_units, l_units, ratios, rings)
    found = []
    for row, column, group in members:
        x, y = frame.plate(row, column)
        found.append((group, (x + w_units / 2) * tech.DBU, (y + l_units / 2) * tech.DBU))
    return found


# UNIT

def _cut(cell, cut, x, y):
    """One cut centred on (x, y)."""
    size = tech.nm(tech.CUTS[cut][1])
    x, y = geo.snap_down(x - size // 2), geo.snap_down(y - size // 2)
    rect(cell, cut, (x, y, x + size, y + size))


def _unit(layout, frame):
    """A plate with its stubs, drawn for an even row: top plate down into the top channel below,
    bottom plate up into the bottom channel above. Odd rows place it turned by 180 degrees."""
    w, l = frame.w, frame.l
    name = f"cap_array_unit_w{tag(w * tech.DBU)}_l{tag(l * tech.DBU)}_b{frame.buses}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    enclosure = tech.nm("capm.3")
    plate = db.Box(0, 0, w, l)
    rect(cell, "capm", plate)
    rect(cell, "met3", geo.grow(plate, enclosure))
    geo.cut_array(cell, "via3", plate, tech.nm("capm.4"), tech.nm("capm.4"))
    rect(cell, "met4", plate)

    # TOP STUB
    # met4 down through a gap in the shield, via3 onto a met3 jumper that runs under every bus
    # but the far DUM bus.
    x = frame.stub
    below = -GAP - frame.channel
    jumper_top = -GAP - SHIELD - SPACE
    via_top = jumper_top - tech.nm("via3.5")
    rect(cell, "met4", (frame.stub_left, via_top - VIA3 - tech.nm("m4.3"), frame.stub_right, 0))
    _cut(cell, "via3", x, via_top - VIA3 // 2)
    rect(cell, "met3", (x - JUMPER // 2, below + frame.bus(1), x + JUMPER // 2, jumper_top))

    # BOTTOM STUB
    # met3 tab, via2 and a met2 jumper under the shield and every bus but the far DUM bus
    x = w - frame.stub
    above = l + GAP
    tab_top = l + GAP - SPACE
    via_top = tab_top - tech.nm("m3.4")
    rect(cell, "met3", (x - TAB // 2, l, x + TAB // 2, tab_top))
    _cut(cell, "via2", x, via_top - VIA2 // 2)
    jumper_bottom = via_top - VIA2 - (JUMPER - VIA2) // 2
    rect(cell, "met2", (x - JUMPER // 2, jumper_bottom, x + JUMPER // 2, above + frame.bus(frame.buses - 2) + BUS))
    return cell


# CAGE AND BUSES

def _line(top, box):
    rect(top, "met3", box)
    rect(top, "met4", box)


def _ties(top, box):
    """via3 between the cage's met3 and met4 over box."""
    geo.cut_array(top, "via3", box, tech.nm("via3.5"), tech.nm("via3.5"))


def _cage(top, frame):
    width = frame.right + SHIELD
    group_low = frame.bus(1) - SPACE
    group_high = frame.bus(frame.buses - 2) + BUS + SPACE
    for index in range(frame.rows + 1):
        bottom = frame.channel_bottom(index)
        upper = bottom + frame.channel - SHIELD
        kind = "top" if index % 2 == 0 else "bottom"

        # SHIELDS
        rect(top, "met3", (0, bottom, width, bottom + SHIELD))
        rect(top, "met3", (0, upper, width, upper + SHIELD))
        for y, row in ((bottom, index - 1), (upper, index)):
            gaps = []
            if kind == "top" and 0 <= row < frame.rows:
                gaps = sorted(frame.stub_span(row, column) for column in range(frame.columns))
            start = 0
            for left, right in gaps:
                rect(top, "met4", (start, y, left - SPACE, y + SHIELD))
                start = right + SPACE
            rect(top, "met4", (start, y, width, y + SHIELD))

        # SIDES
        # Group buses leave a top channel on the left over the cage's met3, and a bottom channel
        # on the right under its met4.
        for x, opened in ((0, "top"), (frame.right, "bottom")):
            whole = (x, bottom, x + SHIELD, bottom + frame.channel)
            if opened == kind:
                layer, other = ("met4", "met3") if kind == "top" else ("met3", "met4")
                rect(top, other, whole)
                rect(top, layer, (x, bottom, x + SHIELD, bottom + group_low))
                rect(top, layer, (x, bottom + group_high, x + SHIELD, bottom + frame.channel))
            else:
                _line(top, whole)
            _ties(top, db.Box(x, bottom, x + SHIELD, bottom + SHIELD))
            _ties(top, db.Box(x, upper, x + SHIELD, upper + SHIELD))

        # DUM BUSES
        layer = "met4" if kind == "top" else "met3"
        for bus in (0, frame.buses - 1):
            y = bottom + frame.bus(bus)
            rect(top, layer, (0, y, width, y + BUS))

    # COLUMN LINES
    for row in range(frame.rows):
        bottom = frame.channel_bottom(row) + frame.channel
        box_top = frame.channel_bottom(row + 1)
        for column in range(frame.columns + 1):
            x = column * frame.pitch_x
            _line(top, (x, bottom, x + SHIELD, box_top))
            middle = geo.snap_down((bottom + box_top) // 2)
            _ties(top, db.Box(x, middle - 600, x + SHIELD, middle + 600))


def _spines(top, frame):
    """Spines joining the buses of a kind: top spines on met3 at the left, bottom spines on met4 at the right.
    Bus 2 g + 1 is group g's and reaches spine 2 g. The DUM bus between two groups reaches the DUM spine
    between theirs. Returns the group spines by port name."""
    tops = [index for index in range(frame.rows + 1) if index % 2 == 0]
    bottoms = [index for index in range(frame.rows + 1) if index % 2 == 1]
    boxes = {}
    for bus in range(1, frame.buses - 1):
        group = bus // 2 if bus % 2 else None
        offset = frame.bus(bus)

        # TOP
        right = -SPACE - (bus - 1) * (SPINE + SPACE)
        left = right - SPINE
        low, high = frame.channel_bottom(tops[0]) + offset, frame.channel_bottom(tops[-1]) + offset + BUS
        spine = rect(top, "met3", (left, low, right, high))
        for index in tops:
            y = frame.channel_bottom(index) + offset
            rect(top, "met4", (left, y, frame.right - SPACE if group is not None else frame.right + SHIELD, y + BUS))
            _cut(top, "via3", (left + right) // 2, y + BUS // 2)
        if group is not None:
            boxes[f"TOP{group + 1}"] = ("met3", spine)

        # BOTTOM
        left = frame.right + SHIELD + SPACE + (bus - 1) * (SPINE + SPACE)
        right = left + SPINE
        low, high = frame.channel_bottom(bottoms[0]) + offset, frame.channel_bottom(bottoms[-1]) + offset + BUS
        spine = rect(top, "met4", (left, low, right, high))
        for index in bottoms:
            y = frame.channel_bottom(index) + offset
            rect(top, "met3", (SHIELD + SPACE if group is not None else 0, y, right, y + BUS))
            _cut(top, "via3", (left + right) // 2, y + BUS // 2)
        if group is not None:
            boxes[f"BOT{group + 1}"] = ("met4", spine)
    return boxes


def cap_array(w=13.065, l=13.065, ratios=(1, 4), rings=1, out="build/prims"):
    """Units of w x l um, group k holding ratios[k] of them about the common centre, inside rings of dummies."""
    # CHECK
    w_units, l_units, ratios, rings = check(w, l, ratios, rings)
    name = name_of(w, l, ratios, rings)
    frame, members = _members(w_units, l_units, ratios, rings)
    ports = [f"{plate}{group + 1}" for group in range(len(ratios)) for plate in ("TOP", "BOT")] + ["DUM"]

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    unit = _unit(layout, frame)
    for row, column, group in members:
        x, y = frame.plate(row, column)
        turn = db.Trans(0, False, x, y) if row % 2 == 0 else db.Trans(2, False, x + w_units, y + l_units)
        top.insert(db.CellInstArray(unit.cell_index(), turn))
    size = f"{tech.DEVICES['mim']} w={w:g} l={l:g}"
    actives = sorted(group for _, _, group in members if group is not None)
    devices = [f"XC{index + 1} TOP{group + 1} BOT{group + 1} {size}" for index, group in enumerate(actives)]
    dummies = sum(group is None for _, _, group in members)
    devices += [f"XD{index + 1} DUM DUM {size}" for index in range(dummies)]

    # ROUTE
    _cage(top, frame)
    boxes = _spines(top, frame)
    for row, column, group in members:
        top_x, bottom_x = frame.stub_x(row, column)
        below, above = frame.channel_bottom(row), frame.channel_bottom(row + 1)
        top_channel, bottom_channel = (below, above) if row % 2 == 0 else (above, below)
        # A stub from above the channel reaches the upper DUM bus, one from below the lower.
        top_from_above = row % 2 == 0
        dum_top = frame.buses - 1 if top_from_above else 0
        dum_bottom = 0 if top_from_above else frame.buses - 1
        top_bus = dum_top if group is None else 2 * group + 1
        bottom_bus = dum_bottom if group is None else 2 * group + 1
        _cut(top, "via3", top_x, top_channel + frame.bus(top_bus) + BUS // 2)
        _cut(top, "via2", bottom_x, bottom_channel + frame.bus(bottom_bus) + BUS // 2)

    # PINS
    for port, (metal, box) in boxes.items():
        geo.label(top, metal, port, box)
    dum = db.Box(0, frame.channel, SHIELD, frame.channel + 2 * GAP + l_units)
    geo.label(top, "met4", "DUM", dum)
    sides = {port: ("left" if port.startswith("TOP") else "right") for port in ports}
    sides["DUM"] = "bottom"
    cell = Cell(name, layout, top, ports, devices, sides)
    if out is not None:
        cell.write(out)
    return cell
