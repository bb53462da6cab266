# the first sizing with stage 2's MiM at twice the side, the planted MiM x4 fault
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 22, l_um: 22}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
