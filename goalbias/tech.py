# SKY130 layers and drawn rules

import math

KIT = "sky130A"
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "poly_res": (66, 13),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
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
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "pnp_id": (82, 44),
    "boundary": (235, 4),
}

# metal stack: drawing, label and pin layers by name
METALS = {
    "li": ("li", "li_label", "li_pin"),
    "met1": ("met1", "met1_label", "met1_pin"),
    "met2": ("met2", "met2_label", "met2_pin"),
    "met3": ("met3", "met3_label", "met3_pin"),
    "met4": ("met4", "met4_label", "met4_pin"),
}

# drawn rules in um, keyed by the kit's rule name
RULES = {
    "difftap.1": 0.15,    # diff or tap width
    "difftap.2": 0.42,    # transistor width
    "difftap.3": 0.27,    # diff and tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # nwell spacing to n+ diff
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # nwell spacing to p+ tap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "poly.1a": 0.15,      # gate length
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly spacing to diff
    "poly.5": 0.055,      # poly spacing to tap
    "poly.7": 0.25,       # diff extension beyond gate
    "poly.8": 0.13,       # poly endcap
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diff
    "licon.15": 0.10,     # npc enclosure of poly licon
    "npc.4": 0.09,        # npc spacing to gate
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,         # li enclosure of licon, one direction
    "li.6": 0.0561,       # li area
    "ct.1": 0.17,         # mcon
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "m1.6": 0.083,        # met1 area
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "m2.6": 0.0676,
    "nsd.1": 0.38,        # implant width
    "nsd.2": 0.38,        # implant spacing
    "nsd.5a": 0.125,      # implant enclosure of diff or tap
    "LU.2": 15.0,         # n+ diff to p+ tap
    "LU.3": 15.0,         # p+ diff to n+ tap
}

# single gate length limit; the kit's ss section aborts ngspice above it
MAX_GATE_L = 16.0

# Widest unit. The corner models in libs.ref/sky130_fd_pr/spice (sky130_fd_pr__nfet_01v8__tt.pm3.spice and the
# pfet's, which libs.tech/ngspice loads) bin W up to wmax = 1e-4 m; the combined models go on to 1010 um.
MAX_UNIT_W = 100.0

# model bins of the 1.8 V devices, length in um
DEVICES = {
    "nfet_01v8": {"kind": "nfet", "model": "sky130_fd_pr__nfet_01v8", "l_min": 0.15, "l_max": 100.0},
    "pfet_01v8": {"kind": "pfet", "model": "sky130_fd_pr__pfet_01v8", "l_min": 0.15, "l_max": 100.0},
}

RINGS = ("ptap", "ntap")


def snap(value):
    """The nearest grid point.

    A value halfway between two grid points always goes up. Plain rounding took either
    neighbour by float error, so two edges of one centred shape could round apart.
    """
    return round(math.floor(value / GRID + 0.5 + 1e-6) * GRID, 3)


def snap_up(value):
    """The grid point at or above value."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def rule(name):
    return RULES[name]
