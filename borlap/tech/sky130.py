"""SKY130 layers, design rules and device names used by the generators."""

KIT = "sky130A"
DBU = 0.001  # um per database unit
GRID = 5  # manufacturing grid in database units

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

# DESIGN RULES
# Values in um, keyed by the rule's name in the SkyWater periphery rules manual.
RULES = {
    # wells
    "dnwell.2": 3.0,  # dnwell width
    "dnwell.3": 6.3,  # dnwell spacing
    "nwell.1": 0.84,  # nwell width
    "nwell.2a": 1.27,  # nwell spacing
    "nwell.5a": 0.4,  # nwell overlap of the dnwell edge, outward
    "nwell.6": 1.03,  # dnwell enclosure of an nwell hole, the nwell overlap of the dnwell edge inward
    "nwell.7": 4.5,  # dnwell spacing to an unrelated nwell
    # diffusion and taps
    "difftap.1": 0.15,  # diff or tap width
    "difftap.2": 0.42,  # width of a transistor's diffusion (least W of nfet_01v8 and pfet_01v8)
    "difftap.3": 0.27,  # diff or tap spacing
    "difftap.8": 0.18,  # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,  # n+ diffusion spacing to nwell
    "difftap.10": 0.18,  # nwell enclosure of n+ tap
    "difftap.11": 0.13,  # p+ tap spacing to nwell
    "nsd.10b": 0.07011,  # least tap area, um2
    # implants
    "nsd.1": 0.38,  # implant width
    "nsd.2": 0.38,  # implant spacing
    "nsd.5a": 0.125,  # implant enclosure of diff and tap
    "lvtn.1a": 0.38,  # lvtn width
    "lvtn.2": 0.38,  # lvtn spacing
    "lvtn.4b": 0.18,  # lvtn enclosure of a low-threshold gate
    # poly
    "poly.1a": 0.15,  # poly width, least channel length of the 1.8 V devices
    "poly.2": 0.21,  # poly spacing
    "poly.4": 0.075,  # poly spacing to diff
    "poly.7": 0.25,  # diffusion extension beyond a gate
    "poly.8": 0.13,  # poly extension beyond a gate
    # local interconnect contacts
    "licon.1": 0.17,  # licon size
    "licon.2": 0.17,  # licon spacing
    "licon.5a": 0.04,  # diff enclosure of licon
    "licon.5c": 0.06,  # diff enclosure of licon in one direction
    "licon.7": 0.12,  # tap enclosure of licon in one direction
    "licon.8": 0.05,  # poly enclosure of licon
    "licon.8a": 0.08,  # poly enclosure of licon in one direction
    "licon.9": 0.235,  # poly licon spacing to p+ diffusion, licon.9 with psd.5a
    "licon.11": 0.055,  # diff licon spacing to gate
    "licon.14": 0.19,  # poly licon spacing to diff
    "licon.15": 0.1,  # npc enclosure of poly licon
    "npc.1": 0.27,  # npc width
    # local interconnect
    "li.1": 0.17,  # li width
    "li.3": 0.17,  # li spacing
    "li.5": 0.08,  # li enclosure of licon in one direction
    "li.6": 0.0561,  # li area, um2
    "ct.1": 0.17,  # mcon size
    "ct.2": 0.19,  # mcon spacing
    # metal 1 to 4
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,  # met1 enclosure of mcon
    "m1.5": 0.06,  # met1 enclosure of mcon in one direction
    "m1.6": 0.083,  # met1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,  # met1 enclosure of via
    "via.5a": 0.085,  # met1 enclosure of via in one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,  # met2 enclosure of via
    "m2.5": 0.085,  # met2 enclosure of via in one direction
    "m2.6": 0.0676,
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,  # met2 enclosure of via2
    "via2.5": 0.085,  # met2 enclosure of via2 in one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,  # met3 enclosure of via2
    "m3.6": 0.24,
    "m3.3d": 0.4,  # met3 spacing to met3 wider than 3 um
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,  # met3 enclosure of via3
    "via3.5": 0.09,  # met3 enclosure of via3 in one direction
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,  # met4 enclosure of via3
    "m4.4a": 0.24,
    "m4.5b": 0.4,  # met4 spacing to met4 wider than 3 um
    # MiM capacitor between met3 and capm
    "capm.1": 1.0,  # capm width
    "capm.2a": 0.84,  # capm spacing
    "capm.3": 0.14,  # met3 enclosure of capm
    "capm.4": 0.14,  # capm enclosure of via3
    "capm.5": 0.14,  # capm spacing to via3
    "capm.11": 0.5,  # capm spacing to unrelated met3
    "capm.2b": 1.2,  # spacing of MiM bottom plates (capm grown by capm.3), and of one to unrelated met3
    # latch-up
    "LU.2": 15.0,  # n+ diffusion distance to a p+ tap
    "LU.3": 15.0,  # p+ diffusion distance to an n+ tap
}

# Cut layers: (cut, size, spacing, rule names of size and spacing)
CUTS = {
    "licon": ("licon", "licon.1", "licon.2"),
    "mcon": ("mcon", "ct.1", "ct.2"),
    "via1": ("via1", "via.1a", "via.2"),
    "via2": ("via2", "via2.1a", "via2.2"),
    "via3": ("via3", "via3.1", "via3.2"),
}

# Metal stack from li upwards: (layer, width rule, spacing rule, area rule)
METALS = {
    "li": ("li", "li.1", "li.3", "li.6"),
    "met1": ("met1", "m1.1", "m1.2", "m1.6"),
    "met2": ("met2", "m2.1", "m2.2", "m2.6"),
    "met3": ("met3", "m3.1", "m3.2", "m3.6"),
    "met4": ("met4", "m4.1", "m4.2", "m4.4a"),
}

# Each via: (cut, metal below, metal above, enclosure below, enclosure below in one direction,
# enclosure above, enclosure above in one direction)
VIAS = {
    "mcon": ("mcon", "li", "met1", None, None, "m1.4", "m1.5"),
    "via1": ("via1", "met1", "met2", "via.4a", "via.5a", "m2.4", "m2.5"),
    "via2": ("via2", "met2", "met3", "via2.4", "via2.5", "m3.4", "m3.4"),
    "via3": ("via3", "met3", "met4", "via3.4", "via3.5", "m4.3", "m4.3"),
}

# DEVICES
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


def channel(kind):
    """nfet or pfet, the channel of a transistor kind such as nfet_lvt."""
    return kind.split("_")[0]


def rule(name):
    """A design rule in um."""
    return RULES[name]


def nm(name):
    """A design rule in database units."""
    return round(RULES[name] / DBU)
