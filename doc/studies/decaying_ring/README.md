# Study: does a ring that can't sustain oscillation pass the planned tran bench?

Case S1 of the second review of the plan (`doc/design_review.rst`). The claim: the defined start state (0, 1, 0) kicks
the ring at full size, so a ring whose loop gain per stage is just under what three stages need
still gives its third full-swing OUT edge and some periods, then stops before the 1300 ns stop
time; a bench that takes frequency, duty and current only over the periods that occur passes it.

**Run**: `./run.sh` in this folder (ngspice-45, SKY130 sky130A under `$PDK_ROOT`, one thread a
run, about 16 s; it stops on any error that ngspice logs), 2026-12-25. Every figure below comes from that run; the deck that made it is
named beside it, and `analysis.md` (written by `analyse.py` from the run's waves) holds every
table in full. The decks are study decks of the plan's circuit, not the project's ring, which
is not built yet.

## Set-up

- Corner ss, resistor low, capacitor nominal, 125 °C, VDD 1.62 V, cload 50 fF.
  `sky130_ss_rlow.lib.spice` includes the kit's `continuous/` files as the combined library's
  `.lib ss` does, with `parameters_res_low.spice` in place of `parameters_res_nom.spice` (the
  combined library has no ss/resistor-low section).
- Stage (`cells.sp`): nfet_01v8 W 1 µm, L set for the gain; res_xhigh_po 0.35 µm; cap_mim_m3_1
  11 × 11 µm. ngspice drops the resistor's temperature coefficient (design review R2), so the
  deck draws it 8.36 µm long instead of 10.5 µm: `op_res.sp` reads 65.615 kΩ for 10.5 µm at 25 °C,
  flat at 125 °C, and the kit's tc1 = -1.47e-3 - 5e-7·1700, tc2 = 2.7e-6 give a factor 0.795;
  8.36 µm reads 52.169 kΩ at 125 °C against 52.164 kΩ wanted.
- Output buffer (`case1_buf` in `cells.sp`): two inverters from n3; its first pfet sets the
  threshold, 0.948 V ("mid", 1.26 / 0.15 µm) or 0.795 V ("low", 0.84 / 0.25 µm), from `op_gain.sp`.
- Start: `.ic` holds n1 = 0, n2 = VDD, n3 = 0 through the initial operating point and releases
  them at t = 0; `tran 0.1n 1300n`.

## Loop gain per stage (`op_gain.sp`: `.op` at the ring's equilibrium, gm·(R ‖ 1/gds))

| design | nfet W/L (µm) | gm (µS) | gds (µS) | gain per stage |
|---|---|---|---|---|
| A (the case) | 1 / 1.71 | 38.37 | 0.487 | 1.952 |
| B (control) | 1 / 1.34 | 45.61 | 0.636 | 2.303 |
| C | 1 / 1.75 | 37.74 | 0.475 | 1.921 |

From 10 mV off equilibrium (`lin.sp`), A's n3 swing decays by 0.966 per cycle, not the 0.911
that (-1 + 1.95·e^(±jπ/3))/RC predicts; read through that one-pole model, three of these stages
need a gain of about 1.97, not 2. The difference is not isolated in this study (the nodal model
of architecture 4.3, estimate 2, includes the Cgd coupling that a chain of one-pole stages leaves
out). Design C decays by 0.912 per cycle (`lin.sp`), the rate the case assumed; B grows.

## Transients (`tran.sp`: one launch, one run a ring and buffer, `runs/tran_RUN/`; figures as the plan's bench would take them, by `analyse.py`)

| run | OUT full-swing edges | last edge (ns) | start_ns | freq_mhz | idd_ua |
|---|---|---|---|---|---|
| tran_a_mid | 25 | 641.4 | 87.4 | 19.86 | 39.3 |
| tran_a_low | 5 | 133.2 | 83.2 | (one period) | 37.1 |
| tran_c_mid | 15 | 393.8 | 88.0 | 19.62 | 39.0 |
| tran_c_low | 3 | 83.4 | 83.4 | (no period) | - |
| tran_b_mid (control) | 53 | 1291.2 | 82.2 | 20.68 | 41.5 |

## What it shows

1. **The case holds.** Rings A and C give their third full-swing edge at 83 to 88 ns and stop
   well before 1300 ns; tran_a_mid and tran_c_mid would print figures that pass start,
   freq_corners and idd_active. Neither frequency nor current tells the dead ring from the live
   one (38.0 µA in A's last 100 ns against 41.5 µA for B).
2. **The plan leaves a hole**: tran_a_low and tran_c_low reach the third edge with fewer than
   two whole periods after it, and section 6 does not say what the bench prints then.
3. **"OUT edges must continue to the stop time" is not enough by itself.** Here the dying runs'
   last edges lie 659 to 1217 ns before the stop time and the live ring's within one period, so
   it would catch these runs; but a buffer threshold within about 35 mV of A's equilibrium
   (1.034 V) keeps OUT toggling on A's decaying swing until about 2.6 to 3.1 µs, past the stop
   time (extrapolated from tran_a_mid's last periods at 0.966 per period).
4. **A figure that does catch it is the envelope of a ring node**: n3's peak-to-peak swing in the
   last whole period over its swing five periods earlier reads 0.808 (A, mid buffer), 0.627 (C,
   mid) and 1.000 (B). A slow enough decay escapes any finite window, so the loop gain per stage
   from `.op` at every corner, with margin above the critical gain (about 1.97 here), is the
   check that does not depend on the window.

The rule that the tran bench takes from this is in `doc/design_review.rst` (row S1) and
on the pending list (`bobtau:tran:sustained`).
