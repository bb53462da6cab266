# Duty of OUT: three output designs

Every figure below comes from one run, run.py at e81d36b (with uncommitted changes: designs/ring2x.yaml, study/run.py) on 2026-12-26, ngspice-45, which wrote duty.json beside this file. Each deck is the tran or off bench's own deck (benches/tran.py, benches/off.py) with the models of the point's corner, its `.temp` and the kit's resistor correction, on the subcircuit named in the tables: the extracted ring of signoff/ring.toml (today), the extracted ring of signoff/design.toml on build2x (c_ring2x), or a copy of one of them edited by run.py and written into runs/, which is not committed.

## The script's deck against the project's bench

| Point | Figure | signoff sim | run.py |
|---|---|---|---|
| tt, 27 C, 1.8 V | freq_mhz | 18.207 | 18.207 |
| tt, 27 C, 1.8 V | start_ns | 79.9066 | 79.9066 |
| tt, 27 C, 1.8 V | idd_ua | 44.3161 | 44.3161 |
| tt, 27 C, 1.8 V | duty_pct | 56.2572 | 56.2572 |
| ss_rhigh_clow, -40 C, 1.98 V | freq_mhz | 17.3454 | 17.3454 |
| ss_rhigh_clow, -40 C, 1.98 V | start_ns | 82.7954 | 82.7954 |
| ss_rhigh_clow, -40 C, 1.98 V | idd_ua | 39.6396 | 39.6396 |
| ss_rhigh_clow, -40 C, 1.98 V | duty_pct | 62.1145 | 62.1145 |

The largest relative difference is 0.

## Ideal thresholds on today's extracted ring

The time that each node spends below a level, a fraction of VDD, over tran's measured periods at the 99 points. Through today's three inverting stages this is OUT's duty with an ideal first inverter on that node. The narrowest level is the one with the least spread among the levels that every point's node crosses.

| Node | Narrowest level | Duty there (%) | Outside 45 to 55 % | Level with fewest outside | Duty there (%) | Outside |
|---|---|---|---|---|---|---|
| n1 | 0.34 | 34.23 to 47.46 | 85 | 0.44 | 41.54 to 56.04 | 14 |
| n2 | 0.33 | 31.24 to 44.64 | 99 | 0.46 | 41.62 to 57.30 | 18 |
| n3 | 0.35 | 33.12 to 45.20 | 97 | 0.48 | 42.82 to 57.14 | 12 |

The time that V(a) > V(b), the duty of an ideal comparator of two nodes:

| a > b | Least (%) | Greatest (%) |
|---|---|---|
| n1>n2 | 42.39 | 46.67 |
| n1>n3 | 51.61 | 54.77 |
| n2>n1 | 53.33 | 57.61 |
| n2>n3 | 42.59 | 46.88 |
| n3>n1 | 45.23 | 48.39 |
| n3>n2 | 53.12 | 57.41 |

## Screen at 13 points

Points: tt, 27 C, 1.8 V; ff_rlow_chigh, 125 C, 1.62 V; ss_rhigh_clow, -40 C, 1.98 V; ss_rlow_chigh, 125 C, 1.62 V; ff_rhigh_chigh, -40 C, 1.98 V; ss_rlow_clow, 125 C, 1.62 V; ff_rhigh_clow, -40 C, 1.98 V; sf, -40 C, 1.98 V; fs, -40 C, 1.98 V; sf, 125 C, 1.62 V; fs, 125 C, 1.62 V; ss_rhigh_chigh, -40 C, 1.62 V; ff_rlow_clow, 125 C, 1.98 V. A candidate a_NODE_NFET_PFET puts the first inverter on NODE with its nfet and pfet at W x L in µm. The b_ candidates are the comparators of the next section with their sizes in run.py.

