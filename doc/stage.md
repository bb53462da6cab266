# The common-source stage cell

`bobtau_cs_stage` is a common-source stage of the ring's topology at sizes of its own, which are
not the ring's, and the device under test of the single-stage AC bench. It holds an nfet_01v8 of
1/0.5 µm in a p-tap guard ring, a res_xhigh_po load of 0.35 × 10.5 µm in a p-tap guard ring and
a cap_mim_m3_1 of 11 × 11 µm from OUT to VSS. Its design file is `designs/cs_stage.yaml`, and
`bobtau layout` writes its schematic netlist `cells/bobtau_cs_stage.spice` from it.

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

Each connection is an A* search with the Manhattan distance to the nearest target pin as its
estimate. `route()` counts the nodes that its searches expand, and `tests/test_route.py` holds
four nets of three pins in a 40 µm square to fewer expansions in all than the grid holds
(15138 nodes). At commit e8932c4 the eight searches expanded 5889 nodes. A probe at the same
commit with the estimate set to zero expanded 46676, and the stage's two nets take 975.

The router negotiates congestion. Its first pass is the fixed-order routing above: the nets in
the order given, each kept off the nodes of the nets before it, except that a net that finds no
such route takes the cheapest one through them. Each later pass rips up every net on a node that
two nets share and routes it again, in order. A shared node costs 1 more for each pass in which
it has been shared, and each other net on it adds 1.5 to the power of the pass. After
`route.PASSES` (24) passes in all, a net that still shares a node stops the routing with one
line naming the net, the other net and the track. A problem that the fixed-order router solved
is solved in the first pass, so it gets the same shapes, and `stats` also counts the passes and
the rip-ups. The stage and the ring route in the first pass (`tests/test_ring_layout.py`).

`tests/cases/dense_routes.py` writes the router's dense set, `tests/cases/dense_routes.json`: 48
cases, one a seed, of 12 nets of 3 pins in a 12 × 12 µm area, each pin a terminal bar centred on
a point of a 0.92 µm lattice, half on met1 and half on met2. In pytest at c410710 the fixed-order
router (one pass) routes 43 of them and the negotiating router 45, among them every case the
first routes. Seeds 13 and 18 route after rip-up. Seeds 3, 7 and 19 stay unrouted, because a pin
of each is walled in by the spacing of other nets' pins on its own layer, and no route on the grid
reaches it; they are kept as listed misses (`bobtau:route:walled_pins`). `make bench` on one core at
c410710 routed the 48 cases in 0.538 s with either router (median of three runs), since only two
cases need more than one pass.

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

## AC bench

`benches/stage_ac.py` is the stage's command bench (`[[bench]]` `stage_ac` in
`signoff/ring.cells.toml`). It runs on the netlist that signoff hands it, the extracted stage or,
with `--schematic`, `cells/bobtau_cs_stage.spice`, and makes one ngspice launch in its own folder. The launch holds two copies of the stage, each driven from an
ideal source through an ideal resistor equal to the stage's load resistance. The first copy has
a bare gate. The second has a cap_mim_m3_1 of the stage's own size on IN, the load that a ring
node puts on the next stage. A DC sweep of the input finds the equilibrium VIN = VOUT, and both
inputs are set there. An `.ac` sweep follows from 100 kHz to 5 GHz at 20 points a decade.

Before the launch the bench rewrites the length of the load resistor so that ngspice reads the
kit's R at the run's temperature (`kit.correct_resistors`, below). bobtau's model of each copy is
`bobtau cs` with:

| Figure | Source |
|---|---|
| gm, gds, Cgs, Cgd, Cdb | `bobtau op` at the bench's VDS and ID, with the netlist's total width, fingers and drain and source diffusion |
| RD and RS | kit.py's R at the corner and temperature |
| CL | kit.py's C of the MiM plus the extracted wiring from OUT to VSS and VDD |
| Cgs, Cgd | the extracted wiring from IN to VSS and VDD added to Cgs, and from IN to OUT added to Cgd; the second copy adds kit.py's C of the input MiM to Cgs |

