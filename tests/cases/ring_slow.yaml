# slow: res 0.35 x 21 and MiM 16 x 16 with the first sizing's nfet, about 5.4 MHz at tt
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 21}
    mim: {w_um: 16, l_um: 16}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 21}
    mim: {w_um: 16, l_um: 16}
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    res: {w_um: 0.35, l_um: 21}
    mim: {w_um: 16, l_um: 16}