| Candidate | Duty least (%) | Duty greatest (%) | Outside 45 to 55 % | tt (%) | idd greatest (µA) | Note |
|---|---|---|---|---|---|---|
| a_n1_0.42x4_1.26x1 | 48.91 | 62.46 | 8 | 56.64 | 70.08 |  |
| a_n1_0.42x4_4x0.5 | 56.75 | 66.28 | 13 | 61.53 | 69.29 |  |
| a_n1_0.42x4_8x0.5 | 59.46 | 68.57 | 13 | 63.84 | 69.23 |  |
| a_n1_0.42x1_1.26x1 | 39.94 | 53.41 | 5 | 48.13 | 68.19 |  |
| a_n1_0.42x1_4x0.5 | 47.13 | 57.12 | 4 | 52.56 | 67.94 |  |
| a_n1_0.42x1_8x0.5 | 49.24 | 58.89 | 6 | 54.29 | 68.08 |  |
| a_n1_0.42x0.5_1.26x1 | 38.44 | 52.46 | 6 | 46.67 | 67.86 |  |
| a_n1_0.42x0.5_4x0.5 | 45.42 | 55.79 | 4 | 50.94 | 67.99 |  |
| a_n1_0.42x0.5_8x0.5 | 47.35 | 57.39 | 4 | 52.52 | 68.31 |  |
| a_n1_1x1_1.26x1 | 36.08 | 50.43 | 6 | 45.04 | 67.79 |  |
| a_n1_1x1_4x0.5 | 43.27 | 54.31 | 4 | 49.41 | 68.18 |  |
| a_n1_1x1_8x0.5 | 45.20 | 55.95 | 4 | 50.96 | 68.65 |  |
| a_n2_0.42x4_1.26x1 | 48.51 | 62.11 | 8 | 56.26 | 70.15 |  |
| a_n2_0.42x4_4x0.5 | 56.49 | 66.04 | 13 | 61.24 | 69.35 |  |
| a_n2_0.42x4_8x0.5 | 59.24 | 68.35 | 13 | 63.60 | 69.28 |  |
| a_n2_0.42x1_1.26x1 | 39.35 | 52.87 | 5 | 47.56 | 68.25 |  |
| a_n2_0.42x1_4x0.5 | 46.67 | 56.70 | 4 | 52.09 | 68.00 |  |
| a_n2_0.42x1_8x0.5 | 48.81 | 58.52 | 6 | 53.87 | 68.15 |  |
| a_n2_0.42x0.5_1.26x1 | 37.84 | 51.91 | 6 | 46.07 | 67.91 |  |
| a_n2_0.42x0.5_4x0.5 | 44.95 | 55.34 | 3 | 50.44 | 68.06 |  |
| a_n2_0.42x0.5_8x0.5 | 46.92 | 56.96 | 4 | 52.06 | 68.40 |  |
| a_n2_1x1_1.26x1 | 35.43 | 49.88 | 7 | 44.42 | 67.85 |  |
| a_n2_1x1_4x0.5 | 42.75 | 53.84 | 4 | 48.89 | 68.25 |  |
| a_n2_1x1_8x0.5 | 44.71 | 55.53 | 4 | 50.49 | 68.73 |  |
| a_n3_0.42x4_1.26x1 | 48.50 | 61.48 | 8 | 55.93 | 70.06 |  |
| a_n3_0.42x4_4x0.5 | 56.32 | 65.29 | 13 | 60.80 | 69.28 |  |
| a_n3_0.42x4_8x0.5 | 59.02 | 67.57 | 13 | 63.11 | 69.21 |  |
| a_n3_0.42x1_1.26x1 | 39.54 | 52.50 | 5 | 47.46 | 68.18 |  |
| a_n3_0.42x1_4x0.5 | 46.72 | 56.23 | 4 | 51.88 | 67.94 |  |
| a_n3_0.42x1_8x0.5 | 48.82 | 58.00 | 6 | 53.62 | 68.08 |  |
| a_n3_0.42x0.5_1.26x1 | 38.06 | 51.56 | 6 | 46.00 | 67.85 |  |
| a_n3_0.42x0.5_4x0.5 | 45.03 | 54.92 | 0 | 50.26 | 67.97 |  |
| a_n3_0.42x0.5_8x0.5 | 46.96 | 56.52 | 4 | 51.85 | 68.31 |  |
| a_n3_1x1_1.26x1 | 35.70 | 49.59 | 7 | 44.39 | 67.79 |  |
| a_n3_1x1_4x0.5 | 42.88 | 53.44 | 4 | 48.75 | 68.18 |  |
| a_n3_1x1_8x0.5 | 44.80 | 55.11 | 4 | 50.31 | 68.64 |  |
| b_bazes_n1_n3 | 51.00 | 58.98 | 5 | 54.71 | 67.55 |  |
| b_bazes_long_n1_n3 | 51.86 | 56.34 | 5 | 55.57 | 68.59 | no clock at ss_rhigh_chigh, -40 C, 1.62 V |
| b_bazes_long_n3_n1 | 45.97 | 60.19 | 5 | 53.75 | 71.09 | no clock at ss_rhigh_chigh, -40 C, 1.62 V |
| b_mirrors_n1_n3_x1 | 52.13 | 56.61 | 6 | 54.62 | 83.71 |  |
| b_mirrors_n1_n3_x2 | 49.76 | 54.95 | 0 | 52.83 | 85.77 |  |
| b_mirrors_n1_n3_x3 | 48.27 | 54.03 | 0 | 51.69 | 87.02 |  |
| b_mirrors_n1_n3_x4 | 47.35 | 53.40 | 0 | 50.98 | 87.83 |  |
| b_mirrors_n1_n3_x5 | 46.69 | 52.95 | 0 | 50.46 | 88.38 |  |
| b_mirrors_n1_n3_x6 | 46.19 | 52.68 | 0 | 50.06 | 88.83 |  |
| b_mirrors_n3_n1_x1 | 43.38 | 49.30 | 6 | 45.55 | 83.10 |  |

