# the plan's first sizing: three equal stages, nfet 1/0.5, res 0.35 x 10.5, MiM 11 x 11
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
