# Ring estimates

`bobtau ring --check FILE` evaluates a ring design file at one point (corner, temperature and
supply) and prints each stage's operating point, two estimates of the start-up root and two of
the steady frequency, the start-up margin and the supply current. It changes nothing and writes
only its cache (`build/ring/`). `bobtau ring --window FILE` predicts the same file's window over
the specification's 99 points, and `bobtau ring --target` sizes a ring and writes its design file
(below). The models are in `bobtau/ring.py`, the ngspice launch with its tables and cache in
`bobtau/launch.py`, the large-signal model's integration in `bobtau/large_signal.py` and the
sizing in `bobtau/sizing.py`. `doc/study.md` holds the models against ngspice.

    bobtau ring --check tests/cases/ring_first.yaml --corner ss_rhigh_chigh --temp -40 --vdd 1.62

| Option | Meaning | Default |
|---|---|---|
| `--check FILE` | the ring design file | |
| `--corner C` | tt, ss, ff, sf or fs, or ss and ff with the passive corners (`ss_rlow_chigh`, `ff_rhigh_clow` and so on) | tt |
| `--temp T` | temperature in °C | 27 |
| `--vdd V` | supply | the file's `vdd_v` |
| `--json` | the figures as JSON | |
| `--cache DIR` | cache folder | `build/ring` |

## Ring design file

The file lists the stages in ring order. Stage k drives node k, and node k is the gate of stage
k+1; the last node closes the ring on stage 1. Each stage uses the keys of the stage's own design
file (`designs/cs_stage.yaml`).

| Key | Meaning |
|---|---|
| `cell` | cell name (`bobtau_ring`) |
| `kind` | `ring` |
| `vdd_v` | supply, at most 1.98 V |
| `stages` | a list of an odd number of stages, 3 or more |
| `stages[].nfet` | `{w_um, l_um, nf}`, W the total of all fingers |
| `stages[].res` | `{w_um, l_um, segments}`, one of the kit's res_xhigh_po widths and one segment's length; `segments` equal segments in series (1) |
| `stages[].mim` | `{w_um, l_um, units}`, one cap_mim_m3_1 unit's sides; `units` equal units in parallel (1) |
| `stages[].wiring_ff` | wiring capacitance from the stage's node to VSS, in fF (0), an allowance of the estimate that no view draws |
| `couplings_ff` | capacitance between two ring nodes in fF, as `n1-n2: 4.38`, a pair once in either order (none); with it, each stage's `wiring_ff` leaves out its node's couplings to the other ring nodes |
| `enable`, `start`, `buffer` | the periphery of the ring circuit (below), all three or none |
| `sizing` | what `bobtau ring --target` found, which `--check` does not read |

A file that can't be read or breaks one of these stops the command with one line naming the
key, and a non-zero exit. A pair given twice, a node beyond the ring's or a node coupled to
itself is refused the same way. The counts default to 1, so a file written before them keeps its one
resistor and one MiM a stage. For a file without `enable`, `start` and `buffer`, `bobtau layout`
draws the two arrays alone (`doc/arrays.md`), which take an even count of 2 or more in every
stage, and says that the ring itself is not drawn.

## Operating point and stage figures

The operating points come from one ngspice launch a process and resistor corner. A launch holds
one copy of the ring's core (the nfets and the res_xhigh_po loads, their lengths corrected for the
temperature by `kit.correct_resistors`, each load fed through its pfet header, held on, where the
file holds the enable) for each ring and temperature it serves, each with its own supply, and two copies of each stage's nfet whose gate and drain follow the stage's nodes
through unit-gain sources. The MiMs and the wiring do not move the DC operating point, so they are
left out of the launch and added to each node in bobtau, and the capacitor corner is not read
(a launch at ss, R low with the capacitors high gives the same figures as with them low, which a
test checks). Each temperature and supply is one round: `.op` finds every copy's own DC
equilibrium, and one AC run at 1 MHz drives the gate of one nfet copy and the drain of the other.
The launch fails if a copy's drain current differs from its stage's current by more than 0.01 %
(ngspice prints these currents to six digits), or if ngspice's resistor current differs from
kit.py's R by more than 1 %.

