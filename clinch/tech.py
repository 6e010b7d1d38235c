"""SKY130 layers, grid and the rule values that the generators use.

Lengths are integers in nanometres, the database unit. Each rule carries
the name under which the kit checks it. Most are in the kit's KLayout deck
(libs.tech/klayout/drc/sky130A_mr.drc). The front-end rules that the
KLayout deck leaves out (gate overhangs, contact-to-gate spacing, well
enclosures) are checked only by Magic's full rules, so those are named
after the rule tags of the kit's Magic technology file
(libs.tech/magic/sky130A.tech) and read from there in the tests.
"""

import os
from pathlib import Path

KIT = "sky130A"
DBU = 0.001
GRID = 5

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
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
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "boundary": (235, 4),
}

# Rules of the KLayout deck, by the name that the deck reports.
DECK_RULE = {
    "difftap.1_a": 150,   # diff width
    "difftap.1_c": 150,   # tap width
    "difftap.3": 270,     # diff and tap spacing
    "poly.1a": 150,       # poly width
    "poly.2": 210,        # poly spacing
    "npc.1": 270,         # npc width
    "npc.2": 270,         # npc spacing
    "nsdm.1": 380,        # nsdm spacing
    "nsdm.2": 380,        # nsdm width
    "psdm.1": 380,        # psdm spacing
    "psdm.2": 380,        # psdm width
    "licon.2": 170,       # licon spacing
    "licon.3": 170,       # licon width
    "licon.4": 90,        # diffusion licon to npc
    "li.1": 170,          # li width
    "li.3": 170,          # li spacing
    "li.5": 80,           # li enclosure of licon, two adjacent edges
    "ct.1_a": 170,        # mcon width
    "ct.2": 190,          # mcon spacing
    "m1.1": 140,          # met1 width
    "m1.2": 140,          # met1 spacing
    "791_m1.4": 30,       # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon, two adjacent edges
    "via.1a_a": 150,      # via width
    "via.2": 170,         # via spacing
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via, two adjacent edges
    "m2.1": 140,          # met2 width
    "m2.2": 140,          # met2 spacing
    "m2.4": 55,           # met2 enclosure of via
    "m2.5": 85,           # met2 enclosure of via, two adjacent edges
    "via2.1a_a": 200,     # via2 width
    "via2.2": 200,        # via2 spacing
    "via2.4": 40,         # met2 enclosure of via2
    "via2.5": 85,         # met2 enclosure of via2, two adjacent edges (the message says met3)
    "m3.1": 300,          # met3 width
    "m3.2": 300,          # met3 spacing
    "m3.4": 65,           # met3 enclosure of via2
    "m3.3cd": 400,        # spacing of met3 wider than 3 um
    "via3.1_a": 200,      # via3 width
    "via3.2": 200,        # via3 spacing
    "via3.4": 60,         # met3 enclosure of via3
    "via3.5": 90,         # met3 enclosure of via3, two adjacent edges
    "m4.1": 300,          # met4 width
    "m4.2": 300,          # met4 spacing
    "m4.3": 65,           # met4 enclosure of via3
    "m4.5ab": 400,        # spacing of met4 wider than 3 um
    "via4.1_a": 800,      # via4 width
    "via4.2": 800,        # via4 spacing
    "via4.4": 190,        # met4 enclosure of via4
    "m5.1": 1600,         # met5 width
    "m5.2": 1600,         # met5 spacing
    "m5.3": 310,          # met5 enclosure of via4
    "nwell.1": 840,       # nwell width
    "nwell.2a": 1270,     # nwell spacing
}

# Areas of the KLayout deck, in square micrometres.
DECK_AREA = {
    "li.6": 0.0561,
    "m1.6": 0.083,
    "m2.6": 0.0676,
    "m3.6": 0.240,
}

