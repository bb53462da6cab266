# A rule that the drawing meets by construction (poly.1a through the kit's least L, licon.14
# and licon.4 through the gate contact's place far above the diffusion) is not repeated here.

GRID_UM = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid

RULES_UM = {
    # diffusion and tap
    "difftap.3": 0.27,    # min. diff/tap spacing
    "difftap.8": 0.18,    # min. nwell enclosure of p+ diffusion
    "difftap.10": 0.18,   # min. nwell enclosure of n+ tap
    # n-well
    "nwell.1": 0.84,      # min. nwell width
    # poly
    "poly.7": 0.25,       # min. diffusion extension beyond a gate
    "poly.8": 0.13,       # min. poly extension beyond diffusion (end cap)
    "poly.2": 0.21,       # min. poly spacing
    # licon: contact from diff, tap or poly to li
    "licon.1": 0.17,      # licon is a 0.17 um square
    "licon.2": 0.17,      # min. licon spacing
    "licon.5c": 0.06,     # min. diffusion enclosure of licon in one direction
    "licon.7": 0.12,      # min. tap enclosure of licon in one direction
    "licon.8": 0.05,      # min. poly enclosure of licon
    "licon.8a": 0.08,     # min. poly enclosure of licon in one direction
    "licon.11": 0.055,    # min. diffusion licon to gate
    "npc.1": 0.27,        # min. npc width
    "npc.2": 0.27,        # min. npc spacing
    # implants
    "nsd.5a": 0.125,      # nsdm enclosure of n+ diffusion
    "psd.5a": 0.125,      # psdm enclosure of p+ diffusion or tap
    "nsd.5b": 0.125,      # nsdm enclosure of n+ tap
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
    "m1.1": 0.14,         # min. met1 width
    "m1.7": 0.14,         # min. area of a hole in met1, um^2
    # via: met1 to met2
    "via.1a": 0.15,       # via is a 0.15 um square
    "via.2": 0.17,        # min. via spacing
    "via.4a": 0.055,      # min. met1 enclosure of via
    "via.5a": 0.085,      # min. met1 enclosure of via on two adjacent sides
    # met2
    "m2.1": 0.14,         # min. met2 width
    "m2.2": 0.14,         # min. met2 spacing
    "m2.4": 0.055,        # min. met2 enclosure of via
    "m2.5": 0.085,        # min. met2 enclosure of via on two adjacent sides
    "m2.6": 0.0676,       # min. met2 area, um^2
    "m2.7": 0.14,         # min. area of a hole in met2, um^2
    # precision poly resistor (res_xhigh_po: poly under urpm and the poly.rs marker)
    "poly.9": 0.48,       # min. poly resistor spacing to diff or tap
    "P+ poly.1a": 0.35,   # min. width of a p+ poly resistor body
    "licon.1b": 0.19,     # width of a slotted licon on a poly resistor head
    "licon.1c": 2.0,      # length of a slotted licon
    "licon.2c": 0.51,     # min. spacing of slotted licons side by side
    "urpm.1a": 1.27,      # min. urpm width
    "rpm.3": 0.20,        # min. urpm enclosure of the resistor
    "rpm.4": 0.11,        # min. psdm enclosure of the resistor
    "rpm.5": 0.095,       # min. npc enclosure of the resistor
    # via2: met2 to met3
    "via2.1a": 0.20,      # via2 is a 0.2 um square
    "via2.2": 0.20,       # min. via2 spacing
    "via2.4": 0.04,       # min. met2 enclosure of via2
    "via2.5": 0.085,      # min. enclosure of via2 on two adjacent sides
    "m3.4": 0.065,        # min. met3 enclosure of via2
    "m3.1": 0.30,         # min. met3 width
    "m3.2": 0.30,         # min. met3 spacing
    "m3.6": 0.240,        # min. met3 area, um^2
    # via3: met3 (or the MiM top plate) to met4
    "via3.1": 0.20,       # via3 is a 0.2 um square
    "via3.2": 0.20,       # min. via3 spacing
    "m4.3": 0.065,        # min. met4 enclosure of via3
    "via3.4": 0.06,       # min. met3 enclosure of via3
    "via3.5": 0.09,       # min. met3 enclosure of via3 on two adjacent sides
    "m4.1": 0.30,         # min. met4 width
    "m4.2": 0.30,         # min. met4 spacing
    "m4.4a": 0.240,       # min. met4 area, um^2
    # MiM capacitor cap_mim_m3_1: met3 bottom plate, capm, via3 and a met4 top plate
    "capm.1": 1.0,        # min. capm width
    "capm.2a": 0.84,      # min. capm spacing
    "capm.3": 0.14,       # min. met3 enclosure of capm
    "capm.4": 0.14,       # min. capm enclosure of via3
    "capm.8": 0.14,       # min. spacing of via2 to capm
    "capm.5": 0.14,       # min. spacing of via3 to capm
    "capm.11": 0.5,       # min. spacing of capm to met3 that does not overlap it
    "capm.2b": 1.2,       # min. spacing of a bottom plate (capm and met3, grown by 0.14 um) to other met3
}

# capm.6, the greatest length over width of a MiM capacitor (the SKY130 rules' MiM_AR
# criterion); the kit's KLayout deck does not check it.
CAPM_MAX_ASPECT = 20

# rpm.1b to rpm.1f: the only widths of res_xhigh_po, one fixed-width model each in the kit's
# rescap/sky130_fd_pr__model__res.model.spice. Each terminal holds exactly 1, 1, 2, 4 or 8
# slotted licons (rpm.1g to rpm.1k).
RES_XHIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_XHIGH_PO_LICONS = dict(zip(RES_XHIGH_PO_WIDTHS_UM, (1, 1, 2, 4, 8)))

# Magic reads the last 0.08 um (licon.8a) at each end of the body as head, so a body shorter
# than 0.51 um is under P+ poly.1a along the resistor as well.
RES_XHIGH_PO_MIN_L_UM = round(RULES_UM["P+ poly.1a"] + 2 * RULES_UM["licon.8a"], 3)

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