The same launches tabulate each distinct nfet's drain current and BSIM4's gate and drain charge
on a 40 mV grid from -0.1 to 2.1 V for the large-signal model: 56 copies of each nfet, one at each
gate voltage, swept together in drain voltage, one sweep a temperature. ngspice 45 wrote charges
that stood still over the sweep when one `save` line named the copies of seven sizes, so each
size has a `save` line of its own, and a table with a charge that does not move over the sweep
fails. An operating point is cached by the process and resistor corner, the temperature and
the corrected core, and a table by the nfet's size, the process corner and the temperature, which
are all they depend on, so a window over 99 points takes seven launches, and none once cached.

Where the file holds the enable, start and buffer, the same launches also measure what these
devices put on the ring nodes. For each node that they touch (the start pull-down on n1, the start
pull-up and the buffer's first inverter on n2), 56 copies of those devices, one at each voltage of
the same grid and with their own supply and EN high, are driven by a source with an AC part, and
the imaginary part of its current over ω gives the node's capacitance to them at that voltage,
the inverter's Miller share through its output included. The gates behind the first inverter are
left out, because they draw no DC current, and a chain of gains in every copy made the operating
point converge slowly. The large-signal model takes this capacitance as linear between grid
points and integrates it into a charge. A header's channel drops a few tens of millivolts and is
nearly linear there, so its resistance at the operating point, from the rail's voltage behind it,
is added to the load's. A coupling between two ring nodes is a capacitor between them in the
nodal and large-signal models. In the chain it adds to the Cgd of the stage whose gate and drain
it joins, and a coupling between nodes that are not neighbours counts to ground there.

Each stage's figures are taken at the terminals:

| Figure | Definition |
|---|---|
| gm, gds | real part of the drain current with the gate and with the drain driven |
| Cgg, Cdd | imaginary part of the gate current with the gate driven, of the drain current with the drain driven, over ω |
| Cgd | minus the imaginary part of the gate current with the drain driven, over ω |
| Cdg | minus the imaginary part of the drain current with the gate driven, over ω |
| R | kit.py's R(w, l, corner, T), and the header's channel where there is one |
| C node | MiM + wiring + the start and buffer devices + (Cdd - Cgd) of the stage + (Cgg - Cgd) of the next stage |
| gain | gm · (R ∥ 1/gds) |

BSIM4's capacitances are not reciprocal. At the first sizing at tt Cdg is 1.154 fF and Cgd
0.239 fF (`bobtau ring --check tests/cases/ring_first.yaml`, commit given in `doc/study.md`), so
each coupling is used in its own direction.

## Estimates

| Estimate | Model |
|---|---|
| chain | the user's model: stage k as the common-source stage of `bobtau/cs.py` with RS = R ∥ 1/gds of stage k-1, the whole node k-1 in the place of Cgs, its own Cgd and CL = 0, and H_1(s)·…·H_N(s) = 1 solved as a polynomial |
| nodal | det(G + sC) = 0 of the N node equations as a generalized eigenvalue problem, each coupling in its own direction |
| circulant | for identical stages only, the nodal model mode by mode, as a cross-check of the nodal model |
| describing function | the factor on every gm that puts the nodal model's start-up root on the imaginary axis, and the frequency there |
| large-signal | the node equations with each nfet's tabulated current and charge, integrated from the defined start (node 1 low, node 2 high, node 3 low) over 15 periods of the describing-function frequency; frequency, swing and supply current over the last 5 whole periods of the last node |

The start-up root is the root with a positive imaginary part and the greatest real part. Its
real part is the start-up growth rate and its imaginary part over 2π the start-up frequency.
That frequency is not the clock's frequency: at the first sizing it is near 54 MHz, while the
ring runs near 19.7 MHz. A point without such a root in the right half-plane prints "does not
start at POINT" and exits with 1.

The tabulated charges are BSIM4's intrinsic charges, which leave out the overlap and junction
terms. The large-signal model adds a linear charge to each device so that its capacitances at the
operating point equal the terminal figures, so the model linearised at the equilibrium is the
nodal model. Between the grid points each table is the bicubic interpolating spline that scipy's
`RectBivariateSpline` fits, held as one polynomial a grid cell so that every device of every ring
is evaluated at once. Past the grid's edge the current keeps its edge value and the charges go on
along their edge capacitances, as in the earlier LSODA integration. A node can pass
VDD for a moment after the defined start through the gate coupling, so the edge is reached.

The node equations are integrated in charge form, dq/dt = (VDD - v)/R - id, by BDF2 at 200·N/3
steps a period of the describing-function frequency (200 for three stages, 333 for five, 466 for
seven), the first step by backward Euler. A node's edge takes about a 2N-th of the period, so
the count grows with N to keep the steps an edge the same. At 200 steps the seven-stage
sizing stopped at a candidate of its screen (nfet 1/0.5 µm, a 30 µm load) at ss, R and C high,
-40 °C, 1.62 V, where Newton's method ran past its limit (`tests/cases/ring_seven_fast_edge.yaml`,
held by `tests/test_large_signal.py`). All rings
of a window, or all candidates of a sizing step, are stepped together, each at its own step and
point, and each step solves Newton's method ring by ring on the N × N node Jacobian from a cubic
extrapolation of the last four points. A ring stops iterating once its update is within 1 mV.
That update is still applied, so what is left is of the order of its square. Against an update
limit of 0.1 µV the frequency moves by at most 4e-7 and the current by at most 8.2e-8 over the
99 points of the default design (`doc/studies/window_integrator`, run at bd63f0c). A ring that
needs more than 8 iterations at a step stops the command with one line naming its point.

