# `bobtau op` requests refused before any ngspice launch: a piece of the one line expected.
base: {device: nfet_01v8, w: 2.0, l: 0.15, nf: 1, corner: ss, vds: 0.9, id: 2.5e-5, vdd: 1.8}
refused:
  - {change: {device: nokit_nfet}, says: "unknown device 'nokit_nfet'"}
  - {change: {corner: nokit}, says: "process corner 'nokit'"}
  - {change: {l: 0.1499}, says: "L = 0.1499 um is outside the kit's 0.15 to"}
  - {change: {w: 0.4199}, says: "W/nf = 0.4199 um is outside the kit's 0.42 to"}
  - {change: {w: 0.8, nf: 2}, says: "W/nf = 0.4 um is outside"}
  - {change: {l: 20.3}, says: "L = 20.3 um is outside"}
  - {change: {nf: 0}, says: "--nf must be a whole number of at least 1"}
  - {change: {id: 0.0}, says: "--id must be a finite number greater than zero"}
  - {change: {vds: 1.81}, says: "--vds 1.81 V lies above --vdd 1.8 V"}
  - {change: {ad: -0.01}, says: "--ad must be a finite number of at least zero"}
  - {change: {ps: .nan}, says: "--ps must be a finite number of at least zero"}
accepted:
  # each just inside a limit above
  - {l: 0.15}
  - {w: 0.42}
  - {w: 0.84, nf: 2}
  - {vds: 1.8}
