"""Labelled nets of a drawn cell traced with KLayout, for comparing the wiring of matched halves."""

import klayout.db as db

from borlap.tech import sky130 as tech

CUTS = ("licon", "mcon", "via1", "via2", "via3")
WIRES = ("poly", "li", "met1", "met2", "met3", "met4")
STACK = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


def trace(cell):
    """{net label: {cut: count, wire: area in um2, "gate": (gate area um2, centroid x, centroid y)}} of a Cell."""
    layout, top = cell.layout, cell.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("diff", "tap", *STACK)}
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")
    for name in STACK:
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(source_drain, layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    for metal in ("met1", "met2", "met3", "met4"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{metal}_label"]), f"{metal}_label"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    found = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        report = {cut: l2n.shapes_of_net(net, layers[cut], True).count() for cut in CUTS}
        report.update({wire: l2n.shapes_of_net(net, layers[wire], True).area() * tech.DBU ** 2 for wire in WIRES})
        gates = l2n.shapes_of_net(net, layers["poly"], True) & diffusion
        report["gate"] = centroid(gates)
        found[net.name] = report
    return found


def centroid(region):
    """(area um2, x, y) of a region's area-weighted centre, in um; (0, None, None) when empty."""
    total = x = y = 0
    for polygon in region.merged().each():
        area = polygon.area()
        center = polygon.bbox().center()
        total += area
        x += area * center.x
        y += area * center.y
    if not total:
        return 0.0, None, None
    return total * tech.DBU ** 2, x / total * tech.DBU, y / total * tech.DBU
