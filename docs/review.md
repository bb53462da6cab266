# Review table

The project's own record of the design review of the plan (the shared `design-review.md`,
findings R1 to R13) and of the second review (issue 7): for each finding, the test or run that
covers it, or the step of the order of work (architecture section 11) that will, and its status.
"Covered" is written only where that test or run exists in this repository and passes in CI;
everything else is open and has its row in `signoff/pending`.

## Design review of the plan (R1 to R13)

| # | Finding | Test or run that covers it | Status |
|---|---|---|---|
| R1 | res_xhigh_po valued as sheet resistance × squares (77.2 kΩ, not 60 kΩ); MiM by Ca·(w + dw)(l + dw) | `kit.py` tests against ngspice `.op` within 1 % at the five widths and every corner (step 1b, issue 3) | open: not built (`bobtau:kit`) |
| R2 | ngspice drops the res_xhigh_po temperature coefficient | a test recording the flat reading (step 1b); tests of the tran bench's correction (step 7) | open: not built (`bobtau:kit`, `*:spec:freq_corners`); the decaying-ring study (`docs/studies/decaying_ring`) applies the kit's coefficient by length and records the flat reading at ss, resistor low: 65.615 kΩ at 25 °C, 65.581 kΩ at 125 °C (`op_res.sp`, run 2026-12-25) |
| R3 | `op` read capacitances from the BSIM4 instance | test holding `op` to an AC run within 2 %, nfet and pfet (step 3) | open: not built (`bobtau:op`) |
| R4 | views of one design, layout of another | `bobtau layout` is the only writer of views and writes the GDS and the schematic netlist of each cell from one yaml into the build folder; `signoff/ring.cells.toml` takes both from `$build`, shared by `ring.toml` and `design.toml`. The test that sizes a second ring and signs it off through `design.toml` comes with step 9 | partly built: the structure is in place and `tests/test_layout_cli.py` holds the written views; the step-9 test is open (`bobtau:ring`) |
| R5 | CI built only the ring | `make views` draws every `designs/*.yaml`; `make test` calls it before `signoff run signoff/ring.toml`, whose drc, lvs and pex pass for every listed cell | covered for the cells built so far: CI (`bash .ci/run` on a fresh clone at commit 01fbddb, 2026-12-25) shows drc, lvs and pex passed for `bobtau_nfet_gr` |
| R6 | the MiM ×4 fault voids its runs | tran on the faulted schematic at tt printing a frequency under 16 MHz (step 7); the faults check (step 9) | open: not built (`bobtau:fault:mim_x4_*`) |
| R7 | fault copies reach back into the original | `bobtau signoff` refuses an absolute folder, one outside the project and the project's root: `tests/test_layout_cli.py::test_signoff_refuses_folders_outside_the_project`; the Cgd fault's `python -m pytest` and its `bobtau.__file__` assertion come with step 2 | partly covered: the refusal is tested; the Cgd part is open (`bobtau:fault:cgd_sense`) |
| R8 | start-up margin judged at the easiest corner | tests of `bobtau ring`: N = 4 refused, too little gain at the hot corner reported (step 6). The decaying-ring study adds that the critical gain per stage is about 1.97 rather than 2 for this stage (`lin.sp`, 2026-12-25): the margin is to be taken against the ring model's own root, not against 2 | open: not built (`bobtau:ring`) |
| R9 | SPICE prefixes read 20MHz as 20 mHz; zeros crash | tests of `quantities.py` and `bobtau cs` (step 2) | open: not built (`bobtau:cs`) |
| R10 | issues larger than three hours | the issues themselves | step 1a (issue 2), with the study of issue 7's first case, fitted in one session of under an hour on 2026-12-25 |
| R11 | CI time had no sum and no margin | `.ci/run` prints its own length on its last line; the ring-circuit step measures one transient | in place: `bash .ci/run` on a fresh clone at commit 01fbddb, held to 2 cores with taskset, took 38 s on 2026-12-25 (budget at this step: 15 min); the transient budget is open (step 7) |
| R12 | each ngspice launch pays about 5 s | pytest's launch count printed by the test run; `bobtau op` one launch a call (step 3) | open: no test launches ngspice yet (`bobtau:op`) |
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
