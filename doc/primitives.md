# Primitive cells

The sign-off library holds one cell for each device of the ring stage, `bobtau_nfet_gr`,
`bobtau_res_xhp` and `bobtau_mim`, and one for the pfet of the ring's headers, enable, start and
buffer, `bobtau_pfet_nw`. Each is drawn by bobtau's own primitives in
`bobtau/layout/devices.py` (klayout.db, every rule value from `bobtau/layout/rules.py`) from one
file in `designs/`, and each is signed off on its own by `signoff run signoff/ring.toml`: DRC
(the kit's KLayout deck `sky130A_mr.drc` and Magic's full rules), LVS (Magic extraction and
netgen) and extraction. The runs named in the tables are listed at the end of this page.

## bobtau_nfet_gr

An nfet_01v8 inside a closed p-tap guard ring; ports D G S on met1, the ring and the body on S.
Design file `designs/nfet_gr.yaml`; schematic netlist `cells/bobtau_nfet_gr.spice` (written by
`bobtau layout` from that file).

Drawing: vertical gate fingers; a source column first, source and drain columns alternating, one
li strip over the licons of each column; drains joined by an li bar above the diffusion, sources
by one below, the gates by a poly bar above the drain bar with its licons under npc; an mcon row
and a met1 bar on each of the three bars. The ring is one tap frame (licon and licon.7 on both
sides: 0.41 µm wide) under psdm, 0.27 µm (difftap.3) clear of every drawn shape of the device,
with licons on all four sides and an li frame over them; the licon rows stop li.5 short of the
frame's corners. An li stub ties the source bar to the ring.

| Figure | Value | Run |
|---|---|---|
| Device | nfet_01v8, W = 2 µm in 2 fingers of 1 µm, L = 0.5 µm | `designs/nfet_gr.yaml` |
| Area (drawn extent, psdm included) | 13.148 µm² (3.46 × 3.80 µm) | A, B |
| Extracted wiring capacitance | 0.987 fF in all: G-S 0.696 fF, D-S 0.147 fF, D-G 0.144 fF | A, B |
| Extracted devices | 2 × nfet_01v8 w = 1 l = 0.5 (ad/as 0.14/0.28 µm², pd/ps 1.28/2.56 µm) | A |
| DRC, LVS, extraction | passed (KLayout and Magic DRC: no violation; LVS: 1 device, 3 ports match) | A, B |
| Guard ring | every nfet inside a closed p-tap loop on S | C |

LVS compares the merged device: signoff merges parallel fingers before it compares sizes, so it
holds the total W (2 µm) and L (0.5 µm) within its 1 %, but not the finger count. The count is
held by `tests/test_devices.py`, which counts the drawn gates and their sizes for five sizes; the
gap stays on the pending list as `bobtau:lvs:nf`.

### The primitive at other sizes

While the primitive was written, the same cell was drawn at sixteen more sizes into folders of
`build/` and run through `signoff run signoff/design.toml -D build=build/try_W_L_NF --only
drc,lvs,pex` (run E). All passed drc, lvs and pex.
An earlier drawing (ring clearance 0.30 µm) passed at the default size and four more; with the
clearance at 0.27 µm, four of six sizes failed li.5 at the ring's corner licons, which had been
clear only by where the centring put them. The rows now stop li.5 short of the li frame's
corners by construction.

| W (µm) | L (µm) | fingers | area (µm²) |
|---|---|---|---|
| 0.42 | 0.15 | 1 | 7.644 |
| 0.42 | 0.18 | 1 | 7.738 |
| 0.455 | 1.0 | 1 | 10.296 |
| 0.6 | 0.25 | 1 | 7.956 |
| 0.84 | 0.15 | 2 | 8.611 |
| 0.9 | 0.15 | 2 | 8.611 |
| 1.0 | 0.5 | 1 | 10.64 |
| 1.23 | 0.33 | 1 | 9.994 |
| 1.26 | 0.15 | 3 | 9.953 |
| 1.5 | 2.0 | 1 | 17.802 |
| 2.52 | 0.15 | 6 | 13.978 |
| 3.0 | 0.15 | 3 | 12.122 |
| 4.0 | 0.5 | 8 | 25.397 |
| 5.0 | 1.0 | 4 | 26.676 |
| 7.0 | 0.35 | 5 | 20.907 |
| 10.0 | 0.5 | 2 | 26.088 |

