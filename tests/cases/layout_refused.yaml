# Inputs that `bobtau layout` must refuse with one line, a non-zero exit and nothing written.
# Each case: the design file's text (or `missing: true` for a path that does not exist) and a
# piece of the one line expected.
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
