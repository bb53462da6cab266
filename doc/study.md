# Ring estimates against ngspice

This study holds the estimates of `bobtau ring --check` (`doc/ring.md`) against ngspice at six
ring sizings, and picks the estimate that sizing uses. The ngspice decks, their run script and
their analysis are in `doc/studies/ring_estimates/`, with a description of the decks in its
README. Every figure below comes from one run, `./run.sh` in that folder at commit c083ccf on
2026-12-25 (ngspice-45, clean tree), which ran the ten ngspice decks and then `compare.py`, which
ran `bobtau ring --check` at the same sizings and points. The tables in full are
`analysis.md` and `comparison.md` beside the decks.

## Sizings and points

Each sizing is a ring design file in `tests/cases/`, three stages of an nfet_01v8, a
res_xhigh_po load and a cap_mim_m3_1, with no wiring, enable, start devices, buffer or output
load. The gain is bobtau's gm · (R ∥ 1/gds) at the ring's equilibrium at tt, 27 °C and 1.8 V,
and the critical gain is that of the nodal model (`doc/ring.md`).

| Sizing | nfet W/L (µm) | res_xhigh_po (µm) | MiM (µm) | Gain | Critical gain |
|---|---|---|---|---|---|
| ring_first | 1 / 0.5 | 0.35 × 10.5 | 11 × 11 | 6.957 | 1.989 |
| ring_mim_x4 | 1 / 0.5 | 0.35 × 10.5 | 11 × 11, 22 × 22, 11 × 11 | 6.957 | 2.301 |
| ring_long | 4 / 5 | 0.35 × 10.5 | 7 × 7 | 4.771 | 1.608 |
| ring_near_critical | 1 / 3.9 | 0.35 × 10.5 | 11 × 11 | 2.108 | 1.918 |
| ring_slow | 1 / 0.5 | 0.35 × 21 | 16 × 16 | 9.720 | 1.995 |
| ring_fast | 1 / 0.5 | 0.35 × 10.5 | 6 × 6 | 6.957 | 1.966 |

ring_near_critical is 10 % above its critical gain. ngspice's `.pz` gave up on this ring at
nfet lengths of 3.8 and 4 µm ("Pole-zero iteration limit reached"), so the length is 3.9 µm
(runs outside the record while choosing it). All six sizings run at tt, 27 °C and 1.8 V.
ring_first and ring_long also run at the two ends of the specification's window, ss with R and C
high at -40 °C and 1.62 V (ss_cold) and ff with R and C low at 125 °C and 1.98 V (ff_hot).

ngspice gives three figures for each case. The start-up root comes from `.pz` of the ring
linearised at its equilibrium. The same root is measured from the envelope of a transient kicked
10 nV off that equilibrium, which agrees with `.pz` within 0.12 % in growth and 0.01 % in
frequency except at ring_near_critical (growth 0.64 % low). The steady frequency and the supply
current come from a transient that starts in the state (0, VDD, 0), over the last 10 of 59 whole
periods.

## Start-up root

| Sizing | Point | `.pz` f (MHz) | Chain f | Nodal f | `.pz` growth (1/µs) | Chain growth | Nodal growth |
|---|---|---|---|---|---|---|---|
| ring_first | tt | 53.987 | -0.72 % | +0.08 % | 140.79 | +0.20 % | +0.08 % |
| ring_mim_x4 | tt | 34.232 | -0.50 % | +0.06 % | 83.03 | +0.19 % | +0.05 % |
| ring_long | tt | 33.731 | +12.46 % | +0.06 % | 105.84 | -18.68 % | +0.12 % |
| ring_near_critical | tt | 13.839 | +1.48 % | +0.07 % | 4.72 | -39.67 % | +0.12 % |
| ring_slow | tt | 18.530 | -0.57 % | +0.07 % | 53.59 | +0.15 % | +0.07 % |
| ring_fast | tt | 169.995 | -2.24 % | +0.24 % | 451.78 | +0.37 % | +0.25 % |
| ring_first | ss_cold | 41.044 | -0.77 % | +0.09 % | 113.53 | +0.18 % | +0.09 % |
| ring_first | ff_hot | 68.297 | -0.53 % | +0.06 % | 154.52 | +0.21 % | +0.06 % |
| ring_long | ss_cold | 30.821 | +11.27 % | +0.09 % | 107.54 | -15.12 % | +0.14 % |
| ring_long | ff_hot | 35.060 | +12.99 % | +0.04 % | 81.98 | -29.71 % | +0.11 % |

