"""SKY130 layers and the rule values that the layout library draws with.

Values are the kit's periphery rules (SkyWater SKY130 PDK design rules,
periphery rules tables) for the 5 V thick-oxide devices; units are um.
"""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "capm": (89, 44),
    "areaid_sc": (81, 4),
}

# label datatypes of the metals
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PIN_PURPOSE = 16

# grid
DBU = 0.001
GRID = 0.005

# metal widths and spacings
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# cuts: size, lower enclosure (all sides, one pair of sides), upper enclosure
CUT = {
    "mcon": {"size": 0.17, "below": "li", "above": "met1", "enc_below": (0.0, 0.0), "enc_above": (0.03, 0.06), "space": 0.19},
    "via1": {"size": 0.15, "below": "met1", "above": "met2", "enc_below": (0.055, 0.085), "enc_above": (0.055, 0.085), "space": 0.17},
    "via2": {"size": 0.20, "below": "met2", "above": "met3", "enc_below": (0.04, 0.085), "enc_above": (0.065, 0.065), "space": 0.20},
    "via3": {"size": 0.20, "below": "met3", "above": "met4", "enc_below": (0.06, 0.09), "enc_above": (0.065, 0.065), "space": 0.20},
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# taps and wells of the thick-oxide devices
LICON = 0.17
LICON_SPACE = 0.17
TAP_ENCLOSE_LICON = 0.12
LI_ENCLOSE_LICON = 0.08
HV_TAP_WIDTH = 0.29
HV_DIFF_TO_TAP = 0.37
IMPLANT_ENCLOSE_TAP = 0.125
HV_NWELL_ENCLOSE_TAP = 0.33
HV_NWELL_ENCLOSE_PDIFF = 0.33
HV_NWELL_TO_NDIFF = 0.43
HV_NWELL_SPACE = 2.0
HVI_ENCLOSE = 0.18
HVNTM_ENCLOSE_NDIFF = 0.185
HVNTM_SPACE = 0.7
HVNTM_TO_PDIFF = 0.185
POLY_TO_TAP = 0.055
