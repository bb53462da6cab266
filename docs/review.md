# Review table

The project's own record of the design review of the plan (the shared `design-review.md`,
findings R1 to R13) and of the second review (issue 7): for each finding, the test or run that
covers it, or the step of the order of work (architecture section 11) that will, and its status.
"Covered" is written only where that test or run exists in this repository and passes in CI;
everything else is open and has its row in `signoff/pending`.

## Design review of the plan (R1 to R13)

| # | Finding | Test or run that covers it | Status |
|---|---|---|---|
| R1 | res_xhigh_po valued as sheet resistance × squares (77.2 kΩ, not 60 kΩ); MiM by Ca·(w + dw)(l + dw) | `bobtau/kit.py` computes R(w, l, process, res, T) and C(w, l, cap) from the kit's equations with the corner parameters read from its parameter files; `tests/test_kit.py::test_kit_reads_as_ngspice_at_every_width_and_passive_corner` holds it to ngspice `.op` within 1 % at the five widths (two lengths each) and three MiM sizes, at tt typical, ss low and ff high, one launch a corner | covered: CI (`bash .ci/run` on a fresh clone at commit e788c81, 2026-12-25); kit.py and ngspice agree within 0.0001 %, 0.35 × 10.5 µm at 77.23 kΩ and 11 × 11 µm at 248.65 fF typical (`docs/primitives.md`, run D). Sizing from it is open (`bobtau:ring`) |
| R2 | ngspice drops the res_xhigh_po temperature coefficient | `tests/test_kit.py::test_ngspice_reads_res_xhigh_po_flat_over_temperature` records the flat reading and fails if ngspice starts applying the body's coefficient; kit.py's R(T) applies the card's tc1 and tc2; tests of the benches' correction (steps 4b and 7) | partly covered: the record passes in CI at commit e788c81. ngspice reads 0.35 × 10.5 µm at 77.23, 77.23 and 77.20 kΩ at -40, 27 and 125 °C, where the card states 90.47 and 60.25 kΩ at the two ends; a plain resistor given the body's coefficients in the same launch moves as stated. The small movement left is the heads', whose coefficients ngspice does apply. The benches' correction is open (`*:spec:freq_corners`, `bobtau:stretch:stage_p1`). The decaying-ring study (`docs/studies/decaying_ring`) applies the kit's coefficient by length and records the flat reading at ss, resistor low: 65.615 kΩ at 25 °C, 65.581 kΩ at 125 °C (`op_res.sp`, run 2026-12-25) |
| R3 | `op` read capacitances from the BSIM4 instance | `bobtau op` measures gm, gds, Cgg, Cgd and Cdd with an AC run at the bias and gives Cgs = Cgg - Cgd, Cdb = Cdd - Cgd; `tests/test_op.py::test_op_figures_equal_the_ac_run_of_their_definition` holds them within 2 % to a deck written apart (one instance a measurement, 100 kHz, gm and gds as DC differences), for the nfet and the pfet at ss, 27 °C, W 2 µm, L 0.15 µm, 25 µA, 0.9 V, and records the instance values beside them | covered: the test passes at commit 93f0129 (`pytest`, 2026-12-25); the largest difference is 2.0e-4 %. The nfet instance gives cgd = 1.171 aF and cgs = -1.041 fF where the terminals see Cgd = 474.6 aF and Cgs = 1.918 fF (`docs/op.md`) |
| R4 | views of one design, layout of another | `bobtau layout` is the only writer of views and writes the GDS and the schematic netlist of each cell from one yaml into the build folder; `signoff/ring.cells.toml` takes both from `$build`, shared by `ring.toml` and `design.toml`. The test that sizes a second ring and signs it off through `design.toml` comes with step 9 | partly built: the structure is in place and `tests/test_layout_cli.py` holds the written views; the step-9 test is open (`bobtau:ring`) |
| R5 | CI built only the ring | `make views` draws every `designs/*.yaml`; `make test` calls it before `signoff run signoff/ring.toml`, whose drc, lvs and pex pass for every listed cell | covered for the cells built so far: CI (`bash .ci/run` on a fresh clone at commit e788c81, 2026-12-25) shows drc, lvs and pex passed for `bobtau_nfet_gr`, `bobtau_res_xhp` and `bobtau_mim` |
| R6 | the MiM ×4 fault voids its runs | tran on the faulted schematic at tt printing a frequency under 16 MHz (step 7); the faults check (step 9) | open: not built (`bobtau:fault:mim_x4_*`) |
| R7 | fault copies reach back into the original | `bobtau signoff` refuses an absolute folder, one outside the project and the project's root: `tests/test_layout_cli.py::test_signoff_refuses_folders_outside_the_project`. The Cgd fault (`[[fault]]` `cgd_sense` in `signoff/ring.toml`) runs `.venv/bin/python -m pytest` from the copy's root, and `tests/test_cs_zero.py` first asserts that `bobtau.__file__` lies below the working folder | covered for the Cgd fault: signoff's faults check at commit 2850786 (`signoff run signoff/ring.toml --only faults`, 2026-12-25) printed "pass cgd_sense: the command exited with 1 and printed 'the zero gm/Cgd lies in the left half-plane'"; CI runs it in every `make test`. The fault builds of the VDD bridge come with the stage (`bobtau:fault:stage_vdd_short`) |
| R8 | start-up margin judged at the easiest corner | tests of `bobtau ring`: N = 4 refused, too little gain at the hot corner reported (step 6). The decaying-ring study adds that the critical gain per stage is about 1.97 rather than 2 for this stage (`lin.sp`, 2026-12-25): the margin is to be taken against the ring model's own root, not against 2 | open: not built (`bobtau:ring`) |
| R9 | SPICE prefixes read 20MHz as 20 mHz; zeros crash | `bobtau/quantities.py` reads case-sensitive SI prefixes (`meg` as M) and refuses a wrong unit, a garbled, non-finite or wrongly signed value: `tests/test_quantities.py` on the cases of `tests/cases/quantities.yaml`. `bobtau cs` refuses a non-positive gm, RD or RS with one line, prints `none` for the zero at `--cgd 0` and for the second pole at `--cgs 0 --cl 0`, and refuses figures out of floating-point range: `tests/test_cs.py` on `tests/cases/cs_refused.yaml` | covered: the tests pass at commit 2850786 (`pytest`, 2026-12-25). Two more misreadings were found and are refused or handled: quantiphy reads the k of `2.5e3k` as a unit (2500 instead of 2.5e6), and a value under the smallest double (`1e-400`) would have read as zero |
| R10 | issues larger than three hours | the issues themselves | step 1a (issue 2), with the study of issue 7's first case, fitted in one session of under an hour on 2026-12-25 |
| R11 | CI time had no sum and no margin | `.ci/run` prints its own length on its last line; the ring-circuit step measures one transient | in place: `bash .ci/run` on a fresh clone at commit 01fbddb, held to 2 cores with taskset, took 38 s on 2026-12-25 (budget at this step: 15 min); the transient budget is open (step 7) |
| R12 | each ngspice launch pays about 5 s | `tests/conftest.py` prints pytest's ngspice launch count and fails the session above 40; `bobtau op` finds the bias, runs its AC points and loops its temperatures in one launch (`--verbose` prints the count), and serves a repeated request from `build/op` with none | covered: `tests/test_op.py` asserts one launch a call and none from the cache; the op and runner tests make 8 launches, and the whole of pytest made 16 at commit 93f0129. With `set ng_nomodcheck` in the run folder's `.spiceinit`, as the sign-off uses it, four launches that load the kit took 0.78 s in all here (run D of `docs/primitives.md`), not 5 s each |
| R13 | datasheet and Verilog-A never met the current run | the Verilog-A bench and `[[goal]]` in `ring.toml`; CI's datasheet comparison (step 10) | open: not built (`bobtau:veriloga`, `bobtau:datasheet`) |

