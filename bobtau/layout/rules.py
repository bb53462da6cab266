"""SKY130 design-rule values that the layout generator uses, each under its rule name.

Values are in um, as the SKY130 periphery rules state them (Magic's sky130A.tech and the kit's
KLayout deck sky130A_mr.drc carry the same names). The generator reads every spacing, width and
enclosure from this one table, never from a number written at the place of use; a rule that the
drawing meets only by construction (poly.1a through the kit's least L, licon.14 and licon.4
through the gate contact's place far above the diffusion) is not repeated here. The rules of
later layers (via, met2 and up) come with the primitives that draw them.
"""

GRID_UM = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid

RULES_UM = {
    # diffusion and tap
    "difftap.3": 0.27,    # min. diff/tap spacing
    # poly
    "poly.7": 0.25,       # min. diffusion extension beyond a gate
    "poly.8": 0.13,       # min. poly extension beyond diffusion (end cap)
    # licon: contact from diff, tap or poly to li
    "licon.1": 0.17,      # licon is a 0.17 um square
    "licon.2": 0.17,      # min. licon spacing
    "licon.5c": 0.06,     # min. diffusion enclosure of licon in one direction
    "licon.7": 0.12,      # min. tap enclosure of licon in one direction
    "licon.8": 0.05,      # min. poly enclosure of licon
    "licon.8a": 0.08,     # min. poly enclosure of licon in one direction
    "licon.11": 0.055,    # min. diffusion licon to gate
    "npc.1": 0.27,        # min. npc width
    # implants
    "nsd.5a": 0.125,      # nsdm enclosure of n+ diffusion
    "psd.5a": 0.125,      # psdm enclosure of p+ diffusion or tap
    # li1
    "li.1": 0.17,         # min. li width
    "li.3": 0.17,         # min. li spacing
    "li.5": 0.08,         # min. li enclosure of licon in one direction
    "li.6": 0.0561,       # min. li area, um^2
    # mcon: li to met1
    "ct.1": 0.17,         # mcon is a 0.17 um square
    "ct.2": 0.19,         # min. mcon spacing
    # met1
    "m1.2": 0.14,         # min. met1 spacing
    "m1.4": 0.03,         # min. met1 enclosure of mcon
    "m1.5": 0.06,         # min. met1 enclosure of mcon in one direction
    "m1.6": 0.083,        # min. met1 area, um^2
}

# Not a rule but the kit's own drawing: Magic's sky130A.tech writes NPC as each poly licon grown
# by 0.1 um. Drawing the same keeps the GDS as Magic would write it.
NPC_AROUND_POLY_LICON_UM = 0.10

# The kit's smallest transistor that its nfet_01v8 and pfet_01v8 models bin (sky130_fd_pr);
# 0.15 um is also poly.1a, the least poly width.
MOS_MIN_W_UM = 0.42
MOS_MIN_L_UM = 0.15


def um(rule):
    """A rule's value in um."""
    return RULES_UM[rule]


def nm(rule):
    """A rule's value in database units (1 nm), for klayout.db geometry."""
    return round(RULES_UM[rule] * 1000)


def to_nm(value_um):
    """A length in um as database units; it must lie on the manufacturing grid."""
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6 or value_nm % round(GRID_UM * 1000):
        raise ValueError(f"{value_um:g} um is not on the {GRID_UM * 1000:g} nm grid")
    return value_nm
