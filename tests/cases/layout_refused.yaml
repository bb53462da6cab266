# Inputs that `bobtau layout` must refuse with one line naming the file, exit 2 and nothing written.
# Each case: the design file's text, or `missing: true` for a path that does not exist, or
# `base:` a committed file with `change:` its keys (a dotted path, list items by index; null
# drops the key), or `file:` a committed file as it is; and a piece of the one line expected.
- name: missing_file
  missing: true
  says: "no such design file"
- name: garbled_yaml
  text: "cell: bobtau_nfet_gr\nkind: [nfet_gr\n"
  says: "not valid YAML"
- name: not_a_mapping
  text: "- just\n- a list\n"
  says: "a design file is a YAML mapping"
- name: unknown_device
  text: "cell: bobtau_x\nkind: nokit_nfet\nports: [D, G, S]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\n"
  says: "unknown device kind 'nokit_nfet'"
- name: missing_key
  text: "cell: bobtau_x\nkind: nfet_gr\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\n"
  says: "missing key 'ports'"
- name: unknown_key
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\ncolour: red\n"
  says: "unknown key 'colour'"
- name: ports_out_of_order
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [G, D, S]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\n"
  says: "ports of a nfet_gr cell are D G S"
- name: size_missing
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 1, nf: 1}\n"
  says: "nfet.l_um is missing"
- name: size_not_a_number
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: wide, l_um: 0.5, nf: 1}\n"
  says: "nfet.w_um = 'wide' is not a finite number"
- name: size_nan
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: .nan, l_um: 0.5, nf: 1}\n"
  says: "is not a finite number"
- name: size_negative
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: -1, l_um: 0.5, nf: 1}\n"
  says: "must be above zero"
- name: fingers_not_whole
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 1, l_um: 0.5, nf: 1.5}\n"
  says: "is not a whole number"
# just past the kit's limits: a finger 5 nm narrower than 0.42 um, a gate 5 nm shorter than 0.15 um
- name: finger_just_too_narrow
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 0.83, l_um: 0.5, nf: 2}\n"
  says: "finger width w/nf = 0.415 um is below the kit's 0.42 um"
- name: gate_just_too_short
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 1, l_um: 0.145, nf: 1}\n"
  says: "l = 0.145 um is below the kit's 0.15 um"
- name: off_grid
  text: "cell: bobtau_x\nkind: nfet_gr\nports: [D, G, S]\nnfet: {w_um: 1.001, l_um: 0.5, nf: 1}\n"
  says: "is not on the 5 nm grid"
# res_xhigh_po: a width between the kit's fixed ones, and a body 5 nm shorter than 0.51 um
- name: resistor_width_not_offered
  text: "cell: bobtau_x\nkind: res_xhp\nports: [A, B, SUB]\nres: {w_um: 0.5, l_um: 10.5}\n"
  says: "w = 0.5 um is not a width the kit offers for res_xhigh_po (0.35, 0.69, 1.41, 2.85, 5.73 um)"
- name: resistor_width_just_off
  text: "cell: bobtau_x\nkind: res_xhp\nports: [A, B, SUB]\nres: {w_um: 0.355, l_um: 10.5}\n"
  says: "w = 0.355 um is not a width the kit offers"
- name: resistor_just_too_short
  text: "cell: bobtau_x\nkind: res_xhp\nports: [A, B, SUB]\nres: {w_um: 0.35, l_um: 0.505}\n"
  says: "l = 0.505 um is below the kit's 0.51 um for res_xhigh_po"
- name: resistor_ports_out_of_order
  text: "cell: bobtau_x\nkind: res_xhp\nports: [SUB, A, B]\nres: {w_um: 0.35, l_um: 10.5}\n"
  says: "ports of a res_xhp cell are A B SUB"
- name: resistor_with_nfet_keys
  text: "cell: bobtau_x\nkind: res_xhp\nports: [A, B, SUB]\nres: {w_um: 0.35, l_um: 10.5, nf: 1}\n"
  says: "res.nf is not a key of it"
# cap_mim_m3_1: a side 5 nm under capm.1, and a plate 5 nm longer than capm.6 allows
- name: mim_side_just_too_small
  text: "cell: bobtau_x\nkind: mim\nports: [TOP, BOT]\nmim: {w_um: 0.995, l_um: 11}\n"
  says: "w = 0.995 um is below capm.1, the least MiM side of 1 um"