## Second review (issue 7)

Two cases found by reading the plan. Each is written here in brief, with what was run and the rule
that the part takes when it is built.

| # | Case | What was run | Rule for the part | Status |
|---|---|---|---|---|
| 7.1 | The tran bench passes a ring that starts, runs a few cycles and stops: the start state kicks the ring at full size, and the bench takes its figures only over the periods that occur | The study `docs/studies/decaying_ring` (`./run.sh`, 2026-12-25), at ss, resistor low, 125 °C, 1.62 V: a ring with gain 1.952 per stage gives 25 full-swing OUT edges, the last at 641.4 ns of 1300 ns, and would print start 87.4 ns, 19.86 MHz, 39.3 µA, all passing (`tran.sp`, run a_mid). **The case holds.** Two more findings: with a buffer threshold near the ring's equilibrium, OUT keeps toggling on a decaying swing past the stop time (so "edges until the stop time" alone is not enough), and a run may reach its third edge with fewer than two whole periods after it, which the plan leaves undefined (`tran.sp`, runs a_low and c_low) | The tran bench (step 7) takes frequency, duty and current over the last whole OUT periods before the stop time, and prints `freq_mhz = 0` when full-swing OUT edges do not continue to within one period of the stop time, when fewer than two whole periods follow the third edge, or when a ring node's peak-to-peak swing in the last whole period is less than 0.95 of its swing five periods earlier (a node of the top cell, probed by name, so it holds after extraction). `bobtau ring` (step 6) checks the loop gain per stage at every corner against the model's own critical gain | open: not built yet (`bobtau:tran:sustained`) |
| 7.2 | The Verilog-A model's enable-to-first-edge delay is taken from, and checked against, `start_ns`, which runs to the third full-swing edge: a model given 75 ns starts a whole period late, and the goal passes it while failing a correct one | Nothing simulated: neither the tran bench nor the model exists. The case follows from the definitions: the locked `tran.start_ns` runs from EN to the third full-swing edge, and architecture section 7 gives the model a first-edge delay from the datasheet's tt figures. **The case holds for the plan.** | tran (step 7) also prints `first_edge_ns`, EN at vdd/2 to the first full-swing OUT edge; the datasheet carries it; the Verilog-A model (step 10) takes its delay parameter from `first_edge_ns`; its bench prints both its first-edge and its third-edge times, and the goals compare first with first and third with third | open: not built yet (`bobtau:veriloga:first_edge`) |

Issue 7 asked for these entries in `doc/design_review.rst`; they are here, in the project's one
review table (architecture section 8 and the shared design review name `docs/review.md`), so that
the project keeps a single record.
