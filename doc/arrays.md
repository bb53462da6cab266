# Resistor and MiM arrays

The loads and the capacitors of the ring's stages are drawn in two common-centroid arrays,
`bobtau_res_array` and `bobtau_mim_array`. `bobtau layout` draws both from a ring design file
(`designs/ring.yaml`) with `bobtau/layout/arrays.py`, writes their schematic netlists beside the
ring's (`cells/bobtau_res_array.spice`, `cells/bobtau_mim_array.spice`) and runs the
common-centroid check on each drawing before it writes anything. Both are cells of the sign-off
library (`signoff/ring.cells.toml`) and pass drc, lvs and pex in `signoff run`. The ring's
layout places the same drawings, without their labels (`doc/ring.md`).

| Cell | Ports, in order | Meaning |
|---|---|---|
| bobtau_res_array | R1 N1 R2 N2 R3 N3 VSS | Rk at stage k's header end, Nk at ring node k; VSS is the p-tap ring, the dummies and every body's substrate |
| bobtau_mim_array | N1 N2 N3 VSS | Nk is stage k's top plates (met4), VSS the shared bottom plate (met3) |

A ring of more stages has one Rk, Nk pair (or one Nk) a stage, in the same order.
`signoff/ring.toml` names the three-stage order above for the default design, and
`signoff/design.toml`, which judges a ring of any stage count, takes the order of the written
netlist.

## Segments and units

A stage's load is `res.segments` (S) equal segments of res_xhigh_po in series and its capacitor
`mim.units` (U) equal cap_mim_m3_1 units in parallel. `res.l_um` is one segment's length and
`mim.w_um`, `mim.l_um` are one unit's sides. Both counts default to 1, so a file written before
the arrays keeps the device it meant (design review V1). `kit.py`, `bobtau ring --check`,
`--window` and the sizing take the load as S × R(w, l), each segment with its two heads, and the
capacitor as U × C(w, l). In the netlists each segment and unit is an instance of its own
(XRk_j, XCk_u), with no `m=`. A count of 0, a negative or fractional count or a string is
refused with one line.

The sizing writes S = U = 2 unless `--segments` or `--units` says otherwise. Its resistor grid is
the stage's whole load length (`load_l_um` in its record), split into S equal segments on the
5 nm grid. A load whose segments would be shorter than the kit's 0.51 µm is not tried. Two
segments of 5.25 µm read 0.3 % below one resistor of 10.5 µm, because the body's length loss and
the heads count twice (`tests/test_arrays.py`).

`bobtau layout` draws the arrays only where every stage has the same even S and U, 2 or more,
since no other count can put each stage's centroid at the centre of one row or of two mirrored
rows. Any other ring file is refused with one line.

## Resistor array

The segments of all stages stand in one row, each running along y, in mirrored order with a
dummy segment at each end. For three stages and S = 2 the row is D 1 2 3 3 2 1 D, and for S = 4
it is D 1 2 3 3 2 1 1 2 3 3 2 1 D. Every body is centred on one line across the row, so
segments of unequal length keep their stage's centroid on it. Neighbours stand at w + poly.2
rounded up to a whole number of 0.92 µm, twice the router's track pitch (0.92 µm for
w = 0.35 µm). Once the ring places one head on a track every head lies on one, and each port
has a track of its own clear of its neighbours' pads. At w + poly.2 (0.56 µm), a working drawing
of the ring before commit 8624d1f stopped with a port of the array that had no free access node. One npc, psdm and urpm cover spans the whole row, because the shapes
of each segment alone would leave gaps between neighbours narrower than their spacing rules.

A stage's segments are joined in series on met1, its first and second from the left above the
row, its second and third below, and so on. The joins of one side nest: each is drawn one level
(0.34 µm) further out than every join inside its span, so they never cross. Ports Rk and Nk are
labelled on the lower heads of a stage's first and last segments. The dummies are stage 1's
segment, with both heads joined through li to the p-tap ring around the row and the body on the
substrate like every segment. They are devices of the schematic netlist too (XRD1, XRD2, every
terminal on VSS), so that lvs compares the same devices whether or not netgen drops shorted
devices. The ring keeps poly.9 from every body and encloses the joins, with VSS on a met1 bar on
its upper side.

## MiM array

The units stand in two rows, the upper the lower reversed: 1 2 3 over 3 2 1 for U = 2, and
1 2 3 3 2 1 over 1 2 3 3 2 1 for U = 4. A column is as wide as its wider unit and its units are
centred in it, neighbouring columns and the two rows stand capm.2a (0.84 µm) apart, the lower
row's units stand on one line and the upper row's hang from one. A column and its mirror hold
the same stages, so each stage's centroid lies at the array's centre for any unit sizes. With
stage 2's units at twice the side (the MiM ×4 fault) the middle column and both rows grow, and
the drawing is still common-centroid and clean.