The nodal model is within 0.25 % of `.pz` in frequency and growth at every case. The chain is
within 2.3 % in frequency at the short channel, but it misses ring_long by 11 to 13 % in
frequency and 15 to 30 % in growth, and ring_near_critical by 40 % in growth. The chain carries
each stage's Cgd only, as the common-source model of `bobtau/cs.py` does, and leaves out the
drain's response to the gate. At ring_long at tt the terminal Cdg is 40.3 fF against a Cgd of
1.09 fF, and the gate is 53 % of each node's capacitance. At ring_first Cdg is 1.15 fF against
0.24 fF and the gate is 1.2 % of the node (`bobtau ring --check` at tt on each file, commit
5f28a6e). The start-up margin is therefore taken from the nodal model.

## Steady frequency and current

| Sizing | Point | Transient f (MHz) | Describing function | Large-signal | Nodal start-up f | Transient idd (µA) | Large-signal idd |
|---|---|---|---|---|---|---|---|
| ring_first | tt | 19.770 | -21.8 % | +0.02 % | +173 % | 42.73 | -0.22 % |
| ring_mim_x4 | tt | 11.020 | -0.1 % | -0.01 % | +211 % | 41.85 | -0.18 % |
| ring_long | tt | 18.207 | -33.1 % | +0.04 % | +85 % | 40.15 | -0.29 % |
| ring_near_critical | tt | 12.520 | +0.8 % | +0.02 % | +11 % | 27.59 | -0.18 % |
| ring_slow | tt | 5.392 | -29.4 % | +0.04 % | +244 % | 22.80 | -0.18 % |
| ring_fast | tt | 62.533 | -22.7 % | +0.20 % | +173 % | 42.74 | -0.18 % |
| ring_first | ss_cold | 11.553 | -13.8 % | +0.06 % | +256 % | 27.47 | -0.19 % |
| ring_first | ff_hot | 34.339 | -24.1 % | -0.03 % | +99 % | 68.27 | -0.14 % |
| ring_long | ss_cold | 13.146 | -35.0 % | +0.09 % | +135 % | 26.90 | -0.12 % |
| ring_long | ff_hot | 24.649 | -24.3 % | -0.02 % | +42 % | 59.96 | -0.23 % |

The start-up root is not the clock's frequency. It lies 42 to 256 % above the steady frequency
except near the critical gain (11 %), because the swing is large and the stages switch. The
describing function reads 14 to 35 % low at gains of 3 to 10. It is close only at
ring_mim_x4 and ring_near_critical. This study does not explain the ring_mim_x4 agreement, and it
is not relied on.

The large-signal model is within -0.03 to +0.20 % of the transient's frequency and -0.12 to
-0.29 % of its supply current at every case. Note that it uses the same device data as ngspice:
BSIM4's current and charge tabulated by ngspice, the kit's R after the temperature correction and
the kit's MiM as a linear capacitor. Its agreement therefore measures the tabulation, the linear
charge that restores the overlap terms, and the integration. It does not test the kit's models,
and it does not cover wiring, the enable, the start devices or the buffer, which the ring
circuit adds in a later step.

## Window of the default design

`doc/studies/ring_window/run.py` holds the estimate against ngspice over the specification's 99
points for the default design (`designs/ring.yaml`: nfet 5/6 µm, res_xhigh_po 0.35 × 10.5 µm,
MiM 3.14 × 3.14 µm). It takes the schematic core without wiring, with the resistor correction,
and runs a transient from the defined start at each point (40 periods, the last 10 measured)
beside the large-signal estimate. The run at commit d4ef560 on 2026-12-25 (6 processes, 49 s)
wrote `window.md` and `window.json` beside it.