## Designs at the 99 points

- today: today's buffer, its first inverter on n2, nfet 0.42/4 and pfet 1.26/1 µm, the extracted ring.
- a_n3: the first inverter on n3, nfet 0.42/0.5 and pfet 4/0.5 µm, runs/a_n3.spice.
- a_n1: the first inverter on n1, nfet 0.42/0.5 and pfet 4/0.5 µm, runs/a_n1.spice.
- a_n2: the first inverter on n2, nfet 0.42/0.5 and pfet 4/0.5 µm, runs/a_n2.spice.
- a_n3_wide: the first inverter on n3, nfet 0.42/0.5 and pfet 8/0.5 µm, runs/a_n3_wide.spice.
- b_mirrors_n1_n3_x1: the mirrors comparator in place of the first inverter, OUT high while V(n1) > V(n3), its pairs equal, runs/b_mirrors_n1_n3_x1.spice.
- b_mirrors_n1_n3_x6: the mirrors comparator in place of the first inverter, OUT high while V(n1) > V(n3), the nfet on n3 and the pfet on n1 6 times as wide, runs/b_mirrors_n1_n3_x6.spice.
- c_ring2x: the 2x ring alone, with its own buffer on n2, runs/c_ring2x.spice.
- c_divided: the 2x ring's OUT, renamed ck, divided by two by a static master-slave flip-flop, runs/c_divided.spice.

The a_ designs move the first inverter's gate and resize its two devices in place, their diffusion as Magic would draw it; the tap's wiring stays as drawn on n2. The b_ and c_divided designs add schematic kit devices, with no diffusion or wiring capacitance of their own. In b_, b1 keeps its extracted wiring; the comparator's tails and its nfet mirror are switched by EN and ENB, and a pull-up on its output, gated by EN, holds b1 low, and OUT with it, while EN is low and as EN rises. In c_divided the 2x ring's OUT is renamed ck and keeps its extracted wiring.