A ring near its critical gain settles slowly from the full swing of the defined start, so where
fewer than 10 whole periods occur or the swing of a node in the last period is below 0.95 of its
swing five periods earlier, the ring goes on from where it stopped, four runs of 15 periods at
most, while the rings that hold are done. A last node that swings less than 10 mV is taken as not
oscillating, because a settled ring crosses the middle of its rounding noise at a high rate. A ring that
does not sustain after four runs is marked as such and the other rings of the batch keep their
figures. The current is the mean of the resistors' current over exactly the measured whole
periods, its two end pieces interpolated between samples.

The start-up margin is the least stage gain against the critical gain, that stage's gain times
the describing-function factor. For three identical one-pole stages the critical gain is 2.

## Checks

`tests/test_ring.py` holds the models to hand roots and to ngspice:

| Case | Expected |
|---|---|
| N identical one-pole stages, N = 3 and 5 | s = ωp(a·cos(π/N) - 1) + jωp·a·sin(π/N) from chain, nodal and circulant within 1e-9 |
| three stages at gain 2.001 and 1.999 | growing and decaying; the critical gain is 2 within 1e-9 |
| Cgd = 0, gds ≠ 0, unequal stages | chain and nodal agree within 1e-9 |
| one-pole stages of 17.7, 17.7 and 69.9 ns, gain 7.01, the large stage first, middle and last | 34.4 MHz, 8.3e7 /s and a critical gain of 2.31 within 1 % |
| first sizing at tt | nodal root within 2 % of ngspice's `.pz` of the same core |

## Window

`bobtau ring --window FILE` predicts the window of a ring design file, a hand sizing or one that
`--target` wrote, exactly as the sizing does (step 4 below): the large-signal estimate at the
specification's 99 points on the schematic and extracted, with each stage's own `wiring_ff` as
its wiring allowance, and the start-up margin as built.

    bobtau ring --window designs/ring.yaml

| Option | Meaning | Default |
|---|---|---|
| `--window FILE` | the ring design file | |
| `--json` | the figures as JSON | |
| `--cache DIR` | cache folder | `build/ring` |

