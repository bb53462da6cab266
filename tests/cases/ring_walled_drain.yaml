# a hand sizing of the default ring that the router walls in: stage 1 nfet 1/6 in two 0.5 um
# fingers beside a stage 2 nfet of one 12 um finger; the drain of stage 1 gets no clear access node
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
- nfet: {w_um: 1, l_um: 6, nf: 2}
  res: {w_um: 0.35, l_um: 5.25, segments: 2}
  mim: {w_um: 1.565, l_um: 1.565, units: 2}
- nfet: {w_um: 12, l_um: 0.15, nf: 1}
  res: {w_um: 0.35, l_um: 5.25, segments: 2}
  mim: {w_um: 1.565, l_um: 1.565, units: 2}
- nfet: {w_um: 5, l_um: 6, nf: 1}
  res: {w_um: 0.35, l_um: 5.25, segments: 2}
  mim: {w_um: 1.565, l_um: 1.565, units: 2}
enable:
  inverter:
    nfet: {w_um: 0.42, l_um: 0.15, nf: 1}
    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}
  header: {w_um: 4, l_um: 0.15, nf: 1}
start:
  pull_down: {w_um: 0.42, l_um: 0.15, nf: 1}
  pull_up: {w_um: 0.42, l_um: 0.15, nf: 1}
buffer:
  first:
    nfet: {w_um: 0.42, l_um: 4, nf: 1}
    pfet: {w_um: 1.26, l_um: 1, nf: 1}
  gate:
    nfet: {w_um: 0.84, l_um: 0.15, nf: 1}
    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}
  last:
    nfet: {w_um: 1, l_um: 0.15, nf: 1}
    pfet: {w_um: 2, l_um: 0.15, nf: 1}
