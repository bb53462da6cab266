# Ring files and points that `bobtau ring --check` must refuse with one line, a non-zero exit and
# nothing written. Each case: the file's text (or `missing: true`), options after the file, and a
# piece of the one line expected.
- name: missing_file
  missing: true
  says: no such design file
- name: garbled_yaml
  text: 'cell: bobtau_ring

    kind: [ring

    '
  says: not valid YAML
- name: not_a_mapping
  text: '- a

    - list

    '
  says: a design file is a YAML mapping
- name: even_ring
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 2 stages; a ring of inverting stages needs an odd number, 3 or more
- name: four_stages
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um:\
    \ 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 4 stages; a ring of inverting stages needs an odd number
- name: one_stage
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 1 stages; a ring of inverting stages needs an odd number
- name: no_stages
  text: 'cell: bobtau_ring

    kind: ring

    vdd_v: 1.8

    stages: []

    '
  says: 0 stages
- name: stages_not_a_list
  text: 'cell: bobtau_ring

    kind: ring

    vdd_v: 1.8

    stages: three

    '
  says: stages is a list of stages
- name: missing_vdd
  text: "cell: bobtau_ring\nkind: ring\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res:\
    \ {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: missing key 'vdd_v'
- name: missing_section
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um:\
    \ 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: ''mim'''
- name: missing_size
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res:\
    \ {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: res.l_um is missing'
- name: unknown_key
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\ncolour: red\n"
  says: '''colour'' is not a key of a ring file'
- name: unknown_stage_key
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n    buffer: 1\n  - nfet: {w_um: 1, l_um:\
    \ 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: ''buffer'' is not a key of a stage'
- name: width_not_offered
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.5, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: res: w = 0.5 um is not a width the kit offers'
- name: negative_size
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: -11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf:\
    \ 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: mim.w_um = -11 must be above zero'
- name: negative_wiring
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n    wiring_ff: -1\n  - nfet: {w_um:\
    \ 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: 'stage 1: wiring_ff = -1 is not a capacitance'
- name: vdd_above_rating
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 2.5\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  says: vdd_v = 2.5 is above the 1.98 V
- name: not_a_ring
  text: 'cell: bobtau_mim

    kind: mim

    ports: [TOP, BOT]

    mim: {w_um: 11, l_um: 11}

    '
  says: a mim design, not a ring file
- name: unknown_corner
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  options:
  - --corner
  - nokit
  says: unknown corner 'nokit'
- name: garbled_temp
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  options:
  - --temp
  - hot
  says: --temp
- name: garbled_vdd
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  options:
  - --vdd
  - 1.8A
  says: --vdd
- name: vdd_option_above_rating
  text: "cell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n\
    \    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n  - nfet: {w_um: 1, l_um: 0.5, nf: 1}\n    res: {w_um: 0.35, l_um: 10.5}\n    mim: {w_um: 11, l_um: 11}\n"
  options:
  - --vdd
  - '2.2'
  says: above the 1.98 V
- name: enable_without_the_rest
  text: "# written by `bobtau ring --stages 3 --target 18.98MHz --vdd 1.8 -o designs/ring.yaml`; do not edit, regenerate\ncell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n- nfet: {w_um: 5, l_um: 6, nf:\
    \ 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff:\
    \ 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\nenable:\n  inverter:\n    nfet: {w_um: 0.42, l_um: 0.15, nf: 1}\n    pfet:\
    \ {w_um: 0.84, l_um: 0.15, nf: 1}\n  header: {w_um: 4, l_um: 0.15, nf: 1}\n"
  says: without 'start'; the enable, start and buffer come together
- name: buffer_stage_without_its_pfet
  text: "# written by `bobtau ring --stages 3 --target 18.98MHz --vdd 1.8 -o designs/ring.yaml`; do not edit, regenerate\ncell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n- nfet: {w_um: 5, l_um: 6, nf:\
    \ 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff:\
    \ 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\nenable:\n  inverter:\n    nfet: {w_um: 0.42, l_um: 0.15, nf: 1}\n    pfet:\
    \ {w_um: 0.84, l_um: 0.15, nf: 1}\n  header: {w_um: 4, l_um: 0.15, nf: 1}\nstart:\n  pull_down: {w_um: 0.42, l_um: 0.15, nf: 1}\n  pull_up: {w_um: 0.42, l_um: 0.15, nf: 1}\nbuffer:\n  first:\n    nfet:\
    \ {w_um: 0.42, l_um: 4, nf: 1}\n    pfet: {w_um: 1.26, l_um: 1, nf: 1}\n  gate:\n    nfet: {w_um: 0.84, l_um: 0.15, nf: 1}\n    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}\n  last:\n    nfet: {w_um: 1, l_um:\
    \ 0.15, nf: 1}\n"
  says: buffer.last holds nfet and pfet
- name: header_below_the_least_width
  text: "# written by `bobtau ring --stages 3 --target 18.98MHz --vdd 1.8 -o designs/ring.yaml`; do not edit, regenerate\ncell: bobtau_ring\nkind: ring\nvdd_v: 1.8\nstages:\n- nfet: {w_um: 5, l_um: 6, nf:\
    \ 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff:\
    \ 6.7\n- nfet: {w_um: 5, l_um: 6, nf: 1}\n  res: {w_um: 0.35, l_um: 10.5}\n  mim: {w_um: 3.14, l_um: 3.14}\n  wiring_ff: 6.7\nenable:\n  inverter:\n    nfet: {w_um: 0.42, l_um: 0.15, nf: 1}\n    pfet:\
    \ {w_um: 0.84, l_um: 0.15, nf: 1}\n  header: {w_um: 0.3, l_um: 0.15, nf: 1}\nstart:\n  pull_down: {w_um: 0.42, l_um: 0.15, nf: 1}\n  pull_up: {w_um: 0.42, l_um: 0.15, nf: 1}\nbuffer:\n  first:\n   \
    \ nfet: {w_um: 0.42, l_um: 4, nf: 1}\n    pfet: {w_um: 1.26, l_um: 1, nf: 1}\n  gate:\n    nfet: {w_um: 0.84, l_um: 0.15, nf: 1}\n    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}\n  last:\n    nfet: {w_um:\
    \ 1, l_um: 0.15, nf: 1}\n    pfet: {w_um: 2, l_um: 0.15, nf: 1}\n"
  says: 'enable.header: finger width w/nf = 0.3 um is below'