It prints the least and greatest frequency of each view with their points, the four margins
against 10 to 36 MHz, the tt frequencies against 16 to 24 MHz, the start-up margin at the point of
least gain and the current with a 15 µA buffer allowance at the point where it is greatest
against 150 µA. The JSON holds the keys of the sizing's `window` record (`schematic`,
`extracted`, `least_gain`, `greatest_current`, `misses`) and every point's figures (`points`).
A window that misses, a start-up margin under 1.3, a current over 150 µA or a point that does not
start or sustain is printed with its point and figure, and the command exits with 1. A file that
is missing, garbled or not a ring file, and any point option, stop it with one line and exit 2.

## Sizing

`bobtau ring --stages N --target F --vdd V` sizes a ring of N identical stages so that it runs
at F at tt and 27 °C as built, that is with the wiring allowance on every node. It writes the
ring design file (`ring.yaml`, or `-o FILE`) and prints the table of its choice.

    bobtau ring --stages 3 --target 20MHz --vdd 1.8 -o ring.yaml

| Option | Meaning | Default |
|---|---|---|
| `--stages N` | odd, 3 or more | |
| `--target F` | tt frequency as built, with its unit (`20MHz`) | |
| `--vdd V` | supply of the tt point | |
| `--idd-max I` | current budget at the greatest-current point, buffer allowance included | 150u |
| `--wiring-ff C` | wiring allowance a node in fF, or one a stage with commas between them (as `bobtau wiring` prints it) | 6.7 |
| `--couplings-ff P` | couplings between ring nodes in fF, as `n1-n2=3.96,n2-n3=4.69` (as `bobtau wiring` prints them); with them, `--wiring-ff` leaves them out | none |
| `--segments S` | series segments of each stage's load | 2 |
| `--units U` | parallel MiM units of each stage | 2 |
| `-o FILE` | the design file to write | `ring.yaml` |
| `--json` | the record as JSON | |

The sizing takes these steps:

1. Screening. Each nfet of a list (W/L 1/0.5, 1/1, 1/2, 2/3, 3/4, 4/5 and 5/6 µm) is combined
   with each load of res_xhigh_po of 0.35 µm width and 5, 7, 10.5, 15, 21 and 30 µm in all,
   split into S equal segments on the 5 nm grid. For each pair a secant on the large-signal
   estimate finds the side of the U square MiM units (on a 5 nm grid, from capm.1's 1 µm up to
   the greatest side at which N drawn `bobtau_cs_stage` cells, each with one MiM of the units'
   whole area, stay within 0.01 mm², found by false position on the drawn area) that gives F at
   tt as built. The secants
   of all pairs go in step, and each step is one batch of the estimate. The pair is then estimated at the window's slow end (ss, R and C high,
   -40 °C, 1.62 V, extracted), at its fast end (ff, R and C low, 125 °C, 1.98 V, schematic,
   where the current is also taken) and at the least-gain point (ss, R low, 125 °C, 1.62 V).
2. Choice. A pair is kept if its least gain at the least-gain point is at least 1.3 times the
   nodal model's critical gain there, and if its current with a 15 µA buffer allowance keeps
   the budget. Of those, the pair with the largest worst margin of the two screened ends is
   chosen, and the lower current decides a tie.
3. Correction. A transient of the core as built at tt checks the frequency. Off by more than
   0.5 %, the MiM is corrected by a secant step (the first with the estimate's own slope), three
   transients at most.
4. Window. The estimate is taken at the specification's 99 points (11 corners, -40, 27 and
   125 °C, 1.62, 1.8 and 1.98 V) on the schematic (no wiring and no couplings) and extracted (the
   wiring allowance, the couplings and Magic's MiM overlap of 0.0888 fF/µm²,
   `bobtau:pex:mim_overlap`). Note that wiring measured by `bobtau wiring` already holds that
   overlap, so with measured figures the extracted window counts it twice (3 fF a node at MiM
   units of 4 µm) and reads about 1 % slow: the record of `designs/ring.yaml` puts tt at
   18.68 MHz extracted and 18.85 MHz as built, and the ring ran 18.80 MHz (signoff run at
   935a81c). The as-built tt frequency does not count it twice. It gives the four window
   margins against 10 to 36 MHz, the tt frequencies against 16 to 24 MHz, the start-up margin
   at the point of least gain and the current at the point where it is greatest.