The bottom plates share one met3 sheet on VSS, capm.3 beyond the units, with a via2 column on
its western margin down to a met2 strip labelled VSS. Each top plate (met4 over a via3 array)
goes out on met4 past the sheet's nearer edge, south for the lower row and north for the upper,
to a met3 island placed from the sheet's outline: capm.2b (1.2 µm) outside it, and so capm.3 +
capm.2b (1.34 µm, the larger of the two decks' spacings) from every capm, never from its own
unit (design review V2). A via2 on the island brings the plate to met2. Beyond the islands a met1
track a stage joins its units on that side, and a met2 column a stage west of the sheet joins
the stage's two tracks and carries port Nk. Tracks and columns of different stages stand
0.5 µm apart, about four times m1.2, to keep the coupling between ring nodes low.

## Figures

All figures are from `signoff run signoff/ring.toml` in the CI run at 8624d1f on the default
design as it stood then (nfet 5/6 µm, two segments of 0.35 × 5.25 µm and two units of
2.2 × 2.2 µm a stage; the design sized again with the ring's measured wiring has units of
1.565 µm, `doc/ring.md`),
except the MiM ×4 row, which is from the drawing of
`tests/test_arrays.py::test_the_mim_x4_design_passes_drc_and_lvs` in pytest at 216bc62 (the MiM
array has not changed since).

| Figure | bobtau_res_array | bobtau_mim_array |
|---|---|---|
| Devices | 6 segments and 2 dummies | 6 units |
| Extent | 8.820 × 12.245 µm, 108.00 µm² | 11.105 × 14.160 µm, 157.25 µm² |
| Extent with stage 2's MiM at twice the side | | 246.94 µm² |
| DRC, LVS | no violation; 8 devices and 7 ports match | no violation; 6 devices and 4 ports match |
| Extracted wiring, whole cell | 6.92 fF | 16.12 fF |

The extracted capacitance of each ring node in the arrays, beyond the devices, in fF:

| Node | res: to VSS | res: to other nodes | mim: to VSS | mim: to substrate | mim: to other nodes | Both arrays |
|---|---|---|---|---|---|---|
| N1 | 0.45 | 0.27 (N2) | 1.92 | 1.76 | 1.65 (N2), 0.35 (N3) | 6.41 |
| N2 | 0.19 | 0.27 (N1), 0.27 (N3) | 1.46 | 1.29 | 1.65 (N1), 1.88 (N3) | 7.00 |
| N3 | 0.19 | 0.27 (N2), 0.27 (R3) | 1.35 | 2.59 | 0.35 (N1), 1.88 (N2) | 6.90 |

The MiM array has no tap of its own, so Magic puts its substrate capacitance on a net of its own
(untied_substrate), which the ring's p-tap will tie to VSS. The node-to-VSS figures include
Magic's met4-over-met3 count over each capm, which the MiM's model already holds
(`bobtau:pex:mim_overlap` on the pending list). Note that the arrays alone carry about 7 fF a
node, as much as the 6.7 fF wiring allowance the sizing took from the stage, before the ring's
own routing; the review of steps 8 and 9 measured about 3.0 fF a node for a MiM array without
the top plates' tracks and columns. The whole ring's figures are in `doc/ring.md`, and the
measured wiring against the allowance is step 9c.

## Common-centroid check

`bobtau/layout/checks.py` reads an array's GDS and joins its conductors through their cuts with
klayout.db's netlist extraction, poly under the poly.rs marker being a body and a via3 on capm
joining the top plate to met4. Stage k's segments are the chain of bodies from the net labelled
Rk to the one labelled Nk, and its units the capm shapes on the net labelled Nk. The check holds
every segment's w and l and every unit's sides to the design file, their counts to S and U, both
ends of the resistor row to a dummy with its heads on VSS, and each stage's area-weighted
centroid to the centre of all bodies or units within one grid step (5 nm). lvs can't do this,
because signoff compares a stage's merged length and a MiM's area only. A missing label or a
segment that belongs to no stage is a finding, and a missing or unreadable file or a cell
without bodies or capm stops the check with one line. `tests/test_arrays.py` holds the check to
a unit moved by one pitch, a segment one grid step short, missing labels, a row end that is no
dummy (each end), centroids 5 and 6 nm off the centre in both directions, and a garbled file.
