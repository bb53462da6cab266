Design review
=============

The table holds each finding of the design reviews of the plan: R1 to R13 from the first review,
S1 and S2 from the second, T1 to T4 from the review of steps 4a and 4b, U1 to U6 from the
review of steps 5 to 7, V1 to V3 from the review of steps 8 and 9, and W1 to W5 from the review of
steps 10 and 11. Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status. "pytest at" a commit is ``.venv/bin/python
-m pytest -q`` on it. "The study run at" a commit is ``doc/studies/ring_estimates/run.sh`` on it,
and "the window study at" a commit ``doc/studies/ring_window/run.py``. Severity is high where the
block or its sign-off would be wrong or could never pass, and medium where time, cost or a
figure's meaning suffers. A row is called covered only where its test or run is in this repository
and passes in CI. What is open has its key in ``signoff/pending``, named in the status. "CI at
22a8cc4" is ``bash .ci/run`` on a fresh clone of that commit, held to 2 cores, on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - R1
     - res_xhigh_po was valued as sheet resistance times squares. The plan called 0.35 × 10.5 µm
       60 kΩ, where ngspice gives 77.2 kΩ at tt and 27 °C, so a ring sized for 20 MHz would run
       near 15.5 MHz, under freq_tt. The MiM was valued the same way.
     - high
     - ``bobtau/kit.py`` computes R(w, l, process, res, T) and C(w, l, cap) from the kit's
       equations, with the corner parameters read from its parameter files. Sizing is to use it.
     - ``tests/test_kit.py::test_kit_reads_as_ngspice_at_every_width_and_passive_corner`` holds
       kit.py to ngspice ``.op`` within 1 % at the five widths (two lengths each) and three MiM
       sizes, at tt typical, ss low and ff high.
     - Covered. The test passes in CI at 22a8cc4. kit.py and ngspice agree within 0.0001 %, with
       0.35 × 10.5 µm at 77.23 kΩ and 11 × 11 µm at 248.65 fF typical (``doc/primitives.md``,
       run D). ``bobtau ring --target`` takes R and C from kit.py.
   * - R2
     - ngspice drops the res_xhigh_po temperature coefficient. The same resistor reads 77.2 kΩ at
       -40, 27 and 125 °C, so benches on plain decks would judge freq_corners, start and
       idd_active on a flat resistor.
     - high
     - kit.py's R(T) applies the card's tc1 and tc2. The benches are to set each resistor's
       length to its kit value at the run's temperature.
     - ``tests/test_kit.py::test_ngspice_reads_res_xhigh_po_flat_over_temperature`` records the
       flat reading and fails if ngspice starts applying the body's coefficient. The benches'
       correction and its tests come with the stage AC bench and the tran bench.
     - Partly covered. The record passes in CI at 22a8cc4. ngspice reads 0.35 × 10.5 µm at
       77.23, 77.23 and 77.20 kΩ at -40, 27 and 125 °C, where the card states 90.47 and
       60.25 kΩ at the two ends (run of commit e788c81). The small movement left, 0.04 %, is
       not the body's coefficient. The correction ``kit.correct_resistors`` is built, and
       ``tests/test_res_temperature.py`` holds it to kit.py at -40 and 125 °C (0.09 % at the
       most, commit 70503a5). The stage's AC bench and the tran bench use it, and freq_corners
       passes on the extracted ring at the 99 points (signoff run in CI at 8624d1f).
   * - R3
     - ``bobtau op`` read capacitances from the BSIM4 instance. At the example point (ss, W 2 µm,
       L 0.15 µm, 25 µA, 0.9 V) the instance gives a Cgd of about 1 aF where the terminals see
       about 0.5 fF, and its Cgs and Cdb carry transcapacitance signs.
     - high
     - ``bobtau op`` measures gm, gds, Cgg, Cgd and Cdd with an AC run at the bias and gives
       Cgs = Cgg - Cgd and Cdb = Cdd - Cgd.
     - ``tests/test_op.py::test_op_figures_equal_the_ac_run_of_their_definition`` holds the
       figures within 2 % to a deck written apart (one instance a measurement, 100 kHz, gm and
       gds as DC differences), for the nfet and the pfet, and records the instance values.
     - Covered. The test passes in CI at 22a8cc4. The largest difference is 2.0e-4 % (commit
       93f0129). The nfet instance gives cgd = 1.171 aF and cgs = -1.041 fF where the terminals
       see 474.6 aF and 1.918 fF (``doc/op.md``).
   * - R4
     - The views came from one design and the layout from another. With the layout from
       ``build/`` and the schematic and LEF from the committed default, lvs, lef and rebuilt
       would fail for every design but the default.
     - high
     - ``bobtau layout`` is the only writer of views and writes every view of a design into its
       build folder. ``ring.toml`` and ``design.toml`` share the locked limits and one cells
       part, which holds what every ring file draws (the ring and its two arrays); the project's
       primitive cells and the stage are in ``ring.toml`` alone.
     - ``tests/test_layout_cli.py`` holds the written views. A test that sizes a second ring, lays
       it out into another folder and runs ``signoff run signoff/design.toml --only drawn`` on it
       comes with the ring layout.
     - Covered. ``tests/test_arrays.py::test_the_mim_x4_design_passes_drc_and_lvs`` lays out the
       MiM ×4 design alone into ``build/test_arrays_mim_x4`` and runs ``signoff/design.toml``'s
       drc and lvs there, and ``tests/test_ring_layout.py`` does the same with drc, lvs and pex
       for the five-stage ring that ``bobtau ring`` wrote (``tests/cases/ring_five.yaml``). Both
       pass in pytest at e672bd3.
   * - R5
     - CI built only the ring while the library lists every cell, so the checks of the other
       cells would fail on missing files.
     - high
     - ``make views`` draws every ``designs/*.yaml``, and ``make test`` calls it before
       ``signoff run signoff/ring.toml``.
     - CI itself, where drc, lvs and pex run for every listed cell.
     - Covered for the cells built so far. CI at 22a8cc4 shows drc, lvs and pex passed for
       ``bobtau_nfet_gr``, ``bobtau_res_xhp`` and ``bobtau_mim``.
   * - R6
     - The planted MiM ×4 fault voids its runs. Faulted, the ring runs near 7.3 MHz at the
       slowest corner, so a stop time of five of the clean design's periods holds too few
       periods. The measure fails and the run is void, and a void run is no catch.
     - high
     - The stop time follows from the specification (300 ns plus five periods at 5 MHz), and the
       bench prints its figures even when they fail.
     - ``tests/test_ring_circuit.py::test_the_mim_x4_fault_at_tt`` runs the tran bench on the
       faulted schematic at tt. The two ``[[fault]]`` entries in ``signoff/ring.toml`` write the
       faulted ``designs/ring.yaml`` into the copy and draw its views again.
     - Partly covered. The bench prints its figures under the fault, so the runs are not void.
       signoff judges both faults on the extracted ring. On the first drawing freq_tt caught the
       fault at 15.97 MHz (CI run at 8624d1f). Sized again with the measured wiring, the design's
       MiM is a smaller part of each node, and neither row catches it: 17.37 MHz at tt and
       13.64 MHz at ss, R and C high, -40 °C, 1.62 V (signoff run at 5725bf0). Both entries are
       listed with those figures. Over the sizing's candidates, the best that catches the fault
       gives up 2.8 points of worst margin (``doc/study.md``, trade study at 42425e9), and the
       design is kept. On the schematic the fault leaves freq_tt met at 18.92 MHz (the test, a
       listed miss, ``bobtau:mim_x4:schematic_tt``).
   * - R7
     - Fault copies reach back into the original. An editable install would make the Cgd fault's
       copy import the unpatched original, and an absolute build path would draw the VDD bridge
       into the user's real GDS.
     - high
     - Relative paths only. ``bobtau signoff`` refuses absolute folders and folders outside the
       project. The Cgd fault runs ``python -m pytest`` from the copy's root, and the zero test
       first asserts that ``bobtau`` is imported from below the working folder.
     - ``tests/test_layout_cli.py::test_signoff_refuses_folders_outside_the_project``, and the
       ``[[fault]]`` ``cgd_sense`` in ``signoff/ring.toml`` with ``tests/test_cs_zero.py``.
     - Covered. In CI at 22a8cc4 signoff's faults check printed "pass cgd_sense: the command
       exited with 1 and printed 'the zero gm/Cgd lies in the left half-plane'". The stage's
       VDD-bridge fault (``tests/faults/stage_vdd_short.py``) draws into the copy's
       ``build/gds`` by a path relative to the copy's root, and ``signoff run signoff/ring.toml
       --only faults`` at commit 311946b printed "pass stage_vdd_short: caught by
       lvs:bobtau_cs_stage: the ports OUT and VDD are shorted".
   * - R8
     - The start-up margin was judged at the easiest corner. The loop gain per stage is 7.7 at
       ss, R high, -40 °C, 1.62 V, but 4.2 at ss, R low, 125 °C, 1.62 V with the coefficient
       applied, and an even N gives a real latch root.
     - high
     - The margin is checked at the least-gain point over all corners and conditions, for odd
       N ≥ 3 only, and a sizing with no right-half-plane root is reported as not starting.
     - ``tests/test_sizing.py::test_a_ring_too_weak_at_the_least_gain_point_does_not_start`` and
       ``test_the_command_exits_non_zero_where_the_ring_does_not_start``, ``test_requests_that_cannot_be_sized_are_refused``
       (N = 1 and 2), and ``tests/test_ring.py::test_rings_that_are_no_rings_are_refused`` (N = 1, 2 and 4).
     - Covered. The tests pass in pytest at d4ef560. The sizing judges the margin at the least
       gain over the 99 points against the nodal model's critical gain at that point. For
       ``designs/ring.yaml`` the least gain is 2.776 at ss, R low, 125 °C, 1.62 V against a
       critical gain of 1.45 there, 1.91 times (its sizing, recorded in the file).
   * - R9
     - SPICE's prefixes read 20MHz as 20 mHz, and zeros crash. ``--cgd 0``, ``--rs 0`` and
       ``--cgs 0 --cl 0`` pass a check for negative values and then divide by zero.
     - medium
     - ``bobtau/quantities.py`` reads case-sensitive SI prefixes (``meg`` as M) and refuses a
       wrong unit. ``bobtau cs`` refuses a gm, RD or RS that is not above zero, and prints
       ``none`` for a zero or pole that does not exist.
     - ``tests/test_quantities.py`` on ``tests/cases/quantities.yaml``, and ``tests/test_cs.py``
       on ``tests/cases/cs_refused.yaml``.
     - Covered. The tests pass in CI at 22a8cc4. Two more misreadings were found and are
       handled: quantiphy reads the k of ``2.5e3k`` as a unit (2500 rather than 2.5e6), and a
       value below the smallest double (``1e-400``) would have read as zero.
   * - R10
     - The work orders were larger than three hours. The first step held every primitive, a
       wired stage with no router, two DRC decks, LVS, extraction, the repository and CI.
     - medium
     - The order of work was cut into twelve steps, with the primitive cells first and the
       router with the stage.
     - The work orders themselves, each sized to about three hours with its flow runs.
     - In place. Steps 2 and 3 (``bobtau cs`` and ``bobtau op``) each took well under three hours
       on 2026-12-25.
   * - R11
     - CI time had no sum and no margin. On 2 cores the MiM ×4 fault re-runs 99 transients on
       one core, and at 15 s a run the whole CI came to about 60 min.
     - medium
     - A budget of 8 s a transient with its launch, the stop time from the specification, and
       the sum in the budget table (about 41 min on 2 cores).
     - ``.ci/run`` prints its own length on its last line. The ring-circuit step measures one
       transient.
     - In place. CI at 22a8cc4 took 59 s. The transient budget is open, with the ring circuit.
   * - R12
     - Each ngspice launch pays about 5 s to load SKY130, and ``op`` finding VGS over separate
       runs took about 50 s a call.
     - medium
     - ``bobtau op`` solves the bias in one deck, loops its temperatures in one ``.control``
       block and caches its results under ``build/``. Launches are counted.
     - ``tests/conftest.py`` prints pytest's launch count and fails the session above 40.
       ``tests/test_op.py`` asserts one launch a call and none from the cache.
     - Covered. pytest made 16 launches in CI at 22a8cc4. A launch that loads the kit took about
       0.2 s here with ``set ng_nomodcheck``, not 5 s (``doc/primitives.md``, run D).
   * - R13
     - The datasheet and the Verilog-A never met the current run. A change could move the
       extracted tt frequency from 20 to 17 MHz while the shipped model and datasheet kept
       saying 20 MHz.
     - medium
     - The Verilog-A model runs as a sign-off bench at tt with a ``[[goal]]`` against tran in the
       same run, and CI compares the datasheet's tt figures with the run's.
     - The four goals of ``signoff/ring.toml`` on the ``veriloga`` bench, and ``bobtau datasheet
       RUN --check doc/datasheet.md`` in ``make test`` with ``tests/test_datasheet.py``.
     - Covered. ``make test`` runs the datasheet check after ``signoff run``, and it fails where
       a figure of the committed table or of the model's fit points differs from the run by more
       than 0.5 %. Every signoff run runs the compiled model at tt, and its goals fail where the
       model's frequency, first edge or start is more than 2 %, or its current more than 5 %,
       from tran's in the same run. In the whole run at a9808d4 the model was within 0.015 % of
       tran on all four.
   * - S1
     - The tran bench passes a ring that starts and then dies. The defined start kicks the ring
       at full size. At ss, resistor low, 125 °C and 1.62 V a ring with a gain of 1.952 per stage
       gives 25 full-swing OUT edges, the last at 641.4 ns of 1300 ns, and would print start
       87.4 ns, 19.86 MHz and 39.3 µA, all passing (``doc/studies/decaying_ring``, ``./run.sh``,
       2026-12-25, ``tran.sp`` run a_mid).
     - high
     - The tran bench takes its figures over the last whole OUT periods before the stop time. It
       prints ``freq_mhz = 0`` when full-swing OUT edges stop more than a period before the stop
       time, when fewer than two whole periods follow the third edge, or when a ring node's
       peak-to-peak swing in the last whole period is under 0.95 of its swing five periods
       earlier. ``bobtau ring`` checks the loop gain per stage at every corner against its
       model's critical gain.
     - ``tests/test_tran.py``: ``test_the_decaying_ring_of_review_s1``, ``test_the_swing_limit``
       (0.951 and 0.949), ``test_a_clock_that_stops_early`` and
       ``test_two_whole_periods_after_the_third_edge``, on waveforms the tests build.
     - Covered. ``benches/tran.py`` applies the three rules, and the tests pass in pytest at
       279ac65. The default design's least gain is 1.91 times its critical gain (row R8, its
       sizing at 216bc62), and on the schematic every one of the 99 points sustains (signoff run
       at 216bc62).
   * - S2
     - The Verilog-A delay was taken from, and checked against, a third-edge figure.
       ``start_ns`` runs to the third full-swing edge, so a model given 75 ns as its first-edge
       delay starts a whole period late at 20 MHz, and a goal comparing 75 with 75 passes it
       while a correct model fails.
     - medium
     - tran also prints ``first_edge_ns`` (EN at vdd/2 to the first full-swing OUT edge), the
       datasheet carries it and the model takes its delay from it. The goals compare first edge
       with first and third with third.
     - The goals ``model_first_edge_ratio`` and ``model_start_ratio`` on the ``veriloga`` bench,
       and ``tests/test_veriloga_model.py``, which holds the compiled model's first edge and start
       to the datasheet's at the 9 fit points and after EN is toggled.
     - Covered. tran prints ``first_edge_ns``, held to ngspice's own measure within 0.01 ns
       (``tests/test_tran.py::test_the_tran_bench_against_ngspice_meas``). The buffer taps n2,
       which the start holds high, so the first edge is the ring's own first transition and not
       EN passing through the buffer. The model's delay is fitted to ``first_edge_ns`` and its
       start to ``start_ns``. Written from the whole run at a9808d4, its delay is 24.018 ns at tt
       against tran's 24.022 ns, and in that run the model gave 24.023 ns and 79.908 ns against
       tran's 24.022 ns and 79.907 ns, and both goals passed.
   * - T1
     - The router could not reach the MiM plates. The stage's OUT net includes the MiM's top
       plate on met4 and VSS its bottom plate on met3, while the router has met1, via1 and met2
       only, so both nets were unroutable and the stage could never be drawn by the router.
     - high
     - ``bobtau/layout/devices.py`` draws via1, via2 and via3 stacks from the rules. The MiM's top
       plate comes down through a via3 onto a met3 island, kept capm.2b from the bottom plate,
       and through a via2 to a met2 pad. Its bottom plate comes down through a row of via2 to a
       met2 strip. The nfet's and the resistor's terminals are on met1.
     - ``bobtau_cs_stage``, placed and wired by ``bobtau/layout/route.py``, through drc, lvs and
       pex in CI. ``tests/test_stage.py`` checks the via stacks and the island's spacing.
     - Covered. At commit 311946b the stage passed drc, lvs and pex at three sizes in working
       runs (``doc/stage.md``). CI runs it in every ``make test``.
   * - T2
     - The temperature correction misses the extracted resistor. Magic writes
       ``sky130_fd_pr__res_xhigh_po_0p35 l=10.5``, with the width in the name and no ``w=``. A
       correction keyed on the generic name rewrites nothing, and ngspice reads about 77.2 kΩ at
       -40 and 125 °C where the kit states 90.4 and 60.2 kΩ. At tt the miss is only 0.5 %, so CI
       would stay green while the extracted ring is judged on a flat resistor.
     - high
     - ``kit.correct_resistors`` knows both forms and rewrites l only. A line of the family that
       it can't read, a ``w=`` on a fixed-width name, or a netlist without an instance fails.
     - ``tests/test_res_temperature.py::test_extracted_stage_resistor_reads_as_the_kit_at_both_ends``
       draws the stage, extracts it with ``signoff extract``, corrects it and simulates it at
       -40 and 125 °C against kit.py. The stage's AC bench corrects the netlist that signoff
       hands it.
     - Covered. At commit 70503a5 the extracted resistor read 90.40 and 60.20 kΩ against
       kit.py's 90.47 and 60.25 kΩ (``doc/stage.md``).
   * - T3
     - stage_p1 can't tell the exact model from wrong ones. With the bare gate on IN, p1 from the
       Miller, dominant-pole, flipped-Cgd and no-gds models all lie within 10 % of the fit at tt.
     - medium
     - The bench also prints p2, and p1 and p2 of a second copy with a ring node's MiM on IN.
       A test runs the wrong models through the same figures.
     - ``tests/test_stage_ac.py::test_a_wrong_model_misses_a_printed_figure`` on the recorded tt
       sweep ``tests/cases/stage_ac_tt.json``.
     - Covered for three of the four, on the recorded tt sweep. The Miller model misses p2 by
       36 %, the dominant-pole model the ring p1 by 45 % and the flipped-Cgd model p2 by 17 %,
       while the exact model holds every figure within 0.13 % (commit 70503a5). The model without
       gds stays within 9 % on every figure and is a listed miss (``bobtau:stage_ac:no_gds``).
       The sign-off limits p1 of the bare gate only, so p2 and the ring figures of each CI run
       are printed, not judged.
   * - T4
     - Steps 4a and 4b lean on parts not yet built. 4a needs the resistor and MiM primitives, and
       4b needs ``kit.py``, ``bobtau cs`` and ``bobtau op``.
     - medium
     - The work orders state the order: the stage after the resistor and MiM cells, and its AC
       bench after ``kit.py``, ``bobtau cs`` and ``bobtau op``.
     - The order of the work itself.
     - In place. The resistor and MiM cells, ``kit.py``, ``bobtau cs`` and ``bobtau op`` were
       built and passed CI before the stage (CI at 22a8cc4).
   * - U1
     - A 20 MHz target fails the window on the schematic. The corner spread of the first sizing is
       0.585 to 1.731 of its tt frequency, so the window holds only for a tt frequency of 17.1 to
       20.8 MHz, and a design sized for 20 MHz after extraction runs about 37 MHz at the fast end
       on the schematic.
     - high
     - Sizing is to predict the window on the schematic and after extraction, place the tt
       frequency where the worst of the four margins is largest, and report every margin.
     - The sizing's four margins in its output and in ``designs/ring.yaml``, and the window study
       ``doc/studies/ring_window``. The schematic rows over the 99 points in CI come with the ring
       circuit.
     - Partly covered. The ring circuit meets freq_tt and freq_corners on the schematic at the 99
       points in CI, from 14.99 to 23.37 MHz with 18.91 MHz at tt (signoff run at 216bc62).
       ``bobtau ring --target`` predicts the window on the schematic and
       extracted and reports the four margins. For ``designs/ring.yaml`` they are +54.7 % and
       +32.9 % on the schematic and +49.1 % and +34.8 % extracted, and the tt frequency is 19.53
       and 18.90 MHz (its sizing at 216bc62). ``bobtau ring --window`` gives the same
       prediction for any ring file. The 99 transients of the schematic core with the MiM of
       3.14 µm it had at d4ef560 run from 15.52 to 24.12 MHz, within 0.08 % of the estimate
       (window study at d4ef560). The headers and the
       buffer slow the circuit by about 3 % against the core. The ring's first drawing carried
       14.0 to 21.2 fF of extracted wiring a node against the sizing's 6.7 fF (CI run at
       8624d1f), so ``designs/ring.yaml`` was sized again with the measured figures and drawn
       again. On that extracted ring freq_tt and freq_corners pass at the 99 points, from 14.47 to
       22.50 MHz with 18.21 MHz at tt, and the sizing predicted 15.07, 23.37 and 18.94 MHz, 3.9 to
       4.1 % fast (signoff run at 5725bf0). The estimate now takes the couplings between ring
       nodes and the headers, start and buffer devices, and the ring sized again with it runs
       18.80 MHz at tt against the sizing's 18.85 MHz, from 14.47 to 24.27 MHz over the 99 points,
       and the predict bench holds the estimate of the ring as drawn within 0.30 to 0.49 % at the
       11 corners (signoff run at 935a81c, ``doc/ring.md``).
   * - U2
     - Sizing had no transient in its loop. The describing function reads 15.6 MHz at the first
       sizing against a steady 19.8 MHz, so C sized on it for 20 MHz runs about 24.8 MHz, and the
       start-up root lies near 54 MHz.
     - high
     - The study picks the estimate that sizes. Sizing is then to correct C by a secant on at most
       three transients at tt and to confirm the window by transients at its two ends and at the
       least-gain point.
     - ``doc/study.md``, ``tests/test_ring.py::test_the_large_signal_model_against_an_ngspice_transient``
       and ``tests/test_sizing.py::test_the_transient_secant_corrects_the_mim``.
     - Covered. In the study run at c083ccf the describing function reads 14 to 35 % low at
       gains of 3 to 10 (21.8 % at the first sizing), while the large-signal model is within
       -0.03 to +0.20 % of the steady transient at ten cases, and the sizing uses it. The sizing
       corrects the MiM on at most three tt transients and confirms the window with three more.
       For ``designs/ring.yaml`` one tt transient read 18.98 MHz, 0.05 % above the estimate, and
       the confirming transients were within 0.05 % of it (its sizing at 216bc62). The tests pass
       in pytest at 216bc62.
   * - U3
     - The chain model took RS = R and left out gds. R·gds is 0.067 to 0.105 over the corners,
       and with RS = R the chain's start-up root is 49.7 MHz where the nodal model gives 54.6.
     - medium
     - RS = R ∥ 1/gds of the stage before. With Cgd = 0 the chain and the nodal model must agree
       exactly.
     - ``tests/test_ring.py::test_chain_and_nodal_agree_with_gds_and_no_gate_drain_coupling``.
     - Covered. The chain and the nodal roots agree within 1e-9 with gds on every stage, and the
       test passes in pytest at 754746f.
   * - U4
     - The circulant form assumed identical stages. For the MiM ×4 design as one-pole stages of
       17.7, 17.7 and 69.9 ns with a gain of 7.01, the root is 34.4 MHz with a growth of
       8.3e7 /s and a critical gain of 2.31, where the circulant form with stage 1 gives
       54.6 MHz, 1.42e8 /s and 2.
     - medium
     - The chain is the product of the stages' transfer functions and the nodal model a
       generalized eigenvalue problem. The circulant form is kept as a cross-check for identical
       stages.
     - ``tests/test_ring.py::test_unequal_stages_of_the_review`` with the large stage first,
       in the middle and last, and ring_mim_x4 in the study.
     - Covered. The test finds 34.422 MHz, 8.323e7 /s and a critical gain of 2.3149 in every
       order and passes in pytest at 754746f. At ring_mim_x4 the nodal root is within 0.06 % of
       ngspice's ``.pz`` (study run at f308f9f).
   * - U5
     - The current was budgeted at the command's own point. The first sizing draws 45.5 µA at tt
       and 80.5 µA at ff, R and C low, 125 °C and 1.98 V, buffer included, so a sizing that spends
       150 µA at tt draws about 265 µA there.
     - medium
     - Sizing is to check the budget where the current is greatest, buffer included.
     - ``tests/test_sizing.py::test_a_budget_that_holds_at_tt_but_not_at_the_greatest_current_point_is_refused``.
       idd_active over the 99 points in CI comes with the ring circuit.
     - Partly covered. The sizing takes the current at the greatest point of the window with a
       15 µA buffer allowance: 75.97 µA at ff, R and C low, 125 °C, 1.98 V for
       ``designs/ring.yaml`` (its sizing at 216bc62). The large-signal model gives the core's current within 0.29 % of the
       steady transient at ten cases (study run at c083ccf) and within 0.41 % at the 99 points
       (window study at d4ef560). The test passes in pytest at d4ef560. On the schematic with
       its buffer the ring draws at most 65.06 µA over the 99 points, at ff, R and C low, 125 °C,
       1.98 V (signoff run at 216bc62). On the extracted ring it draws at most 70.15 µA, at the
       same point (signoff run at 5725bf0).
   * - U6
     - The nodal model took the gate-drain coupling as reciprocal. BSIM4's forward
       transcapacitance Cdg is several times Cgd, and with Cgd both ways the start-up frequency
       comes out 0.3 to 4 % high.
     - medium
     - The nodal model takes each coupling in its own direction from the terminal AC figures
       (Cgd from the gate current with the drain driven, Cdg from the drain current with the gate
       driven).
     - ``tests/test_ring.py::test_the_nodal_root_against_ngspice_pz`` and the study's table of
       the nodal root against ``.pz``.
     - Covered. The test holds the nodal root at the first sizing within 2 % of ``.pz`` and passes
       in pytest at 754746f. In the study run at f308f9f the nodal root is within 0.25 % of
       ``.pz`` in frequency and growth at ten cases, where Cdg is 4.8 times Cgd at the first
       sizing and 37 times at nfet 4 / 5 µm.
   * - V1
     - A default of two units would silently double an older file's capacitor. Every file written
       before the arrays holds the whole MiM in ``mim.w_um`` and ``mim.l_um``, and read as one
       unit of two the built ring runs 8.5 % slow while still inside freq_tt.
     - high
     - ``res.l_um`` is always one segment and ``mim.w_um``, ``mim.l_um`` one unit.
       ``res.segments`` and ``mim.units`` default to 1, the sizing writes both, and ``bobtau
       layout`` refuses a ring with fewer than two a stage (or an odd count), because it can't be
       common-centroid.
     - ``tests/test_ring.py::test_a_file_written_before_the_counts_gives_the_same_estimate``,
       ``tests/test_arrays.py::test_a_file_without_the_counts_keeps_one_segment_and_one_unit``
       and ``tests/test_arrays.py::test_one_segment_and_one_unit_keep_the_older_netlist``.
     - Covered. ``bobtau ring --check`` on ``tests/cases/ring_first.yaml``, which has no count,
       gives every figure of ``tests/cases/ring_first_estimate.json`` (written at bd63f0c, before
       the keys) within 1e-9, and the tests pass in pytest at 216bc62.
   * - V2
     - The MiM ×4 array shorted two stages' top plates to VSS. With each top plate's met3 island
       placed 1.34 µm from its own unit, the larger units of stage 2 grow the rows and the islands
       of stages 1 and 3 land on the bottom plate. DRC sees one shape and passes, LVS finds the
       plates shorted, and both fault runs crash.
     - high
     - Each island is placed from the outline of the shared bottom plate, capm.2b outside it and so
       capm.3 + capm.2b (1.34 µm) from every capm, whatever the units' sizes
       (``bobtau/layout/arrays.py``, ``doc/arrays.md``).
     - ``tests/test_arrays.py::test_the_mim_x4_design_passes_drc_and_lvs`` (step 8), and the
       fault's measured figure in ``signoff/pending`` (step 9c).
     - Partly covered. The test draws designs/ring.yaml with stage 2's units at twice the side and
       ``signoff run --only drc,lvs`` passes on its MiM array in pytest at 216bc62, and on the
       whole faulted ring in pytest in CI at 8624d1f. On the extracted ring the fault runs give
       figures: 17.37 MHz at tt and 13.64 MHz at the slow point, both listed misses (signoff run
       at 5725bf0).
   * - V3
     - Drawing the ring and signing it off after extraction can't land apart. Once
       ``bobtau_ring`` has a layout, signoff judges every row on its extraction, so the first
       change that draws it also runs pex, the 144 spec runs and the MiM ×4 re-runs on the
       extracted ring. As one step it held a new primitive, a new routing algorithm and the DRC and
       LVS closure of about 32 devices.
     - medium
     - Step 9 is cut into three parts: (a) the pfet primitive and the router's rip-up and
       reroute, (b) the ring drawn whole and signed off after extraction, (c) the measured wiring,
       the MiM ×4 trade study, mismatch and the prediction.
     - Step 9a: ``tests/test_devices.py`` (the pfet's fingers, a row in one well, and a row of the
       ring's pfets through drc and lvs) and ``tests/test_route.py`` (the dense set). Steps 9b and
       9c: the ring's rows on the pending list.
     - Partly covered. Step 9a is built: ``bobtau_pfet_nw`` passes drc, lvs and pex in the signoff
       run at c410710, and the negotiating router routes 45 of the 48 dense cases against the
       fixed-order router's 43 in pytest at c410710. Step 9b is built: ``bobtau_ring`` passes
       drc, lvs and pex and every binding row on its extraction at the 99 points, in 1710 µm²
       (signoff run in CI at 8624d1f). Step 9c is built: the measured wiring, the design sized
       again with it (1664 µm²), the MiM ×4 trade study and freq_mismatch on the extracted ring
       (signoff run at 5725bf0). The prediction against the extracted ring is the predict bench's
       row, within 0.49 % at every corner in the signoff run at 935a81c.
   * - W1
     - Three recorded attempts don't let an uncaught MiM ×4 fault stand at a release. Both
       entries are uncaught (17.37 MHz at tt, 13.64 MHz at the slow point, signoff run at
       5725bf0), and signoff counts a pending fault as open at a release only where its row is
       unmet and out of reach. freq_tt and freq_corners are met, so ``signoff run --release``
       would end in SIGNOFF FAIL.
     - high
     - An uncaught planted fault blocks the release. The two further attempts of step 11b look
       for a design that catches the fault on both rows with no binding margin worse, and such a
       design is adopted.
     - The attempts in ``doc/study.md`` (step 11b) and ``signoff run --release`` (step 12).
     - Open. On the ring as sized again with the estimate that takes the couplings and the
       periphery, freq_tt catches the fault at 15.61 MHz, and freq_corners does not (11.57 MHz at
       the slow point, signoff run at 935a81c). That entry is a listed miss in
       ``signoff/pending``, and no release has been cut.
   * - W2
     - The Verilog-A goals compared tt figures with worst-of-99 figures. ``spec.start`` is
       101.95 ns at the slow point and ``spec.idd_active`` 70.15 µA at the fast point, against
       79.91 ns and 44.32 µA at tt in the same run (signoff run at 5725bf0), so a model exact at
       tt would miss by 21.6 % and 36.8 %. first_edge_ns is no row and has no figure, and signoff refuses a fault aimed at
       goals.
     - high
     - Stretch rows of the project's own configuration at tt only, for tran's start, first edge
       and current and for the model's four figures. The goals bound model against tran from
       those. The enable fault is a command fault on the compiled-model test.
     - The goals check and the fault ``veriloga_enable_sense`` in every signoff run.
     - Covered. ``signoff/ring.toml`` adds stretch rows at tt only for tran's first edge, start
       and current and for the model's four figures, and the goals divide model by tran
       (frequency by ``freq_tt``). In the whole run at a9808d4 the eight bounds passed, and the
       fault, whose patch swaps the model's EN sense, failed
       ``tests/test_veriloga_model.py`` with "OUT ran with EN low".
   * - W3
     - The out-of-fit test held a model fitted to the extracted ring against a schematic
       transient. At tt, 60 °C and 1.7 V the fit gives 17.824 MHz, the extracted tran
       17.817 MHz and the schematic 19.315 MHz (``signoff sim`` runs of the review of steps 10 and
       11), so a 5 % test fails a correct model.
     - high
     - The reference at that point is ``signoff sim signoff/ring.toml tran --corner tt --at
       temp=60 --at vdd=1.7`` on the extracted ring, run after ``signoff run``, within 3 %.
     - ``bobtau veriloga build/signoff/model_check --compare`` in ``make test``, after ``signoff
       sim signoff/ring.toml tran veriloga --corner tt --at temp=60 --at vdd=1.7 --samples 0``, and
       the cases of ``tests/test_veriloga.py`` just past 3 % in both directions.
     - Covered. Run after the whole run at a9808d4, in its fresh clone, the model gave 17.824 MHz,
       25.594 ns, 82.693 ns and 42.770 µA against the extracted tran's 17.817 MHz, 25.532 ns,
       82.629 ns and 42.799 µA (+0.04, +0.24, +0.08 and -0.07 %).
   * - W4
     - The datasheet check at 0.5 % would fail on the jitter row in most CI runs. trnoise does
       not repeat from run to run, and an rms over 200 periods spreads by about 5 % (20,000
       simulated pairs in the review of steps 10 and 11).
     - medium
     - The jitter row is compared within the bench's printed 90 % interval. The deterministic
       rows keep 0.5 %.
     - ``tests/test_datasheet.py`` and ``bobtau datasheet --check`` in ``make test`` (step 10a).
       The interval comparison comes with the jitter bench (step 11b).
     - Partly covered. The check compares every measured row within 0.5 %, and its tests (a
       figure 0.6 % off fails, 0.4 % off passes) pass in pytest at 94000e8. The jitter row is not
       measured yet, so its interval comparison is open with the bench
       (``bobtau:stretch:jitter``).
   * - W5
     - The compiled model doesn't exist when its test runs, and ``[[rebuilt]]`` on ``models/``
       can't fail. On a fresh clone pytest runs before ``make views``, and a model made from a
       run is either the committed file again or absent.
     - medium
     - Each test compiles ``models/bobtau_ring.va`` into its own temporary folder, and
       ``models/`` is not under ``[[rebuilt]]``, because the goals hold the model.
     - ``tests/test_veriloga_model.py`` and ``tests/test_veriloga.py``.
     - Covered. Each test session compiles ``models/bobtau_ring.va`` with OpenVAF into its own
       temporary folder before it runs the model, and ``models/`` is under no ``[[rebuilt]]``
       entry. The goals fail a model that was not written again after the ring moved. In the
       whole run at a9808d4 the fault's clean run of ``tests/test_veriloga_model.py`` passed its 5
       tests.