| Design | Devices added / removed | Duty (%) | Outside 45 to 55 % | Frequency (MHz) | Start greatest (ns) | idd greatest (µA) | EN low, tt (nA) | Area (µm²) |
|---|---|---|---|---|---|---|---|---|
| today | 0 / 0 | 48.51 to 62.11 | 68 | 14.47 to 22.50 | 101.96 | 70.15 | 1.344 | 1663.8 |
| a_n3 | 0 / 0 | 45.03 to 54.92 | 0 | 14.51 to 22.54 | 76.41 | 67.97 | 1.347 | not drawn |
| a_n1 | 0 / 0 | 45.42 to 55.79 | 10 | 14.53 to 22.56 | 53.11 | 67.99 | 1.347 | not drawn |
| a_n2 | 0 / 0 | 44.95 to 55.34 | 5 | 14.51 to 22.54 | 99.11 | 68.06 | 1.344 | not drawn |
| a_n3_wide | 0 / 0 | 46.96 to 57.41 | 18 | 14.30 to 22.18 | 77.25 | 68.31 | 1.347 | not drawn |
| b_mirrors_n1_n3_x1 | 14 / 2 | 52.13 to 56.62 | 39 | 14.60 to 22.70 | 77.39 | 83.71 | 1.595 | not drawn |
| b_mirrors_n1_n3_x6 | 14 / 2 | 46.19 to 53.48 | 0 | 14.21 to 22.07 | 80.08 | 88.83 | 1.595 | not drawn |
| c_ring2x | 0 / 0 | 46.89 to 63.53 | 69 | 27.51 to 45.69 | 55.53 | 70.95 | 1.344 | 1326.0 |
| c_divided | 22 / 0 | 49.68 to 49.93 | 0 | 13.75 to 22.85 | 92.22 | 72.26 | 2.514 | not drawn |

At tt, 27 °C, 1.8 V, and the shortest time between two full-swing OUT edges at any point, EN's rise included:

| Design | Frequency (MHz) | First edge (ns) | Start (ns) | idd (µA) | Duty (%) | Shortest pulse (ns) | at |
|---|---|---|---|---|---|---|---|
| today | 18.207 | 24.02 | 79.91 | 44.32 | 56.26 | 18.51 | ss_rlow_clow, -40 C, 1.98 V |
| a_n3 | 18.242 | 0.42 | 59.41 | 43.80 | 50.26 | 21.48 | ff_rlow_clow, 125 C, 1.98 V |
| a_n1 | 18.259 | 0.42 | 41.02 | 43.80 | 50.94 | 8.30 | ff_rlow_clow, 125 C, 1.8 V |
| a_n2 | 18.241 | 21.80 | 77.45 | 43.81 | 50.44 | 21.42 | ff_rlow_clow, 125 C, 1.98 V |
| a_n3_wide | 17.946 | 0.42 | 60.04 | 43.84 | 51.85 | 20.56 | ff_rlow_clow, 125 C, 1.98 V |
| b_mirrors_n1_n3_x1 | 18.378 | 0.86 | 61.34 | 54.56 | 54.62 | 19.84 | ff_rlow_clow, -40 C, 1.98 V |
| b_mirrors_n1_n3_x6 | 17.869 | 3.67 | 63.95 | 58.05 | 50.06 | 21.15 | ff_rlow_clow, 125 C, 1.98 V |
| c_ring2x | 35.737 | 13.63 | 42.13 | 45.19 | 56.92 | 9.17 | ss_rlow_clow, -40 C, 1.98 V |
| c_divided | 17.870 | 13.85 | 70.31 | 44.80 | 49.81 | 21.83 | ff_rlow_clow, 125 C, 1.98 V |

Where the duty lies at its ends:

