"""xschem 3.4 box symbols for subcircuits. Pins are written in the subcircuit's port order."""

PIN_STEP = 20
HALF_WIDTH = 80
STUB = 20

SUPPLY_NAMES = ("VDD", "VDDA", "VSS", "VSSA", "VSUB")


def default_side(port):
    if port in SUPPLY_NAMES:
        return "top" if port.startswith("VDD") else "bottom"
    return "left"


def box_symbol(ports, sides=None, spice=None):
    """A box with a pin per port. spice, where given, is the subcircuit that xschem writes in place of a schematic."""
    if spice and '"' in spice:
        raise ValueError("a subcircuit with double quotes can't go into a symbol attribute")
    sides = {port: (sides or {}).get(port) or default_side(port) for port in ports}
    groups = {side: [port for port in ports if sides[port] == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(groups["left"]), len(groups["right"]), 1)
    columns = max(len(groups["top"]), len(groups["bottom"]), 1)
    half_height = (rows + 1) * PIN_STEP // 2 + 10
    half_width = max(HALF_WIDTH, (columns + 1) * PIN_STEP // 2 + 10)
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"' + (f'\nspice_sym_def="{spice.strip()}"' if spice else "") + "\n}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} {-half_width} {half_height} {-half_width} {-half_height} {{}}",
    ]
    placed = {}
    for side, names in groups.items():
        for index, port in enumerate(names):
            offset = (index - (len(names) - 1) / 2) * PIN_STEP
            offset = int(round(offset / 10) * 10)
            if side == "left":
                end, inner, text = (-half_width - STUB, offset), (-half_width, offset), (-half_width + 4, offset - 6, 0, 0)
            elif side == "right":
                end, inner, text = (half_width + STUB, offset), (half_width, offset), (half_width - 4, offset - 6, 0, 1)
            elif side == "top":
                end, inner, text = (offset, -half_height - STUB), (offset, -half_height), (offset + 4, -half_height + 4, 1, 0)
            else:
                end, inner, text = (offset, half_height + STUB), (offset, half_height), (offset - 4, half_height - 4, 1, 1)
            placed[port] = (end, inner, text)
    for port in ports:
        (x, y), (xi, yi), (tx, ty, rotation, flip) = placed[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir=inout}}")
        lines.append(f"L 4 {x} {y} {xi} {yi} {{}}")
        lines.append(f"T {{{port}}} {tx} {ty} {rotation} {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {-half_height - 20} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-half_width} {half_height + 5} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"
