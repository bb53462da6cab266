# candidate 1/0.5 um with a 30 um load of the seven-stage sizing's screen (tests/cases/ring_seven.yaml),
# as the screen estimates it extracted: wiring 6.7 fF and Magic's MiM overlap on every node
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
- nfet: {w_um: 1, l_um: 0.5, nf: 1}
  res: {w_um: 0.35, l_um: 15.0, segments: 2}
  mim: {w_um: 2.705, l_um: 2.705, units: 2}
  wiring_ff: 7.9989