These are working runs, not part of CI: only the default size is signed off on every change.

## bobtau_pfet_nw

A pfet_01v8 in its n-well; ports D G S on met1, the well's n-tap and the body on S. Design file
`designs/pfet_nw.yaml`; schematic netlist `cells/bobtau_pfet_nw.spice` (written by `bobtau layout`
from that file).

The device is drawn as the nfet is (`devices.pfet`), under psdm in place of nsdm. `devices.pfet_row`
places pfets left to right in one n-well, 0.27 µm apart (difftap.3 and npc.2), with their
diffusions on one line under one psdm over the row. One n-tap strip under nsdm runs below all
of them, difftap.3 from the diffusions, and its li reaches up to every source bar, so the well is
on the sources' net. The well encloses every diffusion and the tap by 0.18 µm (difftap.8,
difftap.10). Every pfet of the ring has its source and body on VDD, so one row holds them all.
The cell is a row of one.

| Figure | Value | Run |
|---|---|---|
| Device | pfet_01v8, W = 2 µm in 2 fingers of 1 µm, L = 0.5 µm | `designs/pfet_nw.yaml` |
| Area (drawn extent) | 5.912 µm² (2.210 × 2.675 µm) | H |
| Extracted wiring capacitance | 1.698 fF in all: S to substrate 0.734 fF, G to substrate 0.386 fF, G-S 0.273 fF, D-G 0.144 fF, D-S 0.126 fF | H |
| Extracted devices | 2 × pfet_01v8 w = 1 l = 0.5 | H |
| DRC, LVS, extraction | passed (KLayout and Magic DRC: no violation; LVS: 1 device, 3 ports match) | H |
| A row of the ring's six pfet sizes | DRC and LVS pass | I |

The cell has no p-tap, so Magic puts its substrate capacitance on a net of its own; the ring's
p-taps tie the substrate to VSS. `tests/test_devices.py` counts the drawn fingers of the pfet as
it does the nfet's (`bobtau:lvs:nf`), holds a row of four to one well, one tap and one psdm, and
draws the row of the ring's pfets that run I signs off.

## bobtau_res_xhp

A res_xhigh_po inside a closed p-tap guard ring; ports A B SUB on met1, with A and B on the two
heads and SUB on the ring. Design file `designs/res_xhp.yaml`; schematic netlist
`cells/bobtau_res_xhp.spice` (written by `bobtau layout` from that file), where SUB is the
resistor's substrate terminal.

The resistor runs along y. Its body is the poly under the poly.rs marker (66/13), drawn w by l, so
the l that Magic extracts is the drawn l (Magic takes 0.08 µm at each end of the body as head and
adds 0.16 µm back). Each head is 2.16 µm of poly past the body, holding the row of 0.19 × 2.0 µm
slotted licons that rpm.1g to rpm.1k allow for its width (1, 1, 2, 4 or 8, at licon.2c), with
licon.8a of poly at either end of the slot. One li plate covers the slots, and an mcon array and a
met1 plate lie over it. The whole resistor is enclosed by npc (rpm.5) and by urpm (rpm.3, widened
to urpm.1a). The ring's tap keeps poly.9 from the poly and lies outside the urpm, and a single
psdm covers the ring and the resistor, because separate pieces would lie closer than psd.2.

The widths are the kit's five (0.35, 0.69, 1.41, 2.85 and 5.73 µm), and the least length is
0.51 µm: with Magic's 0.08 µm of head at each end, a shorter body is under P+ poly.1a (0.35 µm)
along the resistor too. `bobtau layout` refuses any other width or a shorter body with one line.

