"""SKY130 design-rule values that the layout generator uses, each under its rule name.

Values are in um, as the SKY130 periphery rules state them (Magic's sky130A.tech and the kit's
KLayout deck sky130A_mr.drc carry the same names). The generator reads every spacing, width and
enclosure from this one table, never from a number written at the place of use.
"""

GRID_UM = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid

RULES_UM = {
    # diffusion and tap
    "difftap.1": 0.15,    # min. diff or tap width
    "difftap.3": 0.27,    # min. diff/tap spacing
    # poly
    "poly.1a": 0.15,      # min. poly width (transistor L)
    "poly.2": 0.21,       # min. poly spacing
    "poly.4": 0.075,      # min. poly on field to diffusion
    "poly.7": 0.25,       # min. diffusion extension beyond a gate
    "poly.8": 0.13,       # min. poly extension beyond diffusion (end cap)
    # licon: contact from diff, tap or poly to li
    "licon.1": 0.17,      # licon is a 0.17 um square
    "licon.2": 0.17,      # min. licon spacing
    "licon.5a": 0.04,     # min. diffusion enclosure of licon
    "licon.5c": 0.06,     # min. diffusion enclosure of licon in one direction
    "licon.7": 0.12,      # min. tap enclosure of licon in one direction
    "licon.8": 0.05,      # min. poly enclosure of licon
    "licon.8a": 0.08,     # min. poly enclosure of licon in one direction
    "licon.11": 0.055,    # min. diffusion licon to gate
    "licon.14": 0.19,     # min. poly licon to diffusion
    "licon.4": 0.09,      # min. diffusion licon to npc
    "npc.1": 0.27,        # min. npc width
    "npc.enc": 0.10,      # npc enclosure of a poly licon (Magic derives the poly contact from it)
    # implants
    "nsd.5a": 0.125,      # nsdm enclosure of n+ diffusion
    "psd.5a": 0.125,      # psdm enclosure of p+ diffusion or tap
    "nsd.1": 0.38,        # min. nsdm width
    # li1
    "li.1": 0.17,         # min. li width
    "li.3": 0.17,         # min. li spacing
    "li.5": 0.08,         # min. li enclosure of licon in one direction
    "li.6": 0.0561,       # min. li area, um^2
    # mcon: li to met1
    "ct.1": 0.17,         # mcon is a 0.17 um square
    "ct.2": 0.19,         # min. mcon spacing
    # met1
    "m1.1": 0.14,         # min. met1 width
    "m1.2": 0.14,         # min. met1 spacing
    "m1.4": 0.03,         # min. met1 enclosure of mcon
    "m1.5": 0.06,         # min. met1 enclosure of mcon in one direction
    "m1.6": 0.083,        # min. met1 area, um^2
    # via: met1 to met2
    "via.1a": 0.15,       # via is a 0.15 um square
    "via.2": 0.17,        # min. via spacing
    "via.4a": 0.055,      # min. met1 enclosure of via
    "via.5a": 0.085,      # min. met1 enclosure of via in one direction
    "m2.1": 0.14,         # min. met2 width
    "m2.2": 0.14,         # min. met2 spacing
    "m2.4": 0.055,        # min. met2 enclosure of via
    "m2.5": 0.085,        # min. met2 enclosure of via in one direction
    # latch-up: the distance the generator keeps between a guard ring and what it guards
    "difftap.3+": 0.30,   # ring tap to any drawn shape of the device inside: difftap.3 rounded up
}

# The kit's smallest transistor that its nfet_01v8 and pfet_01v8 models bin (sky130_fd_pr).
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