`bobtau/fit.py` fits two poles and a zero to each sweep, and the bench prints p1 and p2 as
fitted and as modelled, with their differences in per cent (`p1_err_pct` is the figure of the
stretch row stage_p1; `ring_` names the second copy). A sweep that fits worse than 1e-3 rms of
its relative residual, a fit with a pole in the right half-plane, a pole cancelled by the zero or
a pole outside the sweep, and any figure the bench can't find print nothing and fail the run.
The bench also fails when `bobtau op` finds a VGS more than 0.1 mV from the bench's own for the
same current. It takes the instance keys that Magic's extraction and bobtau's schematics write
(w, l, nf, ad, as, pd and ps on the nfet, w and l on the resistor and the MiM) and refuses any
other, a multiplier for one. The schematic's nfet is one instance with its total W and nf, and
the extracted nfet is one instance a finger. Both reach `bobtau op` as the total W and the
finger count. Without ad, as, pd and ps the kit's nfet draws no junction. Above about 10 GHz the extracted stage departs from two poles and
a zero, so the sweep stops at 5 GHz, more than five times p2 at every point run. In working runs
of `signoff sim signoff/ring.toml stage_ac --corner tt` while the bench was written (before
commit 70503a5), a sweep to 100 GHz left a residual of 7.5e-3.

At tt, 27 °C and 1.8 V the equilibrium lies at 0.8585 V with 12.26 µA, and the bench prints
(`signoff sim signoff/ring.toml stage_ac --corner tt`, commit 70503a5):

| Figure | Fitted | Model | Difference |
|---|---|---|---|
| p1, bare gate | 8.4502 MHz | 8.4434 MHz | 0.081 % |
| p2, bare gate | 569.76 MHz | 569.89 MHz | 0.024 % |
| p1, ring node on IN | 7.6353 MHz | 7.6254 MHz | 0.131 % |
| p2, ring node on IN | 9.1584 MHz | 9.1644 MHz | 0.065 % |

On the schematic the stage has no wiring and no diffusion. Its equilibrium lies at 0.8585 V
with 12.26 µA, and the bench prints (`signoff sim signoff/ring.toml stage_ac --corner tt
--schematic`, commit e8932c4):

| Figure | Fitted | Model | Difference |
|---|---|---|---|
| p1, bare gate | 9.0523 MHz | 9.0537 MHz | 0.016 % |
| p2, bare gate | 641.95 MHz | 642.12 MHz | 0.026 % |
| p1, ring node on IN | 7.8549 MHz | 7.8491 MHz | 0.074 % |
| p2, ring node on IN | 9.5436 MHz | 9.5534 MHz | 0.103 % |

`tests/test_stage_ac.py` runs the bench on the schematic at tt, and reads the schematic that
`bobtau layout` writes for two fingers.

A run of the bench at one point takes about 1.2 s, of which most is Python's start and the
derivation (two runs, with and without the op cache, commit 70503a5).

The fitted p1 agrees with a hand calculation from the operating point, 1/(2π·R_eff·C_out) with
R_eff = R ∥ 1/gds = 70.07 kΩ and C_out = 266.79 fF (the MiM, the wiring at OUT, Cdb and Cgd),
which gives 8.514 MHz, 0.8 % from the fit (`tests/test_stage_ac.py`).

### Wrong models

With the bare gate the input network is a small part of the time constant, so p1 alone would
pass several wrong models. `tests/test_stage_ac.py` runs them through the same figures on the
record of the tt run (`tests/cases/stage_ac_tt.json`):

| Model | p1 | p2 | ring p1 | ring p2 |
|---|---|---|---|---|
| exact | 0.08 % | 0.02 % | 0.13 % | 0.06 % |
| Miller | 0.74 % | 35.96 % | 6.64 % | 7.05 % |
| dominant pole, p1 = 1/A and p2 = A/B | 1.54 % | 1.51 % | 45.49 % | 83.33 % |
| Cgd's sense flipped | 1.83 % | 16.78 % | 9.73 % | 8.52 % |
| no gds | 8.91 % | 0.02 % | 5.06 % | 4.04 % |

