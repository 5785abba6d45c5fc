# Values in um, named as the kit's design rule manual names them ("Periphery rules").
RULES = {
    # wells and thick oxide
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "hvi.1": 0.60,          # hvi width
    "hvi.2a": 0.70,         # hvi spacing
    "hvi.5": 0.70,          # hvi to nwell
    "hvntm.1": 0.70,        # hvntm width
    "hvntm.2": 0.70,        # hvntm spacing
    "hvntm.3": 0.185,       # hvntm enclosure of n+ diff
    "hvntm.6a": 0.185,      # hvntm to p+ tap

    # diffusion and tap
    "difftap.1": 0.15,      # tap width
    "difftap.2": 0.42,      # channel width
    "difftap.3": 0.27,      # diff to tap
    "hvdifftap.14": 0.29,   # diff width inside hvi
    "hvdifftap.15a": 0.30,  # hv diff spacing
    "hvdifftap.15b": 0.37,  # n+ diff to p+ tap
    "hvdifftap.17": 0.33,   # hv nwell enclosure of p+ diff
    "hvdifftap.19": 0.33,   # hv nwell enclosure of n+ tap
    "hvdifftap.22": 0.18,   # hvi enclosure of diff and tap

    # poly
    "poly.1a": 0.15,        # poly width
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly on field to diff
    "poly.5": 0.055,        # poly on field to tap
    "poly.7": 0.25,         # diff beyond gate
    "poly.8": 0.13,         # poly endcap
    "poly.9": 0.48,         # poly resistor to other poly, diff or tap
    "hvpoly.13": 0.50,      # gate length inside hvi

    # implants
    "n/psd.1": 0.38,        # implant width
    "n/psd.2": 0.38,        # implant spacing
    "n/psd.5a": 0.125,      # implant enclosure of diff
    "n/psd.5b": 0.125,      # implant enclosure of tap
    "n/psd.7": 0.13,        # implant to opposite diff or tap

    # npc
    "npc.1": 0.27,          # npc width
    "npc.4": 0.09,          # npc to gate

    # precision poly resistor
    "urpm.1a": 1.27,        # urpm width
    "urpm.2": 0.84,         # urpm spacing
    "urpm.3": 0.20,         # urpm enclosure of resistor
    "rpm.4": 0.11,          # psdm enclosure of resistor
    "rpm.5": 0.095,         # npc enclosure of resistor

    # licon
    "licon.1": 0.17,        # licon size
    "licon.1b": 0.19,       # resistor licon width
    "licon.1c": 2.0,        # resistor licon length
    "licon.2": 0.17,        # licon spacing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one side
    "licon.7": 0.12,        # tap enclosure of licon, one side
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one side
    "licon.9": 0.11,        # poly licon to psdm
    "licon.11": 0.055,      # diff licon to gate
    "licon.13": 0.09,       # npc to diff licon
    "licon.14": 0.19,       # poly licon to diff
    "licon.15": 0.10,       # npc enclosure of poly licon

    # local interconnect
    "li.1": 0.17,           # li width
    "li.3": 0.17,           # li spacing
    "li.5": 0.08,           # li enclosure of licon, one side
    "li.6": 0.0561,         # li area, um2

    # mcon
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "ct.4": 0.0,            # li enclosure of mcon

    # metal 1
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.3ab": 0.28,         # met1 spacing to met1 wider than 3 um
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one side
    "m1.6": 0.083,          # met1 area, um2

    # via
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one side

    # metal 2
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.3ab": 0.28,         # met2 spacing to met2 wider than 3 um
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one side
    "m2.6": 0.0676,         # met2 area, um2

    # via2
    "via2.1a": 0.20,        # via2 size
    "via2.2": 0.20,         # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met2 enclosure of via2, one side

    # metal 3
    "m3.1": 0.30,           # met3 width
    "m3.2": 0.30,           # met3 spacing
    "m3.3ab": 0.40,         # met3 spacing to met3 wider than 3 um
    "m3.4": 0.065,          # met3 enclosure of via2
    "m3.6": 0.24,           # met3 area, um2
}

# the manufacturing grid (x.1b)
GRID = 0.005


def rule(name):
    return RULES[name]


def nm(value):
    """A length in um as whole nanometres, which must lie on the manufacturing grid."""
    length = round(value * 1000)
    if length % round(GRID * 1000):
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return length


def rule_nm(name):
    return nm(RULES[name])