| Design | Least at | Greatest at |
|---|---|---|
| today | ff_rlow_chigh, 125 C, 1.62 V | ss_rhigh_clow, -40 C, 1.98 V |
| a_n3 | ff_rlow_chigh, 125 C, 1.62 V | fs, -40 C, 1.98 V |
| a_n1 | ff_rlow_chigh, 125 C, 1.62 V | ss_rhigh_clow, -40 C, 1.98 V |
| a_n2 | ff_rlow_chigh, 125 C, 1.62 V | fs, -40 C, 1.98 V |
| a_n3_wide | ff_rlow_chigh, 125 C, 1.62 V | ff_rhigh_clow, 125 C, 1.98 V |
| b_mirrors_n1_n3_x1 | ss_rlow_clow, 125 C, 1.62 V | ss_rhigh_chigh, -40 C, 1.98 V |
| b_mirrors_n1_n3_x6 | ss_rlow_clow, 125 C, 1.62 V | ff_rhigh_chigh, -40 C, 1.62 V |
| c_ring2x | ff_rlow_chigh, 125 C, 1.62 V | ss_rhigh_clow, -40 C, 1.98 V |
| c_divided | ss_rlow_clow, -40 C, 1.62 V | ff_rlow_chigh, 27 C, 1.98 V |

## Worst margins

Each row's worst margin over its points, as a fraction of the limit it approaches; duty is the stretch row. c_ring2x is the 2x ring alone, whose own OUT is not meant to meet the frequency rows.

| Design | freq_tt | freq_corners | start | idd_active | idd_disabled | area | duty |
|---|---|---|---|---|---|---|---|
| today | +13.8 % | +37.5 % | +66.0 % | +53.2 % | +97.3 % | +83.4 % | -12.9 % |
| a_n3 | +14.0 % | +37.4 % | +74.5 % | +54.7 % | +97.3 % | not measured | +0.1 % |
| a_n1 | +14.1 % | +37.3 % | +82.3 % | +54.7 % | +97.3 % | not measured | -1.4 % |
| a_n2 | +14.0 % | +37.4 % | +67.0 % | +54.6 % | +97.3 % | not measured | -0.6 % |
| a_n3_wide | +12.2 % | +38.4 % | +74.3 % | +54.5 % | +97.3 % | not measured | -4.4 % |
| b_mirrors_n1_n3_x1 | +14.9 % | +36.9 % | +74.2 % | +44.2 % | +96.8 % | not measured | -2.9 % |
| b_mirrors_n1_n3_x6 | +11.7 % | +38.7 % | +73.3 % | +40.8 % | +96.8 % | not measured | +2.6 % |
| c_ring2x | -48.9 % | -26.9 % | +81.5 % | +52.7 % | +97.3 % | +86.7 % | -15.5 % |
| c_divided | +11.7 % | +36.5 % | +69.3 % | +51.8 % | +95.0 % | not measured | +9.2 % |

## The 2x ring

Sized by `bobtau ring --stages 3 --target 37.96MHz --vdd 1.8 --wiring-ff 14,21.2,15.6 -o /work/duty/designs/ring2x.yaml`, which exited with status 3 for the window misses it reported (ring2x.yaml beside this file): nfet 3/4 µm, load 2 x 0.35 x 5.25 µm of res_xhigh_po in series, MiM 2 x 1.53 x 1.53 µm in parallel, a stage; 37.96 MHz estimated at tt as built. Its start-up margin is 1.65 at ss_rlow_clow, 125 C, 1.62 V.

| Figure | Sizing's estimate, extracted | Measured, 2x ring alone | Measured, divided |
|---|---|---|---|
| least frequency (MHz) | 29.06 at ss_rhigh_chigh, -40 C, 1.62 V | 27.51 at ss_rhigh_chigh, -40 C, 1.62 V | 13.75 at ss_rhigh_chigh, -40 C, 1.62 V |
| greatest frequency (MHz) | 48.27 at ff_rlow_clow, 125 C, 1.98 V | 45.69 at ff_rlow_clow, 125 C, 1.98 V | 22.85 at ff_rlow_clow, 125 C, 1.98 V |
| tt frequency (MHz) | 37.82 | 35.737 | 17.870 |
| greatest current (µA) | 73.79 with the buffer allowance | 70.95 | 72.26 |

Every design kept OUT below 0.325 mV before EN rose, and the off bench read OUT at 0.000346 mV at most.