| Figure | Value |
|---|---|
| transient frequency, least | 15.518 MHz at ss, R and C high, -40 °C, 1.62 V |
| transient frequency, greatest | 24.119 MHz at ff, R and C low, 125 °C, 1.98 V |
| transient frequency at tt, 27 °C, 1.8 V | 19.543 MHz |
| estimate against transient, frequency | -0.032 to +0.078 %, the largest at ss, R low, C high, -40 °C, 1.98 V |
| estimate against transient, supply current | -0.41 to -0.03 %, the largest at ff, R and C high, -40 °C, 1.98 V |

Summed over the 99 points the estimate took 178.7 s and the transients 110.8 s in that run. The
estimate then integrated one point at a time with scipy's LSODA, about a second a point, so it
cost more than the transient it stands for: at commit e50e734 `make bench` timed the window's
estimate at 152.0 s and the 99 transients at 110.6 s on one core, a ratio of 0.728. The current
figures of this table carry the measurement's old window, which dropped the two end pieces
between the last samples and the crossings (next section).

## Batch integration

The large-signal estimate now steps every point of a window together (BDF2 in charge form, a
Newton solve a ring, the tables as polynomials of their splines, `doc/ring.md`), and its
operating points come from one launch a process and resistor corner. `doc/studies/window_integrator/run.sh`
holds it against the LSODA integration it replaced: the default design of commit 2e7266b (MiM
3.14 µm) at the specification's 99 points, schematic and extracted, 198 runs, by that commit's
code point by point and by the batch code of commit bd63f0c. The run at bd63f0c on 2026-12-25
wrote `comparison.md` and `comparison.json` beside the script.

| Figure | Value |
|---|---|
| frequency, batch against LSODA | -0.060 to -0.032 % |
| current, batch against the LSODA waveforms measured with the interpolated window | +0.001 to +0.017 % |
| current, batch against the LSODA figures as printed | +0.025 to +0.421 % |
| current, the LSODA waveforms measured with the interpolated window against the same printed | +0.020 to +0.405 % |
| Newton's update limit of 1 mV against 0.1 µV | at most 4e-7 in frequency and 8.2e-8 in current |
| time, one process each | LSODA 209.5 s with 99 launches, batch 8.1 s with 7 launches |

The frequency lies within 0.1 % of the LSODA figures at every point, and BDF2's phase error
puts it slightly low. The current does not lie within 0.1 % of the LSODA figures as printed. The
printed figure integrated the resistors' current over the samples inside the measured periods and
divided by the whole span from crossing to crossing, so the two end pieces, up to a sample
interval each (1/200 of a period, over 5 periods), were lost, and the figure read 0.02 to 0.4 %
low by where the crossings fell between samples. The same LSODA waveforms measured with the end
pieces interpolated agree with the batch within 0.017 %, and both the estimate and the transient
are now measured that way. The second simulation of `tests/test_ring.py` (the first sizing at tt
against a 60-period ngspice transient) gives 19.7707 MHz and 42.698 µA against 19.7675 MHz and
42.716 µA (pytest at bd63f0c), where the old window gave -0.22 % in current (study run at c083ccf).

`make bench` on one core at commit bd63f0c timed the estimate of the default design's schematic
core at the 99 points at 7.82 s with nothing cached (7 launches, 15 nfet tables), 4.59 s with the
tables cached and 2.16 s with everything cached, against 91.1 s for the 99 transients, ratios of
11.7, 19.8 and 42.1. The launches take most of the cold figure. The study and a sizing ran on the
other cores during that bench, so its times are longer than on an idle machine and its ratios are
the figures to compare.

Stepping the rings together gives each ring's own figures: ring_slow, ring_long, ring_first and
ring_fast (5.4 to 62.5 MHz in the transients above) in one batch, slowest first and fastest first,
agree with each ring alone within 1e-9 (`tests/test_large_signal.py`), and a ring that dies in the
batch is marked while the others keep their figures.

## Choice for sizing

Sizing takes the steady frequency and the current from the large-signal model, with an error of
-0.03 to +0.20 % in frequency and -0.12 to -0.29 % in current over these ten cases, the current
with the old window. The start-up margin comes from the nodal model (within 0.25 % of `.pz`).
The chain, the describing function and the start-up root are printed beside them and are not
used to size.