# Front-end rules found only in Magic's full rules, by their tag there.
MAGIC_RULE = {
    "poly.4": 75,         # poly spacing to diffusion
    "poly.5": 55,         # poly spacing to tap
    "poly.7": 250,        # diffusion overhang of the gate
    "poly.8": 130,        # poly overhang of the gate
    "licon.5a": 40,       # diffusion enclosure of licon
    "licon.5c": 60,       # diffusion enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # diffusion licon to gate
    "licon.14": 190,      # poly licon to diffusion
    "licon.9 + psdm.5a": 235,  # poly licon to p-diffusion
    "diff/tap.8": 180,    # nwell enclosure of p-diffusion
    "diff/tap.9": 340,    # n-diffusion spacing to nwell
    "diff/tap.10": 180,   # nwell enclosure of n-tap
    "diff/tap.11": 130,   # p-tap spacing to nwell
    "P+ poly.1a": 350,    # xhigh poly resistor width
    "poly.9": 480,        # poly resistor spacing to diffusion and tap
    "licon.1b + 2 * li.5": 350,  # poly resistor contact width
    "licon.1c + li.5": 2160,     # poly resistor contact past the body
}

# The message of each Magic rule, where one tag names several statements.
MAGIC_MESSAGE = {
    "poly.4": "poly spacing to Diffusion",
    "poly.5": "poly spacing to diffusion tap",
    "poly.7": "P-Diffusion overhang of pmos",
    "poly.8": "poly overhang of transistor",
    "licon.5a": "P-diffusion overlap of P-diffusion contact <",
    "licon.5c": "P-diffusion overlap of P-diffusion contact < %d in one direction",
    "licon.7": "N-tap overlap of N-tap contact",
    "licon.8": "poly overlap of poly contact <",
    "licon.8a": "poly overlap of poly contact < %d in one direction",
    "licon.11": "Diffusion contact to gate",
    "licon.14": "poly contact spacing to diffusion",
    "licon.9 + psdm.5a": "poly contact spacing to P-diffusion",
    "diff/tap.8": "N-well overlap of P-Diffusion",
    "diff/tap.9": "N-Diffusion spacing to N-well",
    "diff/tap.10": "N-well overlap of N-tap",
    "diff/tap.11": "P-tap spacing to N-well",
    "P+ poly.1a": "uhrpoly resistor width <",
    "poly.9": "xhrpoly/uhrpoly resistor spacing to diffusion",
    "licon.1b + 2 * li.5": "poly resistor contact width",
    "licon.1c + li.5": "poly contact extends poly resistor by",
}

# Implant enclosure of diffusion (nsd.5a and psd.5a, butted junctions).
IMPLANT_ENCLOSURE = 125

# Layers around an xhigh poly resistor, grown as Magic's GDS output grows
# them (sky130A.tech, cifoutput), which no rule tag states: URPM and NPC
# past the poly, and the spacing of the contact slots across a head.
RESISTOR_ENCLOSURE = {"urpm": 200, "npc": 95}
RESISTOR_SLOT_SPACE = 520

# Smallest devices that the kit's models bin.
MIN_WIDTH = {"pfet_01v8": 420, "nfet_01v8": 420}
MIN_LENGTH = {"pfet_01v8": 150, "nfet_01v8": 150}


def rule(name):
    """A rule value in nanometres, from either table."""
    if name in DECK_RULE:
        return DECK_RULE[name]
    return MAGIC_RULE[name]


def kit_root(kit=KIT):
    """The folder of the process kit under PDK_ROOT. Any other kit is refused."""
    if kit != KIT:
        raise ValueError(f"clinch draws for {KIT} only, not {kit!r}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), kit)
    if not root.is_dir():
        raise FileNotFoundError(f"no process kit at {root}: set PDK_ROOT")
    return root


def klayout_deck(kit=KIT):
    return kit_root(kit) / "libs.tech/klayout/drc/sky130A_mr.drc"


def magic_tech(kit=KIT):
    return kit_root(kit) / "libs.tech/magic/sky130A.tech"


def snap(value):
    """Round a length in nanometres up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID
