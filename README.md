# bobtau

bobtau sizes, draws and proves wake-up clocks for duty-cycled sensor front ends on SKY130. The
clock is a ring of resistor-loaded common-source stages. It is sized from the exact
common-source transfer function rather than the Miller shortcut, drawn by bobtau's own layout
generator (klayout.db), and signed off after extraction over corners and mismatch. What is not
yet built or met is listed in `signoff/pending`, each row with its reason.

## Two commands

    make ring    # sets up what is missing (.venv), draws every cell of designs/ into build/, then bobtau signoff build
    make test    # the same set-up, then the tests, the views, signoff run signoff/ring.toml, the datasheet's check and the model's; prints signoff/pending

`.ci/run` installs what CI needs (apt packages too) and calls `make test`.

## A ring of your own

Size a ring, lay it out into a fresh folder inside the project and sign it off:

    .venv/bin/bobtau ring --stages 5 --target 19.1MHz --vdd 1.8 -o ring5.yaml
    .venv/bin/bobtau layout ring5.yaml -o build/ring5
    .venv/bin/bobtau signoff build/ring5
    .venv/bin/bobtau wiring build/signoff/design/netlists/bobtau_ring.spice ring5.yaml

`bobtau layout` writes the ring (`bobtau_ring`) and its two arrays into `build/ring5/gds/` and
`build/ring5/cells/`, and the ring's LEF abstract and xschem symbol into `build/ring5/lef/` and
`build/ring5/xschem/`. `bobtau signoff` judges exactly those three cells against
the locked specification (`signoff/design.toml`: drc, lvs and pex of each, the ring's LEF, and
every row on the extracted ring). `bobtau wiring` then compares each ring node's extracted wiring and each coupling between ring nodes with the
sizing's figures and prints the `--wiring-ff` and `--couplings-ff` figures to size again with. The layout draws
rings of any odd stage count that the sizing writes (`doc/ring.md`). The file must name its cell
`bobtau_ring`, which the specification's rows name. These commands on the five-stage ring of
`tests/cases/ring_five.yaml` gave SIGNOFF PASS at e672bd3, 2218.2 µm² and 16.91 MHz at tt, with
every node's wiring well over the allowance of 6.7 fF (`doc/ring.md`).

## Tools this project needs

- `signoff`, the machine's sign-off command. It judges DRC (the kit's KLayout deck and Magic's
  full rules), LVS (Magic and netgen), extraction and the specification. **Only a last line of
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that failed is on the
  pending list, and it is not a sign-off.
- Magic, netgen, KLayout and ngspice 45 on the PATH, and the SKY130 kit (sky130A) under
  `$PDK_ROOT`. The tests also run xschem 3.4.7, which netlists the testbenches, and OpenROAD,
  which reads the LEF abstracts. OpenVAF compiles the Verilog-A model for ngspice.
- Python 3.11 or newer. `make setup` puts bobtau and its Python dependencies (numpy, scipy,
  sympy, klayout, spicelib, quantiphy, pyyaml, matplotlib, and pytest and docutils for the tests) in
  `.venv`, at the versions pinned in `constraints.txt`.

## Commands

| Command | What it does |
|---|---|
| `bobtau cs --gm 2m --rd 25k --rs 10k --cgs 40f --cgd 8f --cl 100f` | the exact common-source transfer function: A, B, the right-half-plane zero, both poles, the estimate -1/A and the Miller poles, in rad/s and Hz (`--cdb`, `--gds`, `--json`); see `doc/cs.md` |
| `bobtau op --dev nfet_01v8 --w 2 --l 0.15 --id 25u --corner ss` | the bias (VGS for the asked ID) and gm, gds, Cgs, Cgd, Cdb as an AC run sees them at the terminals, for nfet_01v8 and pfet_01v8, in one ngspice launch (`--temp -40,27,125`, `--vds`, `--nf`, `--json`), cached in `build/op/`; see `doc/op.md` |
| `bobtau ring --stages 3 --target 20MHz --vdd 1.8` | sizes the nfet, the res_xhigh_po load (two series segments a stage) and the MiM (two parallel units a stage) of each stage for a tt frequency as built, checks the start-up margin and the current, predicts the window over the specification's 99 points on the schematic and extracted, confirms it with ngspice transients and writes `ring.yaml` (`-o`, `--idd-max`, `--wiring-ff`, `--couplings-ff`, `--segments`, `--units`, `--json`); see `doc/ring.md` and `doc/arrays.md` |
| `bobtau ring --window designs/ring.yaml` | a ring design file's window as the sizing predicts it: the large-signal estimate at the specification's 99 points on the schematic and extracted, the four margins, the tt frequencies, the start-up margin at the least-gain point and the current at the greatest-current point; exits with 1 where it misses (`--json`, `--cache`); see `doc/ring.md` |
| `bobtau ring --check tests/cases/ring_first.yaml` | a ring design file at one point (`--corner`, `--temp`, `--vdd`): each stage's operating point, the start-up root by the chain of common-source stages and by the nodal model, the steady frequency by the describing function and by a large-signal model, the start-up margin and the supply current, from one ngspice launch (`--json`), cached in `build/ring/`; see `doc/ring.md` and `doc/study.md` |
| `bobtau layout designs/*.yaml -o build/` | draws each cell's GDS (`build/gds/CELL.gds`) and writes its schematic netlist from the same yaml (`build/cells/CELL.spice`); a ring file of any odd stage count gives the ring (`doc/ring.md`) and its two common-centroid arrays, each array checked before it is written (`doc/arrays.md`); the ring and the stage also get their xschem symbol (`build/xschem/CELL.sym`) and LEF abstract (`build/lef/CELL.lef`), see `doc/views.md`; a design that can't be drawn gets one line naming the file and the cause, exit 2, and nothing written |
| `bobtau datasheet build/signoff/ring -o doc/datasheet.md` | the datasheet of the ring from a signoff run folder: pins, every row of the specification with its least, tt and greatest value, the point of its worst value and its margin, plots in `doc/datasheet/`, the area, the layout and the run; `--check doc/datasheet.md` instead compares the committed table with the run (0.5 %) and exits with 1 where it differs; see `doc/views.md` |
| `bobtau veriloga build/signoff/ring -o models/bobtau_ring.va` | the ring's Verilog-A model from a signoff run folder: frequency, first-edge delay, start, active current and duty fitted as quadratics in supply and temperature to tran's figures at the 9 typical points, each fit's greatest residual printed; `--compare` instead holds the model's figures within 3 % of tran's in a folder where `signoff sim ... tran veriloga` ran both, and exits with 1 where one differs; see `doc/views.md` |
| `bobtau wiring build/signoff/ring/netlists/bobtau_ring.spice designs/ring.yaml` | each ring node's extracted wiring beside its stage's `wiring_ff`, and each coupling between two ring nodes beside the file's `couplings_ff` (where the file holds couplings, each node's wiring is compared without them); exits with 1 where one differs by more than 20 % and prints the `--wiring-ff` and `--couplings-ff` lists to size again with (`--json`); see `doc/ring.md` |
| `bobtau signoff DIR` | `signoff run signoff/design.toml -D build=DIR`, by exec; DIR must be a relative folder inside the project that holds a ring laid out by `bobtau layout` (the ring and its two arrays) |
| `python -m bobtau.layout.checks GDS NET` | the guard-ring check: every nfet inside a closed p-tap loop on NET |

`bobtau/kit.py` gives the kit's own values of res_xhigh_po, R(w, l, process, res, T) with the
model card's temperature coefficients, and of cap_mim_m3_1, C(w, l, cap). Its tests hold it to
ngspice at every resistor width and passive corner. `kit.correct_resistors` rewrites the
resistors of a netlist so that ngspice, which drops the body's temperature coefficient, reads
those values at the run's temperature (held to them at -40, 25 and 125 °C).

`benches/stage_ac.py` is the stage's AC bench in the sign-off: on the extracted stage it fits p1
and p2 to an ngspice sweep (`bobtau/fit.py`) and prints them beside bobtau's exact model (see
`doc/stage.md`). `signoff sim signoff/ring.toml stage_ac --corner tt --schematic` runs it on the
schematic. `benches/tran.py` and `benches/off.py` are the ring's benches: OUT's frequency, start,
first edge, current and duty from EN rising, and the current with EN low (see `doc/benches.md`).
`benches/veriloga.py` measures the compiled Verilog-A model the same way as tran.

## Pinned versions

`pyproject.toml` gives lower bounds only. `constraints.txt` pins every package in `.venv` at the
version that `.ci/run` was last green with, and `make setup` installs with it. To refresh it,
install the newest versions into a new `.venv` and write them out:

    rm -rf .venv && /usr/bin/python3 -m venv .venv
    .venv/bin/python -m pip install -e ".[test]"
    (head -n 1 constraints.txt; .venv/bin/python -m pip freeze --exclude-editable) > constraints.new
    mv constraints.new constraints.txt