5. Confirmation. Transients at the window's least (extracted) and greatest (schematic) points
   and at the least-gain point (as built) are printed beside the estimate.

The table ends with two tt frequencies. One balances the window's two ends. The other also takes
the tt row's 16 to 24 MHz and gives the largest worst margin of all six. A window that misses,
a start-up margin under 1.3 or a current over the budget is printed plainly, the file is still
written, and the command exits with 3. A target that no pair reaches (a MiM below capm.1 with
every resistor tried, or more area than 0.01 mm²), an even or too small N and a garbled option
stop with one line, exit 2 and write nothing. Where no pair starts at a point, the command says
"does not start at POINT" and exits with 1.

The written file holds the stages with the wiring allowance as `wiring_ff` and the couplings as
`couplings_ff`, so `--check` on it gives the sizing's tt estimate, and the record of the sizing under `sizing`. Its first line
names the command that wrote it. The launches, and the drawings that bound each pair's area, run
up to one a core; the estimate itself runs in one process, and ngspice runs one thread a launch.

## Ring circuit

With `enable`, `start` and `buffer` in the file, `bobtau layout` writes the ring's schematic
netlist (`cells/bobtau_ring.spice`, ports VDD VSS EN OUT) and draws the ring (below). Each stage's segments
and units are instances of their own, and the resistor array's two dummies (XRD1, XRD2) have
every terminal on VSS. The estimates of `--check` and the sizing take the headers, the start
devices and the buffer's first inverter from the file (above).

| Part | Devices | Sizes in `designs/ring.yaml` (W/L µm) |
|---|---|---|
| enable | an inverter from EN to ENB, and one pfet header a stage from VDD to the top of the stage's resistor, gate ENB | inverter 0.42/0.15 and 0.84/0.15, header 4/0.15 |
| start | an nfet from n1 to VSS, gate ENB, and a pfet XMSk from VDD to each even node (n2 in a ring of three, n2 and n4 in one of five), gate EN | 0.42/0.15 each |
| buffer | an inverter from n2, a NAND of its output and EN, and an inverter to OUT | first 0.42/4 and 1.26/1, NAND 0.84/0.15, last 1/0.15 and 2/0.15 |

With EN low the headers are off, n1 is held low and every even node high, each odd node from n3
on is pulled low by its own nfet, and OUT is low, so no node floats, no gate sits at mid-rail
and no DC path is left. A ring of five with the pull-up on n2 alone left n4 floating: ngspice
stopped its extracted transient at tt with a time step too small before EN rose, and a `.op` of
its schematic put n5 at 28 V. `tests/test_ring_circuit.py` holds every node of the five-stage
schematic at its rail with EN low. With EN high the start devices turn off and n1 charges at
once. The buffer taps n2, which starts high, so OUT's first edge follows the ring's first
transition (24.596 ns after EN at tt, tran_first_edge_tt in the whole run at 02ebbd5). Its first
inverter is long to keep the crowbar current of the slow RC edge small, and its threshold sits
high on the node's swing because the node spends longer above mid-swing than below it. In
working transients at 279ac65 this put the duty at 50.0 % at tt, and the headers and buffer
slowed the ring by about 3 % against its core. The sizes are fixed in `bobtau/sizing.py` and
written by `bobtau ring --target`.

## Layout

`bobtau/layout/ring.py` draws `bobtau_ring` from the ring file, and `bobtau layout designs/ring.yaml
-o build/` writes it to `build/gds/bobtau_ring.gds`. From the top:

