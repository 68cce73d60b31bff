"""Rectangles in database units on a klayout.db cell, checked against the manufacturing grid."""

import math
import numbers

import klayout.db as db

from ..tech import sky130 as tech


def to_dbu(value, what="value"):
    """um to database units, on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number of um, not {value!r}")
    units = round(value / tech.DBU)
    if abs(units * tech.DBU - value) > 1e-9 or units % tech.GRID:
        raise ValueError(f"{what} = {value} um is off the {tech.GRID * tech.DBU * 1000:g} nm grid")
    return units


def snap_down(units):
    return units // tech.GRID * tech.GRID


def snap_up(units):
    return -(-units // tech.GRID) * tech.GRID


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def rect(cell, name, box):
    """Draw box (db.Box or x0, y0, x1, y1) on the named layer."""
    if not isinstance(box, db.Box):
        box = db.Box(*box)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty rectangle on {name}")
    if any(value % tech.GRID for value in (box.left, box.bottom, box.right, box.top)):
        raise ValueError(f"rectangle {box} on {name} is off the manufacturing grid")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, box):
    """A net label at the centre of box, on the metal's label layer, with a pin shape under it."""
    center = db.Point(snap_down(box.center().x), snap_down(box.center().y))
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(db.Text(text, db.Trans(center)))
    if f"{metal}_pin" in tech.LAYERS:
        cell.shapes(layer(cell.layout(), f"{metal}_pin")).insert(box)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def fit(length, size, space, margin, most=None):
    """Count and start offset of cuts of size and space inside length, margin clear at each end."""
    count = (length - 2 * margin + space) // (size + space)
    count = count if most is None else min(count, most)
    if count < 1:
        return 0, 0
    span = count * size + (count - 1) * space
    return count, snap_down((length - span) // 2)


def cuts(cut, box, margin_x, margin_y, most_columns=None, most_rows=None):
    """The cut layer's least squares at least spacing, centred in box: a list of boxes, empty where none fits."""
    _, size_rule, space_rule = tech.CUTS[cut]
    size, space = tech.nm(size_rule), tech.nm(space_rule)
    columns, x0 = fit(box.width(), size, space, margin_x, most_columns)
    rows, y0 = fit(box.height(), size, space, margin_y, most_rows)
    pitch = size + space
    return [db.Box(x, y, x + size, y + size) for x in range(box.left + x0, box.left + x0 + columns * pitch, pitch)
            for y in range(box.bottom + y0, box.bottom + y0 + rows * pitch, pitch)]


def cut_array(cell, cut, box, margin_x, margin_y, most_columns=None, most_rows=None, draw=True):
    """Fill box with cuts (see cuts). Returns their bounding box, or None."""
    found = cuts(cut, box, margin_x, margin_y, most_columns, most_rows)
    if draw:
        for one in found:
            rect(cell, tech.CUTS[cut][0], one)
    return sum(found, db.Box()) if found else None


def with_area(box, area_um2, horizontal=True):
    """box stretched about its centre until it holds the least area."""
    least = area_um2 / tech.DBU ** 2
    if box.area() >= least:
        return box
    if horizontal:
        extra = snap_up(math.ceil((least / box.height() - box.width()) / 2))
        return grow(box, extra, 0)
    extra = snap_up(math.ceil((least / box.width() - box.height()) / 2))
    return grow(box, 0, extra)
