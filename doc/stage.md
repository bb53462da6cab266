# The common-source stage cell

`bobtau_cs_stage` is one stage of the ring as a cell of its own, and the device under test of
the single-stage AC bench. It holds an nfet_01v8 in a p-tap guard ring, a res_xhigh_po load in
a p-tap guard ring and a cap_mim_m3_1 from OUT to VSS. Its design file is
`designs/cs_stage.yaml`, and `bobtau layout` writes its schematic netlist
`cells/bobtau_cs_stage.spice` from it.

| Port | Net |
|---|---|
| IN | the nfet's gate |
| OUT | the nfet's drain, the resistor's upper head and the MiM's top plate |
| VDD | the resistor's lower head |
| VSS | the nfet's source and guard ring, the resistor's guard ring and the MiM's bottom plate |

The ports are labelled on the met1 terminal of one device each: IN on the gate bar, OUT on the
drain bar, VDD on the resistor's lower head and VSS on the source bar.

## Drawing

The three primitives are drawn by `bobtau/layout/devices.py` and placed left to right, 2 µm
apart: the nfet in its ring, the resistor in its ring, the MiM. The MiM's top plate reaches met2
through a via3 onto a met3 island and a via2 beside it. The island keeps capm.2b (1.2 µm) from the
bottom plate, and a met4 bridge joins it to the top plate. The bottom plate reaches met2 through
a row of via2 below capm.

Every connection between the devices is drawn by the router, `bobtau/layout/route.py`. It routes
OUT and then VSS on a grid of 0.46 µm, with met1 along x and met2 along y. Wires are as wide as
the via1 pads (0.32 µm), so shapes on adjacent tracks keep exactly m1.2 and m2.2. IN and VDD
have one terminal each and are not routed, and their terminals are obstructions to the other
nets. A net that can't be routed stops `bobtau layout` with one line naming it.

## Runs

Working runs, not in CI, at commit 311946b: `bobtau layout` of the primitive cells and one stage
design into `build/stage_NAME`, the guard-ring check, then `signoff run signoff/design.toml -D
build=build/stage_NAME --only drc,lvs,pex --out build/stage_NAME/signoff`. Each passed drc, lvs
and pex, and the guard-ring check found every nfet in a closed loop on VSS. The wiring
capacitance is the sum of Magic's coupling capacitors at the node in the extracted netlist.

| Run | nfet W/L (nf) | Resistor w × l | MiM w × l | Area | Wiring C at IN | Wiring C at OUT | OUT to VSS |
|---|---|---|---|---|---|---|---|
| default (`designs/cs_stage.yaml`) | 1 / 0.5 µm (1) | 0.35 × 10.5 µm | 11 × 11 µm | 381.32 µm² | 0.415 fF | 17.431 fF | 17.281 fF |
| nf2 | 2 / 0.5 µm (2) | 0.35 × 10.5 µm | 11 × 11 µm | 392.87 µm² | 0.912 fF | 17.628 fF | 17.319 fF |
| c8 | 1 / 0.5 µm (1) | 0.69 × 20 µm | 8 × 8 µm | 529.56 µm² | 0.410 fF | 12.222 fF | 12.082 fF |

Most of the wiring capacitance at OUT lies between OUT and VSS and comes from the MiM itself.
Magic adds the met4-over-met3 overlap of the top plate over the bottom plate, which the MiM's
own model already holds (10.66 fF at 11 × 11 µm, `doc/primitives.md`). The met4 bridge to the
island and the routes add the rest. The extracted stage therefore loads OUT with about 7 % more
than the schematic's 248.65 fF at 11 × 11 µm.

Magic extracts the two-finger nfet of run nf2 as two devices of 1 µm and LVS merges them. That
gap is on the pending list as `bobtau:lvs:nf`.

## Planted fault

`tests/faults/stage_vdd_short.py` is a deliberate test bug. signoff runs it as the build step of
the `[[fault]]` `stage_vdd_short` in `signoff/ring.toml`, in a copy of the project. It draws a
met1 bridge from the resistor's VDD head straight up to the nearest OUT metal into the copy's
`build/gds/bobtau_cs_stage.gds`. It stops with an error if the bridge would touch any net but
VDD and OUT. lvs must fail, and at commit 311946b `signoff run signoff/ring.toml --only faults`
printed "pass stage_vdd_short: caught by lvs:bobtau_cs_stage: the ports OUT and VDD are
shorted".
