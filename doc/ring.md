# Ring estimates

`bobtau ring --check FILE` evaluates a ring design file at one point (corner, temperature and
supply) and prints each stage's operating point, two estimates of the start-up root and two of
the steady frequency, the start-up margin and the supply current. It changes nothing and writes
only its cache (`build/ring/`). `bobtau ring --target` sizes a ring and writes its design file
(below). The models are in `bobtau/ring.py` and the sizing in `bobtau/sizing.py`.
`doc/study.md` holds the models against ngspice.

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
| `stages[].res` | `{w_um, l_um}`, one of the kit's res_xhigh_po widths |
| `stages[].mim` | `{w_um, l_um}` of the cap_mim_m3_1 |
| `stages[].wiring_ff` | wiring capacitance from the stage's node to VSS, in fF (0), an allowance of the estimate that no view draws |
| `enable`, `start`, `buffer` | the periphery of the ring circuit (below), all three or none |
| `sizing` | what `bobtau ring --target` found, which `--check` does not read |

A file that can't be read or breaks one of these stops the command with one line naming the
key, and a non-zero exit. `bobtau layout` accepts a ring file and says that the ring is not
drawn yet.

## Operating point and stage figures

One ngspice launch holds the ring's core (the nfets and the res_xhigh_po loads with their lengths
corrected for the temperature by `kit.correct_resistors`) and a copy of each stage's nfet. The
MiMs and the wiring do not move the DC operating point, so they are left out of the launch and
added to each node in bobtau. `.op` finds the ring's own DC equilibrium. Each copy is then biased at its
stage's gate and drain voltages, and two AC runs at 1 MHz drive every copy's gate and then every
copy's drain. The launch fails if a copy's drain current differs from its stage's current by
more than 0.01 % (ngspice prints these currents to six digits), or if ngspice's resistor current differs from kit.py's R by more than 1 %. The
same launch tabulates each distinct nfet's drain current and BSIM4's gate and drain charge on a
40 mV grid from -0.1 to 2.1 V for the large-signal model. The operating point is cached by the
deck's text, and a table by the nfet's size, the process corner and the temperature, which are
all it depends on, so a point whose table is cached skips the sweep.

Each stage's figures are taken at the terminals:

| Figure | Definition |
|---|---|
| gm, gds | real part of the drain current with the gate and with the drain driven |
| Cgg, Cdd | imaginary part of the gate current with the gate driven, of the drain current with the drain driven, over ω |
| Cgd | minus the imaginary part of the gate current with the drain driven, over ω |
| Cdg | minus the imaginary part of the drain current with the gate driven, over ω |
| R | kit.py's R(w, l, corner, T) |
| C node | MiM + wiring + (Cdd - Cgd) of the stage + (Cgg - Cgd) of the next stage |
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
nodal model. The integration uses scipy's LSODA at a relative tolerance of 1e-5. A ring near its
critical gain settles slowly from the full swing of the defined start, so where fewer than 10
whole periods occur or the swing of a node in the last period is below 0.95 of its swing five
periods earlier, the run goes on from where it stopped, four runs of 15 periods at most. After
that the large-signal model fails rather than gives a figure.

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
| `--wiring-ff C` | wiring allowance a node in fF | 6.7 |
| `-o FILE` | the design file to write | `ring.yaml` |
| `--json` | the record as JSON | |

The sizing takes these steps:

1. Screening. Each nfet of a list (W/L 1/0.5, 1/1, 1/2, 2/3, 3/4, 4/5 and 5/6 µm) is combined
   with each res_xhigh_po of 0.35 µm width and 5, 7, 10.5, 15, 21 and 30 µm length. For each
   pair a secant on the large-signal estimate finds the square MiM side (on a 5 nm grid, from
   capm.1's 1 µm up to the side at which N drawn `bobtau_cs_stage` cells fill 0.01 mm²) that
   gives F at tt as built. The pair is then estimated at the window's slow end (ss, R and C high,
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
   125 °C, 1.62, 1.8 and 1.98 V) on the schematic (no wiring) and extracted (the wiring allowance
   and Magic's MiM overlap of 0.0888 fF/µm², `bobtau:pex:mim_overlap`). It gives the four window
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

The written file holds the stages with the wiring allowance as `wiring_ff`, so `--check` on it
gives the sizing's tt estimate, and the record of the sizing under `sizing`. Its first line
names the command that wrote it. The screening and the window run in one process a core, and
ngspice runs one thread a launch.

## Ring circuit

With `enable`, `start` and `buffer` in the file, `bobtau layout` writes the ring's schematic
netlist (`cells/bobtau_ring.spice`, ports VDD VSS EN OUT) and draws no layout yet. The estimates
of `--check` and the sizing take the core alone.

| Part | Devices | Sizes in `designs/ring.yaml` (W/L µm) |
|---|---|---|
| enable | an inverter from EN to ENB, and one pfet header a stage from VDD to the top of the stage's resistor, gate ENB | inverter 0.42/0.15 and 0.84/0.15, header 4/0.15 |
| start | an nfet from n1 to VSS, gate ENB, and a pfet from VDD to n2, gate EN | 0.42/0.15 each |
| buffer | an inverter from n2, a NAND of its output and EN, and an inverter to OUT | first 0.42/4 and 1.26/1, NAND 0.84/0.15, last 1/0.15 and 2/0.15 |

With EN low the headers are off, n1 is held low and n2 high, n3 is pulled low by its own nfet,
and OUT is low, so no gate sits at mid-rail and no DC path is left. With EN high the start
devices turn off and n1 charges at once. The buffer taps n2, which starts high, so OUT's first
edge follows the ring's first transition (21.03 ns after EN at tt, `signoff sim` at dbcc80c). Its first inverter is long to keep the crowbar
current of the slow RC edge small, and its threshold sits high on the node's swing because the
node spends longer above mid-swing than below it. In working transients at 279ac65 this put the
duty at 50.0 % at tt, and the headers and buffer slowed the ring by about 3 % against its core.
The sizes are fixed in `bobtau/sizing.py` and written by `bobtau ring --target`.
