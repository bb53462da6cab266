# fast: the first sizing with MiM 6 x 6, about 62 MHz at tt
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 6, l_um: 6}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 6, l_um: 6}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 6, l_um: 6}