| Band | Contents |
|---|---|
| VDD rail | met1 across the top edge, labelled VDD |
| pfets | a header a stage, the enable inverter's pfet, the start pull-ups and the four buffer pfets in one row (`devices.pfet_row`), in one n-well over one n-tap on VDD, every source tied to the tap |
| channel | 4.6 µm for the routes |
| arrays | `bobtau_res_array` beside `bobtau_mim_array` (`doc/arrays.md`), the resistor heads on the router's tracks |
| channel | 4.6 µm for the routes |
| nfets | the ring nfets, the start pull-down, the enable inverter's nfet and the buffer's four nfets in one row inside one p-tap guard ring on VSS (`devices.nfet_row`), every source but the NAND's series nfet tied to the ring |
| VSS rail | met1 across the bottom edge, labelled VSS |

EN and OUT are met2 pads labelled at the left and right edges, half way up. Every connection
between the blocks and the rails, 2N + 8 nets (fourteen for three stages), is drawn by the
router (`doc/stage.md`); the other metal of the blocks, and the area of the MiM units on met1 and
met2, are its obstructions. The nets are routed in this order: n2 (which the buffer taps), n1,
n3 to nN, the enable and buffer nets, the header rails r1 to rN, and VSS and VDD last. The ring routes in the router's first pass, with no rip-up
(`tests/test_ring_layout.py`). The guard-ring check of `checks.py` passes on the ring's GDS in the
same tests. The NAND's upper nfet has neither its source nor its drain on VSS; the check reaches
the ring from it through the stack's series node x2, a net that only nfet sources and drains
reach, and through no net that a gate or a label also reaches.

![bobtau_ring as drawn at 935a81c](ring_layout.png)

The picture was made by `python tools/render.py build/gds/bobtau_ring.gds doc/ring_layout.png 800`
at fa34105, where the ring is drawn as at 935a81c, in the kit's KLayout layer colours. The ring
takes 36.41 × 50.63 µm (1843.3 µm²).

### Stage counts

The layout draws a ring of any odd stage count. The pfet row holds a header a stage and a start
pull-up for every even node, and the nfet row a ring nfet a stage. The resistor array holds
2 + S·N segments in one row and the MiM array U·N units in two rows (`doc/arrays.md`). The
routing order is generated from N. The MiM array's VSS strip lies between stage 1's met2 column and the units, where a pad
of the router joins it and keeps its spacing only within a window of 125 nm of the 460 nm pitch,
so the array is moved west by the least shift that puts a track in that window. The three-stage
default needs no shift and is drawn as before, byte for byte. Without the shift the five-stage
ring stops with the strip walled in, which `tests/test_ring_layout.py` keeps as a case.

| Design | Stages | Sizes a stage | Area | Result |
|---|---|---|---|---|
| `designs/ring.yaml` | 3 | nfet 5/6 µm, 2 × 0.35 × 3.5 µm, 2 × 4.03 µm MiM | 36.41 × 50.63 µm, 1843.3 µm² | every binding row met, SIGNOFF OPEN for the pending rows (the whole run at 02ebbd5) |
| `tests/cases/ring_five.yaml` | 5 | nfet 4/5 µm, 2 × 0.35 × 3.5 µm, 2 × 2.05 µm MiM | 45.33 × 48.94 µm, 2218.2 µm² | SIGNOFF PASS with `signoff/design.toml` (below) |
| `tests/cases/ring_seven.yaml` | 7 | nfet 2/3 µm, 2 × 0.35 × 7.5 µm, 2 × 1.775 µm MiM | 45.43 × 49.83 µm, 2263.5 µm² | drawn in pytest, not signed off |

The five- and seven-stage files were written by `bobtau ring --stages 5 --target 19.1MHz --vdd
1.8` and `--stages 7` with the same target; the sizing predicts each window met (its record in the
file). The areas are the drawings' bounding boxes, of the five- and seven-stage rings at e672bd3
and of the default at 935a81c. `tests/test_ring_layout.py` draws
both rings, holds their devices to the schematic and runs the guard-ring check, and lays the
five-stage ring out alone into `build/test_ring_five`, where `signoff/design.toml` must pass drc,
lvs and pex on the ring and its two arrays.

