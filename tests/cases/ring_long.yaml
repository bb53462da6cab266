# long channel: nfet 4/5, res 0.35 x 10.5, MiM 7 x 7, the last row of the plan's probe
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 7, l_um: 7}
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 7, l_um: 7}
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 7, l_um: 7}