Then run `bash .ci/run` on a fresh clone that holds the new file, and commit it only if CI
exits 0. `tests/test_constraints.py` fails when an installed version differs from its pin.

## Timings

The tests bound work by counts (modules loaded, grid nodes expanded, ngspice launches), never by
time. `make bench` times the steps on the machine it runs on: `bobtau cs` start-up, `bobtau op`
and `bobtau ring --check` with a cold and a warm cache, the stage's routing, the router's dense
set (`doc/stage.md`) in one pass and negotiated, and `make views`, each over several runs, and prints the least, median and greatest time of each. It also times the
large-signal estimate of the default design's schematic core at the specification's 99 points
(with nothing cached, with the nfet tables cached and with everything cached) against the 99
ngspice transients it stands for, and prints each ratio. It writes only into a temporary folder,
and nothing gates on it. It is for comparing one change with the next on the same machine; run
it under `taskset -c N` for the one-core figures.

One ngspice transient of the extracted ring at tt takes 4.65 s on one core (`doc/ring.md`).
`bash .ci/run` on a fresh clone held to 2 cores took 19 min 34 s at c65c32d (pytest 150 s, the spec
runs 390 s, the faults 591 s), against a budget of 45 min.

## Default design

`designs/ring.yaml` is the default ring, written by `bobtau ring --stages 3 --target 18.86MHz
--vdd 1.8 --wiring-ff 13.5,14.7,14 --couplings-ff n1-n2=4.27,n1-n3=1.75,n2-n3=4.67 -o
designs/ring.yaml`: nfet 5/6 µm, two segments of 0.35 × 3.5 µm and two MiM units of 4.03 ×
4.03 µm a stage. 18.86 MHz is the tt frequency as built at which the worst of the window's and
the tt row's margins was largest in the first sizing with the estimate that takes the couplings
and the periphery, and the file's own record now puts it at 18.69 MHz (`centred_hz`, worst
margin +15.8 %). The wiring and coupling figures are those that `bobtau wiring` measured on a
drawing of the ring sized one step before, with MiM units of 4 µm (`doc/ring.md`). `bobtau
layout` writes the ring's schematic and draws the ring and its two arrays from it.

## State

Nothing is signed off yet, and the verdict is `SIGNOFF OPEN` while `signoff/pending` holds rows.
The cells that pass drc, lvs and pex so far are `bobtau_nfet_gr` (an nfet_01v8 of 2 fingers of
1 / 0.5 µm in a p-tap guard ring), `bobtau_pfet_nw` (a pfet_01v8 of the same size in its n-well
with an n-tap), `bobtau_res_xhp` (a res_xhigh_po of 0.35 × 10.5 µm in a
p-tap guard ring), `bobtau_mim` (an 11 × 11 µm cap_mim_m3_1), `bobtau_cs_stage` (a
common-source stage of the ring's topology, wired by bobtau's met1/met2 router, at sizes of its
own from `designs/cs_stage.yaml` that are not the ring's: nfet 1/0.5 µm, one 0.35 × 10.5 µm load
and one 11 × 11 µm MiM), and the ring's two common-centroid
arrays, `bobtau_res_array` and `bobtau_mim_array`. Their figures are in `doc/primitives.md`,
`doc/stage.md` and `doc/arrays.md`. The ring `bobtau_ring` (ports VDD VSS EN OUT; three stages
with pfet headers, the defined start and a buffer gated by EN) is drawn whole from
`designs/ring.yaml` in 1843 µm² and passes drc, lvs and pex, and every binding row passes on its
extraction at the specification's 99 points (`doc/ring.md`, the signoff run at 935a81c).
bobtau's estimate of the ring as drawn lies within 0.5 % of the extracted transient at the 11
corners (the predict bench). The
ring and the stage have an xschem symbol and a LEF abstract. `doc/datasheet.md` gives the
ring's figures, and `models/bobtau_ring.va` is its Verilog-A model, written from whole signoff
runs of the ring as it is drawn now. The goals of every signoff run hold the compiled model to
tran at tt (`doc/views.md`). What is still open, the duty cycle among it, is on the pending list. The findings of the design reviews, with their severity and what covers
each, are in `doc/design_review.rst`. Studies are in `doc/studies/`, each with its decks and
the run that made its figures.