The five-stage ring was laid out alone into a fresh clone's `build/ring5` and signed off there
by `bobtau signoff build/ring5` at e672bd3 (3 min 31 s on 8 cores shared with a pytest run): drc, lvs and pex passed on
the ring and both arrays, and every binding row on the extracted ring at the 99 points.

| Row | Limit | Five-stage ring, extracted | Where |
|---|---|---|---|
| freq_tt | 16 to 24 MHz | 16.91 MHz | tt, 27 °C, 1.8 V |
| freq_corners | 10 to 36 MHz | 13.39 to 21.11 MHz | ss, R and C high, -40 °C, 1.62 V; ff, R and C low, 125 °C, 1.98 V |
| start | at most 300 ns | at most 97.53 ns | ss, R and C high, -40 °C, 1.62 V |
| idd_active | at most 150 µA | at most 137.56 µA | ff, R and C low, 125 °C, 1.98 V |
| idd_disabled | at most 50 nA | 1.80 nA | tt, 27 °C |
| area | at most 10,000 µm² | 2218.2 µm² | the bounding box |

The sizing took the default allowance of 6.7 fF a node and predicted 19.01 MHz at tt after
extraction, 12 % above the 16.91 MHz measured. `bobtau wiring` on the same run's extracted
netlist reads 17.17, 21.82, 15.69, 19.03 and 18.91 fF on n1 to n5, 134 to 226 % over the
allowance, as the three-stage ring's first drawing was. A five-stage design meant for use is
sized again with `--wiring-ff 17.2,21.8,15.7,19,18.9` and drawn again; the test case is kept as
the sizing first wrote it. Its duty lies from 43.91 to 56.27 % (a stretch row).

The study `doc/studies/ring_stage_counts` (run at 6707e3d) drew the sizing's whole screen (seven
nfets, six loads and five MiM sides) at 3, 5 and 7 stages: all 630 rings were drawn. Of 150 hand
sizings drawn at random, 134 were drawn, 8 were refused by the design file's own rules, and 8 by
the router, each with a stage drain or start pull-up drain that has no clear access node on the
router's grid. Seven of them have a stage nfet of two or four fingers of 0.5 µm, and the eighth
a header of two fingers, among stages of other sizes. `tests/cases/ring_walled_drain.yaml` keeps one such
case, which `bobtau layout` refuses with one line (`bobtau:layout:walled_drain`).

A design that the layout can't draw, a route that fails or a size that breaks a rule reaches the
user as one line naming the file and the cause, with exit 2 and nothing written. Each refusal
of `tests/cases/layout_refused.yaml` runs as a subprocess in `tests/test_layout_cli.py`.

## Extracted results

Figures of `signoff run signoff/ring.toml` at 935a81c (eight cores, a fresh clone), on the
extracted ring at the specification's 99 points, beside the sizing's own estimate (its record
in `designs/ring.yaml`) and the predict bench's estimate of the design as drawn in the same run:

| Row | Limit | Extracted | Where | Sizing | Predict bench |
|---|---|---|---|---|---|
| area | at most 10,000 µm² | 1843.3 µm² | the bounding box | | |
| freq_tt | 16 to 24 MHz | 18.803 MHz | tt, 27 °C, 1.8 V | 18.851 MHz as built (+0.26 %) | 18.879 MHz (+0.41 %) |
| freq_corners, least | at least 10 MHz | 14.469 MHz | ss, R and C high, -40 °C, 1.62 V | 14.38 MHz, extracted variant | |
| freq_corners, greatest | at most 36 MHz | 24.274 MHz | ff, R and C low, 125 °C, 1.98 V | 24.08 MHz, extracted variant | |
| start | at most 300 ns | at most 103.49 ns | ss, R and C high, -40 °C, 1.62 V | | |
| idd_active | at most 150 µA | at most 90.13 µA | ff, R and C low, 125 °C, 1.98 V | 95.79 µA with the 15 µA allowance | |
| idd_disabled | at most 50 nA | 1.34 nA | tt, 27 °C | | |
| freq_mismatch (stretch) | at most 0.03 | 0.0105 | tt, sigma over mean of 30 samples | | |
| prediction (stretch) | at most 15 % | 0.30 to 0.49 % | the 11 corners at 27 °C, 1.8 V | | |

