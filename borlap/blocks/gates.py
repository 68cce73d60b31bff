"""Static gates as device tables for the blocks' banks: (nfets, pfets) of one gate each."""

from .place import Device


def inverter(name, a, y, wn, wp, ln=0.15, lp=0.15):
    return [Device(f"{name}N", "nfet", wn, ln, 1, y, a, "VSSA")], [Device(f"{name}P", "pfet", wp, lp, 1, y, a, "VDDA")]


def nor(name, a, b, y, wn=0.42, wp=1.0, inner=None):
    """y = not (a or b): a's pfet at VDDA, b's at y, the node between them inner (NAMEm unless given)."""
    inner = inner or f"{name.lower()}m"
    nmos = [Device(f"{name}NA", "nfet", wn, 0.15, 1, y, a, "VSSA"), Device(f"{name}NB", "nfet", wn, 0.15, 1, y, b, "VSSA")]
    pmos = [Device(f"{name}PA", "pfet", wp, 0.15, 1, inner, a, "VDDA"), Device(f"{name}PB", "pfet", wp, 0.15, 1, y, b, inner)]
    return nmos, pmos
