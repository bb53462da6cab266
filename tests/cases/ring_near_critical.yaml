# nfet 1/3.9 for a loop gain of 2.11 a stage at tt, 27 C, 1.8 V, 10 % above the critical gain of 1.92 that bobtau ring finds for it
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
  - nfet: {w_um: 1, l_um: 3.9, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
  - nfet: {w_um: 1, l_um: 3.9, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
  - nfet: {w_um: 1, l_um: 3.9, nf: 1}
    res: {w_um: 0.35, l_um: 10.5}
    mim: {w_um: 11, l_um: 11}