The predict bench (`doc/benches.md`) takes the design file with the netlist's own wiring and
couplings, and lands within 0.5 % at every corner. Before the couplings and the periphery entered
the estimate, the sizing predicted the extracted ring of 5725bf0 3.9 to 4.1 % fast at tt and at
both window ends, and that estimate of the design as drawn was 4.7 to 5.2 % fast at the 11
corners (`doc/study.md`). The ring was sized again with the new estimate (below), because the
design of 5725bf0 could no longer reach its target with a MiM above capm.1's 1 µm floor.

Against the ring of 5725bf0, the ring as sized again is centred higher in the tt row and lower
in the window: freq_tt's worst margin grows from +13.8 % to +17.5 %, freq_corners' falls from
+37.5 % to +32.6 % (its fast end, 24.27 MHz against 36), and the sizing's start-up margin is 1.38.
It draws 90.13 against 70.15 µA at the greatest-current point, takes 1843 against 1664 µm², and
its frequency spreads 0.0105 against 0.0077 of the mean over 30 mismatch samples. Its MiM is about
a quarter of each node, so the MiM ×4 fault now pulls tt to 15.61 MHz, where freq_tt catches it
(the same run).

## Wiring

`bobtau wiring NETLIST DESIGN` reads the ring's extracted netlist and prints each ring node's
capacitance beyond its devices beside its stage's `wiring_ff`, and each coupling between two ring
nodes beside the file's `couplings_ff`. Where the file holds couplings, each node is compared
without its couplings to the other ring nodes; where it holds none, every coupling counts on both
of its nodes, as before. The command exits with 1 where a node or a coupling differs from the file
by more than 20 %, and prints the `--wiring-ff` and `--couplings-ff` lists to size again with.

    bobtau wiring build/signoff/ring/netlists/bobtau_ring.spice designs/ring.yaml

The first drawing of the ring (the CI run at 8624d1f, every allowance 6.7 fF) measured 14.03,
21.19 and 15.64 fF on n1, n2 and n3. The ring of 5725bf0, sized again with those figures, measured
13.96, 19.25 and 12.77 fF, of which 5.19, 7.47 and 3.89 fF were couplings to the other ring nodes.
With the new estimate the ring was sized for 18.86 MHz (the tt frequency of largest worst margin
in the first sizing with that estimate) with those figures, the couplings apart. The chosen loads
changed from 10.5 to 7 µm and the MiM units from 1.565 to 4.22 µm, so the wiring was measured
again on a drawing of that ring (`signoff run signoff/design.toml --only pex`) and the ring sized
once more, with units of 4.03 µm. Measured on that drawing (the signoff run at 935a81c):

| Node or pair | Extracted | In the file | Difference |
|---|---|---|---|
| n1 | 13.08 fF | 13.5 fF | -3.2 % |
| n2 | 14.64 fF | 14.7 fF | -0.4 % |
| n3 | 13.95 fF | 14 fF | -0.4 % |
| n1-n2 | 3.96 fF | 4.27 fF | -7.2 % |
| n1-n3 | 1.73 fF | 1.75 fF | -1.0 % |
| n2-n3 | 4.69 fF | 4.67 fF | +0.4 % |

Each node holds about 10.8 fF to VSS, of which about 3 fF is Magic's count of the met4-over-met3
overlap over the MiM units (`bobtau:pex:mim_overlap`). The stretch row duty is missed at 24 of the
99 points (39.56 to 58.31 %, `bobtau:stretch:duty`, `doc/study.md`).

One ngspice transient of the extracted ring at tt, 27 °C and 1.8 V (the tran bench's deck) took
4.65 s on one core at 5725bf0, and `signoff sim` of that point 5.66 s in all; the schematic's took
3.76 s at 8624d1f.