`bobtau ring --check` at tt took 5.8 s for ring_first and 6.4 s for ring_long with its ngspice
launch, and 2.8 and 3.3 s from the cache (commit 5f28a6e, two cores, one run each), so a window
over 99 points then cost about ten minutes on one core. The batch integration above takes it to
seconds.

## The MiM ×4 fault against the window margin

The planted MiM ×4 fault puts stage 2's MiM units at twice the side, four times the area. The
default design does not let freq_tt or freq_corners catch it, because its MiM is a small part of
each node: nfet 5/6 µm, whose gate holds most of the node, and two units of 1.565 µm.
`doc/studies/mim_x4_trade/run.py` takes the 29 candidates of the default design's sizing that
reach the target, each with the MiM side its screening found and the design file's wiring, and
estimates each one extracted under the fault at tt and at the slow point (ss, R and C high,
-40 °C, 1.62 V). The run at 42425e9 wrote `trade.md` and `trade.json` beside the script. The
candidates with the largest worst screened margins were:

| nfet W/L (µm) | Load (µm) | MiM unit (µm) | Worst screened margin | Faulted tt (MHz) | Faulted slow point (MHz) | Caught by |
|---|---|---|---|---|---|---|
| 5/6, chosen | 10.5 | 1.565 | +30.6 % | 18.108 | 14.232 | nothing |
| 5/6 | 7 | 4.45 | +27.8 % | 15.234 | 11.153 | freq_tt |
| 5/6 | 5 | 6.375 | +25.6 % | 14.170 | 9.952 | freq_tt, freq_corners |
| 4/5 | 15 | 2.425 | +25.3 % | 16.574 | 12.113 | nothing |
| 4/5 | 10.5 | 4.2 | +24.3 % | 14.565 | 10.224 | freq_tt |
| 3/4 | 30 | 1.375 | +16.7 % | 17.482 | 12.465 | nothing |

26 of the 29 candidates catch the fault, and the three that do not have the smallest MiM units
of their nfet. The best candidate that catches it, nfet 5/6 µm with a 7 µm load and units of
4.45 µm, gives up 2.8 points of worst margin (+27.8 % against +30.6 %) and draws 96.95 µA
against 75.98 µA at the greatest-current point, buffer allowance included (the sizing's screening
in `designs/ring.yaml`).
Candidates with a wider catch (both rows) give up five points or more. The sizing keeps the
design with the largest worst margin, so the fault stays a listed miss with its measured figures
(`ring:faults:mim_x4_freq_tt`, `ring:faults:mim_x4_freq_corners`). Two transients of the chosen
design under the fault read 18.118 MHz at tt and 14.239 MHz at the slow point, 0.05 % above the
estimates.

The estimate that takes the couplings and the periphery moved the sizing to the second row's
kind of design: nfet 5/6 µm, a 7 µm load and MiM units of 4.03 µm (`doc/ring.md`). On that ring
the fault gives 15.61 MHz at tt, so freq_tt catches it, and 11.57 MHz at the slow point, inside
freq_corners' 10 MHz (signoff run at 935a81c, `ring:faults:mim_x4_freq_corners`).

## Prediction after extraction

The sizing's estimate took the ring's core alone and counted every coupling of a ring node to
ground. It predicted the extracted ring of 5725bf0 3.9 to 4.1 % fast. Two terms now enter it
(`doc/ring.md`): each coupling between two ring nodes as a capacitor between them, and the
periphery, that is each header's channel in series with its load and the start and buffer
devices' capacitance on their nodes. `doc/studies/prediction/run.py` takes a run of the predict
bench and estimates the design as drawn (the design file with the extracted netlist's wiring and
couplings) four ways at the 11 corners at 27 °C and 1.8 V. It ran on the whole signoff run at
02ebbd5 in a fresh clone, and wrote `prediction.md` and `prediction.json` beside the script:

