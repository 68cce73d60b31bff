"""The kit devices a set of SPICE netlists instantiate, followed down their subcircuits."""

import re

from .switch_ron import ModelError, logical_lines

ALLOWED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkgt])?$", re.I)


class NetlistError(Exception):
    pass


def subcircuits(text, where):
    """Each subcircuit of a netlist as name -> [element tokens]."""
    try:
        lines = logical_lines(text, where)
    except ModelError as error:
        raise NetlistError(str(error)) from None
    cells, open_cell = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if open_cell is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: {line}: .subckt inside {open_cell} or without a name")
            open_cell = tokens[1].lower()
            cells[open_cell] = []
        elif keyword == ".ends":
            if open_cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            open_cell = None
        elif keyword.startswith("."):
            continue
        elif open_cell is None:
            raise NetlistError(f"{where}: element {tokens[0]} outside a subcircuit")
        else:
            cells[open_cell].append(tokens)
    if open_cell is not None:
        raise NetlistError(f"{where}: .subckt {open_cell} is never closed")
    if not cells:
        raise NetlistError(f"{where}: no subcircuit")
    return cells


def reference(tokens):
    """The subcircuit or model an instance names: the last token that is not a parameter."""
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise NetlistError(f"instance {tokens[0]} names no subcircuit")
    return plain[-1].lower()


def foreign(netlists, tops, parasitics=False):
    """(cell, instance, what) for every element under the cells tops that is not one of ALLOWED.

    netlists maps a file's name to its text. X and M elements must name an allowed device or a subcircuit of the
    netlists. Where parasitics is set, a two-terminal C or R of plain value is the extraction's wiring; every other
    element is foreign."""
    cells, origin = {}, {}
    for where, text in netlists.items():
        for name, elements in subcircuits(text, where).items():
            if name in cells and cells[name] != elements:
                raise NetlistError(f"{where}: subcircuit {name} differs from the one in {origin[name]}")
            cells[name], origin[name] = elements, where
    allowed = {device.lower() for device in ALLOWED}
    found, seen, pending = [], set(), [top.lower() for top in tops]
    while pending:
        cell = pending.pop()
        if cell in seen:
            continue
        seen.add(cell)
        if cell not in cells:
            raise NetlistError(f"no netlist defines subcircuit {cell}")
        for tokens in cells[cell]:
            kind = tokens[0][0].lower()
            if kind in "cr" and parasitics and len(tokens) == 4 and NUMBER.match(tokens[3]):
                continue
            if kind == "m":
                if len(tokens) < 6:
                    raise NetlistError(f"{origin[cell]}: transistor {tokens[0]} names no model")
                what = tokens[5].lower()
            elif kind == "x":
                what = reference(tokens)
            else:
                found.append((cell, tokens[0], " ".join(tokens[1:])))
                continue
            if what in allowed:
                continue
            if kind == "x" and what in cells:
                pending.append(what)
            elif what.startswith("sky130_"):
                found.append((cell, tokens[0], what))
            else:
                raise NetlistError(f"{origin[cell]}: {tokens[0]} names {what}, which no netlist defines")
    return sorted(found)