The Miller, dominant-pole and flipped-Cgd models each miss a printed figure by more than 10 %.
The model without gds stays within 10 % on every figure, because 1/gds is ten times R at this
bias, and is a listed miss (`bobtau:stage_ac:no_gds`). The sign-off judges p1 of the bare gate
only (the row stage_p1). p2 and the ring node's figures are printed by every run but limited by
no row, so the test on the recorded sweep is what holds them.

### Crossings

The bench was run once at seven points, outside CI, each a `signoff sim signoff/ring.toml
stage_ac --corner CORNER --at temp=T` (and `--at vdd=1.62` for the fast one) at commit 70503a5:
tt, slow and cold, fast and hot at the low supply, and the passives against the transistors (ss
with resistor and capacitor low, ff with both high) at both temperature ends. Slow and cold is
taken with the slow passives, ss with resistor and capacitor high. The other corners of the
specification (sf, fs, the mixed passive corners, 1.98 V) were not run with this bench.

| Corner | T | VDD | p1 fitted | p1 model | p1 difference | p2 difference | ring p1 difference |
|---|---|---|---|---|---|---|---|
| tt | 27 °C | 1.8 V | 8.4502 MHz | 8.4434 MHz | 0.081 % | 0.024 % | 0.131 % |
| ss, R and C high | -40 °C | 1.8 V | 5.5279 MHz | 5.5253 MHz | 0.047 % | 0.019 % | 0.111 % |
| ff, R and C low | 125 °C | 1.62 V | 13.893 MHz | 13.881 MHz | 0.090 % | 0.038 % | 0.162 % |
| ss, R and C low | -40 °C | 1.8 V | 9.5822 MHz | 9.5765 MHz | 0.059 % | 0.021 % | 0.112 % |
| ss, R and C low | 125 °C | 1.8 V | 13.886 MHz | 13.870 MHz | 0.116 % | 0.043 % | 0.192 % |
| ff, R and C high | -40 °C | 1.8 V | 5.5987 MHz | 5.5959 MHz | 0.050 % | 0.014 % | 0.094 % |
| ff, R and C high | 125 °C | 1.8 V | 8.5412 MHz | 8.5301 MHz | 0.131 % | 0.031 % | 0.159 % |

No point comes near the 10 % of stage_p1. A first try of the same runs with the sweep to 10 GHz
(before commit 70503a5) failed the fit at ss with R and C high at -40 °C and at ss with R and C
low at 125 °C (residuals of 1.02e-3 and 1.03e-3), which set the sweep's end at 5 GHz.

## Resistor temperature correction

ngspice applies no temperature coefficient to the body of res_xhigh_po: its reading of
0.35 × 10.5 µm moves by 0.04 % from -40 to 125 °C, where the card states -33 % (`doc/primitives.md`).
`kit.correct_resistors` rewrites the l of every res_xhigh_po instance of a netlist so that ngspice
reads kit.py's R at the run's temperature: the body's length is scaled by 1 + tc1·ΔT + tc2·ΔT²
(tc1 at the resistor corner's sheet resistance) and the heads are left to ngspice. The model's
substrate capacitance and its voltage term follow l, so they move with the same factor. That is
about 0.2 fF on each terminal of 0.35 × 10.5 µm, which bobtau's model of the stage leaves out,
under 0.1 % of the capacitance at OUT. It knows the
generic `sky130_fd_pr__res_xhigh_po w= l=` and Magic's fixed-width names such as
`sky130_fd_pr__res_xhigh_po_0p35 l=10.5`. A line of the family that it can't read, a `w=` on a
fixed-width name, a width the kit does not offer, a continued line, or a netlist without any
instance fails with one line.

`tests/test_res_temperature.py` holds the corrected resistors to kit.py in ngspice: both forms at
ss with the resistor low, at 25, -40 and 125 °C, in one launch (bounds of 0.1 % at 25 °C and
0.5 % at the ends; the largest difference at commit 70503a5 was 0.045 %); and the load resistor
of the stage as `signoff extract` writes it, drawn and extracted afresh, at -40 and 125 °C
(bound 0.5 %; 90.40 against 90.47 kΩ and 60.20 against 60.25 kΩ, 0.09 % at the most, commit
70503a5). Were ngspice to start applying the body's coefficient itself, both tests would fail.