- name: mim_just_too_long
  text: "cell: bobtau_x\nkind: mim\nports: [TOP, BOT]\nmim: {w_um: 1, l_um: 20.005}\n"
  says: "is longer than capm.6 allows (20 times the shorter side)"
- name: mim_side_missing
  text: "cell: bobtau_x\nkind: mim\nports: [TOP, BOT]\nmim: {w_um: 11}\n"
  says: "mim.l_um is missing"
- name: mim_side_negative
  text: "cell: bobtau_x\nkind: mim\nports: [TOP, BOT]\nmim: {w_um: -11, l_um: 11}\n"
  says: "mim.w_um = -11 must be above zero"
# cs_stage: three device sections, each checked as in its own cell
- name: stage_section_missing
  text: "cell: bobtau_x\nkind: cs_stage\nports: [IN, OUT, VDD, VSS]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\nres: {w_um: 0.35, l_um: 10.5}\n"
  says: "missing section 'mim' with l_um, w_um"
- name: stage_section_of_another_kind
  text: "cell: bobtau_x\nkind: res_xhp\nports: [A, B, SUB]\nres: {w_um: 0.35, l_um: 10.5}\nmim: {w_um: 11, l_um: 11}\n"
  says: "a res_xhp cell has no section 'mim'"
- name: stage_ports_out_of_order
  text: "cell: bobtau_x\nkind: cs_stage\nports: [OUT, IN, VDD, VSS]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\nres: {w_um: 0.35, l_um: 10.5}\nmim: {w_um: 11, l_um: 11}\n"
  says: "ports of a cs_stage cell are IN OUT VDD VSS"
- name: stage_resistor_just_too_short
  text: "cell: bobtau_x\nkind: cs_stage\nports: [IN, OUT, VDD, VSS]\nnfet: {w_um: 1, l_um: 0.5, nf: 1}\nres: {w_um: 0.35, l_um: 0.505}\nmim: {w_um: 11, l_um: 11}\n"
  says: "res: l = 0.505 um is below the kit's 0.51 um"
# ring files: the schema, the arrays, a rule of a stage or of the periphery, and the routing
- name: ring_even_stages
  base: tests/cases/ring_five.yaml
  change: {stages.4: null}
  says: "4 stages; a ring of inverting stages needs an odd number, 3 or more"
- name: ring_without_buffer
  base: tests/cases/ring_five.yaml
  change: {buffer: null}
  says: "enable, start without 'buffer'; the enable, start and buffer come together"
- name: ring_supply_above_rating
  base: tests/cases/ring_five.yaml
  change: {vdd_v: 1.985}
  says: "vdd_v = 1.985 is above the 1.98 V that nfet_01v8 is rated for"
- name: ring_one_segment
  base: tests/cases/ring_five.yaml
  change: {stages.0.res.segments: 1, stages.1.res.segments: 1, stages.2.res.segments: 1, stages.3.res.segments: 1, stages.4.res.segments: 1}
  says: "1 segment a stage can't be common-centroid; it takes an even number, 2 or more"
- name: ring_odd_units
  base: tests/cases/ring_five.yaml
  change: {stages.0.mim.units: 3, stages.1.mim.units: 3, stages.2.mim.units: 3, stages.3.mim.units: 3, stages.4.mim.units: 3}
  says: "3 units a stage can't be common-centroid"
- name: ring_unequal_units
  base: tests/cases/ring_five.yaml
  change: {stages.2.mim.units: 4}
  says: "every stage needs the same number of units for one array, not [2, 4]"
- name: ring_stage_resistor_width_not_offered
  base: tests/cases/ring_five.yaml
  change: {stages.3.res.w_um: 0.5}
  says: "stage 4: res: w = 0.5 um is not a width the kit offers"
- name: ring_stage_mim_just_too_small
  base: tests/cases/ring_five.yaml
  change: {stages.1.mim.w_um: 0.995}
  says: "stage 2: mim: w = 0.995 um is below capm.1"
- name: ring_buffer_gate_just_too_short
  base: tests/cases/ring_five.yaml
  change: {buffer.first.nfet.l_um: 0.145}
  says: "buffer.first.nfet: l = 0.145 um is below the kit's 0.15 um"
- name: ring_route_walled_in
  file: tests/cases/ring_walled_drain.yaml
  says: "bobtau_ring: net n1: pin 0 (met1 at (8865,6935;9275,7165)) has no free access node"
