"""Design rules in nm"""

# Values come from the kit's periphery rules. Where Magic's full rules and the
# KLayout deck differ, the larger value is kept, because signoff runs both.
RULES = {
    "difftap.2": 420,     # least transistor width
    "difftap.3": 270,     # diff or tap spacing
    "difftap.14": 290,    # MV diffusion width
    "difftap.15b": 370,   # MV n-diffusion to MV p-tap
    "difftap.17": 330,    # n-well enclosure of MV p-diffusion
    "difftap.19": 330,    # n-well enclosure of MV n-tap
    "difftap.20": 760,    # MV diffusion in n-well to p-tap
    "difftap.22": 180,    # hvi enclosure of MV diffusion or tap
    "difftap.9": 340,     # n-diffusion to n-well
    "difftap.11": 130,    # p-tap to n-well
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,         # poly on field to diffusion
    "poly.5": 55,         # poly on field to tap
    "poly.7": 250,        # diffusion beyond gate
    "poly.8": 130,        # poly end cap beyond diffusion
    "licon.1": 170,       # contact size
    "licon.2": 170,       # contact spacing
    "licon.5c": 60,       # diffusion enclosure of contact in one direction
    "licon.7": 120,       # tap enclosure of contact
    "licon.8a": 80,       # poly enclosure of contact in one direction
    "licon.8": 50,        # poly enclosure of contact
    "licon.9": 235,       # poly contact to p-diffusion
    "licon.11": 55,       # diffusion contact to gate
    "licon.14": 190,      # poly contact to diffusion
    "licon.15": 100,      # npc enclosure of poly contact
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,           # li enclosure of contact on two opposite sides
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "m1.1": 140,
    "m1.2": 140,
    "m1.3a": 3000,        # met1 wider than this is wide metal
    "m1.3b": 280,         # spacing of wide met1 to any met1
    "m1.4": 30,           # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon on two opposite sides
    "m1.6": 83000,        # met1 area in nm2
    "via.1a": 150,        # via1 size
    "via.2": 170,         # via1 spacing
    "via.4a": 55,         # met1 enclosure of via1
    "via.5a": 85,         # met1 enclosure of via1 on one of two adjacent sides
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,           # met2 enclosure of via1
    "m2.5": 85,           # met2 enclosure of via1 on one of two adjacent sides
    "m2.6": 67600,        # met2 area in nm2
    "via2.1a": 200,       # via2 size
    "via2.2": 200,        # via2 spacing
    "via2.4": 40,         # met2 enclosure of via2
    "via2.4a": 85,        # met2 enclosure of via2 on one of two adjacent sides
    "via2.5": 65,         # met3 enclosure of via2
    "m3.1": 300,
    "m3.2": 300,
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,           # met4 enclosure of via3
    "capm.1": 1000,       # least MiM unit width
    "capm.2a": 840,       # capm spacing
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.5": 140,        # capm to via3 outside it
    "nsd.5a": 125,        # implant enclosure of diffusion
    "nsdm.1": 380,        # implant spacing
    "nsdm.2": 380,        # implant width
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvntm.1": 700,
    "hvntm.3": 185,       # hvntm enclosure of MV n-diffusion
    "hvntm.5": 185,       # hvntm to p-tap
    "nwell.1": 840,
    "grid": 5,
}

# Style rules from "ADC techniques for the nanoscale era", section Transistor layout rules
STYLE = {
    "diffusion_extension": 2 * (RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5c"]),
    "well_distance": 2000,
    "tie_distance": 5000,
}

# Lengths of the section F based transistor design, in quarters of F
F_QUARTERS = {"1F": 4, "1.25F": 5, "2F": 8, "4F": 16, "12F": 48}

ROLE_LENGTH = {
    "digital": "1F",
    "switch": "1F",
    "hold": "4F",
    "pair": "1.25F",
    "cascode": "2F",
    "mirror": "4F",
    "bias": "12F",
}


def rule(name):
    return RULES[name]