| Corner | Extracted | Before | Couplings only | Periphery only | Both (the predict bench) |
|---|---|---|---|---|---|
| tt | 18.803 MHz | +4.45 % | +3.41 % | +1.39 % | +0.40 % |
| ss, R and C low | 21.242 MHz | +4.88 % | +3.80 % | +1.47 % | +0.45 % |
| ss, R and C high | 16.313 MHz | +4.39 % | +3.39 % | +1.42 % | +0.47 % |
| ss, R high, C low | 17.491 MHz | +4.61 % | +3.54 % | +1.50 % | +0.48 % |
| ff, R and C low | 21.901 MHz | +4.50 % | +3.44 % | +1.33 % | +0.33 % |
| ff, R and C high | 16.839 MHz | +4.08 % | +3.10 % | +1.28 % | +0.35 % |
| sf | 19.169 MHz | +4.39 % | +3.37 % | +1.26 % | +0.30 % |
| fs | 18.442 MHz | +4.52 % | +3.47 % | +1.49 % | +0.49 % |

The other three corners lie within these (`prediction.md`). The periphery carries about three
points of the error and the couplings about one; together they leave 0.30 to 0.49 %, all fast,
within the 3 % aimed at. The same script on the ring of 5725bf0 (a `signoff sim` of the predict
bench at 545a292 with the new estimate, the file at 935a81c) gave 4.7 to 5.2 % before and 0.45
to 0.75 % after. `tests/test_sizing.py` holds the new terms to an ngspice transient of the
default design's core with its coupling capacitors, headers, start devices and buffer, at tt:
18.851 MHz against 18.871 MHz (-0.11 %).

## Duty

The buffer taps n2 through an inverter whose threshold sets the duty. A node rises through its
resistor and falls through its nfet, and the two move apart over the corners, so the duty of
OUT spreads wider than the row's 45 to 55 %. Three output designs were measured at the 99 points
on the extracted ring of e81d36b (the ring as drawn before it was sized again) by
`doc/studies/duty/run.py`, which wrote `duty.md` and `duty.json` beside itself. Each deck is the
tran or off bench's own, on the extracted netlist with the design's devices edited in or added
as schematic kit devices (not drawn):

| Design | Devices added | Duty | Outside 45 to 55 % | freq_tt | freq_corners | Start | idd_active |
|---|---|---|---|---|---|---|---|
| the ring then: first inverter 0.42/4 and 1.26/1 µm on n2 | | 48.51 to 62.11 % | 68 | +13.8 % | +37.5 % | +66.0 % | +53.2 % |
| (a) first inverter 0.42/0.5 and 4/0.5 µm moved to n3 | 0 | 45.03 to 54.92 % | 0 | +14.0 % | +37.4 % | +74.5 % | +54.7 % |
| (b) comparator of n1 and n3, its pairs skewed six times | 14, 2 removed | 46.19 to 53.48 % | 0 | +11.7 % | +38.7 % | +73.3 % | +40.8 % |
| (c) divide-by-two after a ring sized for 37.96 MHz | 22 | 49.68 to 49.93 % | 0 | +11.7 % | +36.5 % | +69.3 % | +51.8 % |

The four right-hand columns are each binding row's worst margin. The divide-by-two gives 50 % by
construction and lies within 0.32 points of it. It costs 2.1 points of
freq_tt's margin, because the ring of twice the frequency (nfet 3/4 µm, loads of 2 × 5.25 µm,
MiM units of 1.53 µm) was sized with the earlier estimate and ran 35.74 MHz at tt against its
37.96 MHz target, and 1.0 point of freq_corners'. Its disabled current doubles, to 2.51 nA. The
comparator draws 18.7 µA more at the greatest-current point, and its offset, set by
skewed pairs, was not run against mismatch. The inverter on n3 holds the row by 0.03 points,
and n3, like n1, is low while EN is low, so OUT rises with EN instead of after the ring's first
transition (review row S2).

The ring as sized again with the new estimate (signoff run at 935a81c) gives 39.56 to 58.31 %
with today's buffer, 24 points outside. Its nodes rise more slowly against their fall, and
`doc/studies/duty/screen.py` moved the first inverter to n2 or n3 at 16 pairs of sizes, at
run.py's 13 screening points on that extracted ring (`screen.md`, from the whole signoff run at
02ebbd5): the narrowest duty spread is 11.23 points (n3, 0.42/4 and 8/0.5 µm), so no first
inverter holds the row there. The divide-by-two is the design to keep. It is not yet in the
sizing and the layout (`bobtau:stretch:duty`): the sizing must take the divided window, and
the layout must draw the flip-flop's 22 devices.