| Figure | Value | Run |
|---|---|---|
| Device | res_xhigh_po, w = 0.35 µm, l = 10.5 µm | `designs/res_xhp.yaml` |
| Kit value, 25 °C | 77.23 kΩ (resistor typical), 65.65 kΩ (low, ss), 88.81 kΩ (high, ff); kit.py and ngspice agree within 0.0001 % | D |
| Kit value over temperature (kit.py, model card's tc1 and tc2) | 90.47 kΩ at -40 °C, 60.25 kΩ at 125 °C; ngspice reads 77.23 and 77.20 kΩ there | D |
| Area (drawn extent, psdm included) | 40.103 µm² (2.38 × 16.85 µm) | A, B |
| Extracted wiring capacitance | 1.274 fF in all: A-SUB 0.640 fF, B-SUB 0.634 fF | A, B |
| Extracted device | `sky130_fd_pr__res_xhigh_po_0p35 l=10.5` | A, B |
| DRC, LVS, extraction | passed (KLayout and Magic DRC: no violation; LVS: 1 device, 3 ports match) | A, B |

Magic writes the extracted resistor with its terminals turned round (r0 on B, r1 on A). The
model's substrate term reads v(sub, r1), so the extracted resistor takes it from A's end where
the schematic takes it from B's. That term moves R by about 0.1 % over a 1.8 V difference between
the ends (calculated from the model card's sub1 to sub5).

## bobtau_mim

A cap_mim_m3_1 on its own; ports TOP and BOT on met2. Design file `designs/mim.yaml`;
schematic netlist `cells/bobtau_mim.spice` (written by `bobtau layout` from that file).

capm is drawn w (along x) by l (along y), and Magic extracts those two sides as w and l. A via3
array (0.2 µm cuts at via3.2, capm.4 inside the capm edge) joins capm to a met4 top plate that
encloses the cuts by m4.3. The met3 bottom plate encloses capm by capm.3 and runs out below it to
a row of via2 at capm.8 from capm, landing on a met2 strip, so that the router can reach the
bottom plate on met2. The top plate comes down to met2 on the right: a met4 bridge to a via3 on
a met3 island, which keeps capm.2b (1.2 µm) from the bottom plate grown by capm.3, and a via2
beside it onto a met2 pad. Sides below capm.1 (1 µm), and plates longer than capm.6 allows (20
times the shorter side), are refused by `bobtau layout` with one line.

| Figure | Value | Run |
|---|---|---|
| Device | cap_mim_m3_1, w = 11 µm, l = 11 µm | `designs/mim.yaml` |
| Kit value | 248.65 fF (capacitor typical), 217.54 fF (low), 281.98 fF (high); kit.py and ngspice agree within 0.0001 % | D |
| Area (drawn extent) | 155.32 µm² (13.43 × 11.565 µm) with the top plate's way down to met2; 130.45 µm² (11.28 × 11.565 µm) before it | G; A, B |
| Extracted wiring capacitance | 16.91 fF in all: TOP-BOT 10.74 fF, BOT-substrate 4.37 fF, TOP-substrate 1.81 fF; before the way down 16.56 fF, of it TOP-BOT 10.66 fF | G; A, B |
| Extracted device | `sky130_fd_pr__cap_mim_m3_1 l=11 w=11` | A, B, G |
| DRC, LVS, extraction | passed (KLayout and Magic DRC: no violation; LVS: 1 device, 2 ports match) | A, B, G |

The 10.66 fF between TOP and BOT is Magic's met4-over-met3 overlap term counted over the
capacitor itself, where capm lies between the two metals. With the tech file's coefficients, 84.03 aF/µm²
over the 115.13 µm² of met4 gives 9.67 fF, and its 70.52 aF/µm fringe along the 42.92 µm of met4
edge adds up to 3.03 fF. That is 4.3 % of the kit's 248.65 fF, in parallel with the device, and it
scales with the plate (76.6 fF at 30 × 30 µm in run E, beside the 1818 fF that kit.py gives for that plate). capm carries TOP's potential
and lies between met4 and the bottom plate, so the field from met4 ends on capm, and the
capacitance from capm to the bottom plate is the device's own Ca. The term is therefore counted
twice. A ring simulated on the
extracted netlist will run about that much slow. Whether the top plate's met4 is drawn smaller or
the offset is taken into the sizing is decided with the ring layout.

signoff's lvs holds a MiM to its area w·l alone. In one working run, a 12.1 × 10 µm drawing matched
an 11 × 11 µm schematic (run F). The kit's C = Ca·(w + dw)(l + dw) depends on each side, so
`tests/test_passive_devices.py` measures both drawn sides, and the gap stays on the pending list
as `bobtau:lvs:mim_sides`. The resistor's w and l are compared: in the same run, a layout 2 %
longer than its schematic failed lvs.

### The passive primitives at other sizes

Both primitives were drawn at eleven more pairs of sizes into folders of `build/` and run
through `signoff run signoff/design.toml -D build=build/try_N --only drc,lvs,pex` (run E). All
passed drc, lvs and pex, and Magic extracted each at the drawn w and l.

| res_xhigh_po w × l (µm) | area (µm²) | wiring (fF) | cap_mim_m3_1 w × l (µm) | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|
| 0.35 × 0.51 | 16.327 | 1.260 | 1 × 1 | 2.003 | 0.592 |
| 0.35 × 10.5 | 40.103 | 1.274 | 1 × 20 | 26.323 | 5.679 |
| 0.35 × 50 | 134.11 | 1.265 | 20 × 1 | 31.738 | 7.454 |
| 0.69 × 0.51 | 18.659 | 1.348 | 2 × 2 | 5.848 | 1.234 |
| 0.69 × 7.3 | 37.128 | 1.354 | 2.005 × 7.33 | 18.04 | 3.202 |
| 1.41 × 0.51 | 23.598 | 1.654 | 3.1 × 8.4 | 30.302 | 4.758 |
| 1.41 × 20 | 90.644 | 1.691 | 5.5 × 5.5 | 35.056 | 5.325 |
| 2.85 × 0.51 | 33.477 | 2.249 | 8.4 × 3.1 | 31.812 | 5.245 |
| 2.85 × 5 | 55.388 | 2.261 | 15 × 15 | 237.83 | 28.345 |
| 5.73 × 0.51 | 53.234 | 3.454 | 25 × 5 | 140.68 | 19.647 |
| 5.73 × 12 | 142.4 | 3.590 | 30 × 30 | 925.51 | 99.533 |

An earlier drawing allowed a body of 0.5 µm, the least length of the kit's device generator.
At that length Magic's DRC failed P+ poly.1a at every width tried (0.35, 0.69 and 5.73 µm), which
set the least length at 0.51 µm.

These are working runs, not part of CI: only the default sizes are signed off on every change.

## Runs

- **Run A**: `bash .ci/run` on a fresh clone at commit e788c81 on 2 cores (taskset), 2026-12-25:
  `make test`, whose `signoff run signoff/ring.toml` wrote `build/signoff/ring/report.json` and
  the extracted netlists in `build/signoff/ring/netlists/`. It took 47 s.
- **Run B**: the same at commit 93a4f69, the commit before; the figures are the same.
- **Run C**: `tests/test_guard_ring.py::test_every_default_design_passes` in run A.
- **Run D**: `python -m pytest -s tests/test_kit.py -k "every_width or flat"` at commit 93a4f69
  (three ngspice launches at tt typical, ss low and ff high, all at 25 °C, and one at tt over
  -40, 27 and 125 °C). It prints kit.py's and ngspice's value for every resistor and MiM side by
  side.
- **Run E**: working runs of `signoff run signoff/design.toml --only drc,lvs,pex`, one build folder a
  size, on 2026-12-25: the nfet sizes with the generator of commit 802e6b0, the passive sizes with
  that of commit e788c81.
- **Run F**: two working runs of `signoff run signoff/design.toml --only lvs` on 2026-12-25 at
  commit 93a4f69, each with the committed schematic of one cell put in place of the one drawn (an
  11 × 11 µm MiM against a 12.1 × 10 µm drawing; a 0.35 × 10.5 µm resistor against a 0.35 ×
  10.71 µm drawing).
- **Run G**: the working run `default` of `doc/stage.md` at commit 311946b, `signoff run
  signoff/design.toml -D build=build/stage_default --only drc,lvs,pex`, which signs off the
  primitive cells beside the stage.
- **Run H**: `signoff run signoff/ring.toml --only drc,lvs,pex,rebuilt` on a fresh clone at
  commit c410710, 2026-12-25, which wrote `build/signoff/ring/report.json` and the extracted
  netlists in `build/signoff/ring/netlists/`.
- **Run I**: `tests/test_devices.py::test_a_row_of_the_ring_pfets_passes_drc_and_lvs` in pytest
  at c410710: the inverter, header, pull-up and buffer pfets of `designs/ring.yaml` in one row,
  judged by `signoff run --only drc,lvs` on a configuration of its own under `build/`.
