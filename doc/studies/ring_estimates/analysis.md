# Ring estimates: ngspice figures

Written by analyse.py from runs/ and runs/run.txt; do not edit.

Run of 2026-12-25: `./run.sh` in this folder, decks at commit c083ccf (clean), ngspice-45, 18 s for the ngspice launches.

## Equilibrium (`op`)

Run of 2026-12-25: `./run.sh` in this folder, decks at commit c083ccf (clean), ngspice-45, 18 s for the ngspice launches.

| sizing | point | V(n1) (V) | V(n2) (V) | V(n3) (V) | idd (uA) | gain per stage |
|---|---|---|---|---|---|---|
| ring_first | tt | 0.8585 | 0.8585 | 0.8585 | 36.78 | 7.012, 7.012, 7.012 |
| ring_mim_x4 | tt | 0.8585 | 0.8585 | 0.8585 | 36.78 | 7.012, 7.012, 7.012 |
| ring_long | tt | 0.8917 | 0.8917 | 0.8917 | 35.48 | 4.773, 4.773, 4.773 |
| ring_near_critical | tt | 1.1321 | 1.1321 | 1.1321 | 26.09 | 2.112, 2.112, 2.112 |
| ring_slow | tt | 0.7923 | 0.7923 | 0.7923 | 19.65 | 9.773, 9.773, 9.773 |
| ring_fast | tt | 0.8585 | 0.8585 | 0.8585 | 36.78 | 7.012, 7.012, 7.012 |
| ring_first | ss_cold | 0.8535 | 0.8535 | 0.8535 | 21.93 | 8.280, 8.280, 8.280 |
| ring_first | ff_hot | 0.8960 | 0.8960 | 0.8960 | 62.35 | 5.262, 5.262, 5.262 |
| ring_long | ss_cold | 0.8430 | 0.8430 | 0.8430 | 22.23 | 6.309, 6.309, 6.309 |
| ring_long | ff_hot | 1.0017 | 1.0017 | 1.0017 | 56.28 | 3.153, 3.153, 3.153 |

## Start-up root (`pz` and the small-kick transient)

Run of 2026-12-25: `./run.sh` in this folder, decks at commit c083ccf (clean), ngspice-45, 18 s for the ngspice launches.

The small-kick columns give the difference from `pz` in per cent.

| sizing | point | pz growth (1/us) | pz freq (MHz) | kick growth (1/us) | kick freq (MHz) | growth diff (%) | freq diff (%) | fit span (ns) | peaks | peak growth | largest (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring_first | tt | 140.79 | 53.987 | 140.70 | 53.986 | -0.06 | -0.00 | 74.1 | 8 | 9145 | 3.31 |
| ring_mim_x4 | tt | 83.03 | 34.232 | 82.98 | 34.231 | -0.06 | -0.00 | 116.9 | 8 | 4836 | 4.23 |
| ring_long | tt | 105.84 | 33.731 | 105.77 | 33.732 | -0.06 | +0.00 | 88.9 | 6 | 2537 | 9.22 |
| ring_near_critical | tt | 4.72 | 13.839 | 4.69 | 13.838 | -0.64 | -0.01 | 2818.3 | 78 | 467272 | 5.19 |
| ring_slow | tt | 53.59 | 18.530 | 53.59 | 18.529 | -0.00 | -0.01 | 188.9 | 7 | 5871 | 3.32 |
| ring_fast | tt | 451.78 | 169.995 | 451.59 | 169.986 | -0.04 | -0.01 | 20.6 | 7 | 2893 | 4.26 |
| ring_first | ss_cold | 113.53 | 41.044 | 113.51 | 41.041 | -0.02 | -0.01 | 85.3 | 7 | 4015 | 6.80 |
| ring_first | ff_hot | 154.52 | 68.297 | 154.38 | 68.293 | -0.09 | -0.01 | 65.9 | 9 | 8455 | 5.51 |
| ring_long | ss_cold | 107.54 | 30.821 | 107.52 | 30.821 | -0.02 | -0.00 | 81.1 | 5 | 1072 | 7.44 |
| ring_long | ff_hot | 81.98 | 35.060 | 81.88 | 35.060 | -0.12 | +0.00 | 128.4 | 9 | 11390 | 5.01 |

## Steady state (full-kick transient, last 10 whole periods of n3)

Run of 2026-12-25: `./run.sh` in this folder, decks at commit c083ccf (clean), ngspice-45, 18 s for the ngspice launches.

| sizing | point | freq (MHz) | n1 (V) | n2 (V) | n3 (V) | idd (uA) | whole periods in run | freq change from the 10 before (ppm) |
|---|---|---|---|---|---|---|---|---|
| ring_first | tt | 19.770 | 0.079 to 1.343 | 0.079 to 1.343 | 0.079 to 1.343 | 42.73 | 59 | +0.1 |
| ring_mim_x4 | tt | 11.020 | 0.057 to 1.392 | 0.139 to 1.083 | 0.146 to 1.634 | 41.85 | 59 | -0.2 |
| ring_long | tt | 18.207 | 0.137 to 1.393 | 0.137 to 1.393 | 0.137 to 1.393 | 40.15 | 59 | -0.0 |
| ring_near_critical | tt | 12.520 | 0.673 to 1.478 | 0.673 to 1.478 | 0.673 to 1.478 | 27.59 | 59 | +0.7 |
| ring_slow | tt | 5.392 | 0.042 to 1.277 | 0.042 to 1.277 | 0.042 to 1.277 | 22.80 | 59 | -0.1 |
| ring_fast | tt | 62.533 | 0.079 to 1.343 | 0.079 to 1.343 | 0.079 to 1.343 | 42.74 | 59 | +0.1 |
| ring_first | ss_cold | 11.553 | 0.046 to 1.283 | 0.046 to 1.283 | 0.046 to 1.283 | 27.47 | 59 | +0.2 |
| ring_first | ff_hot | 34.339 | 0.160 to 1.425 | 0.160 to 1.425 | 0.160 to 1.425 | 68.27 | 59 | -0.6 |
| ring_long | ss_cold | 13.146 | 0.077 to 1.264 | 0.077 to 1.264 | 0.077 to 1.264 | 26.90 | 59 | -0.1 |
| ring_long | ff_hot | 24.649 | 0.284 to 1.589 | 0.284 to 1.589 | 0.284 to 1.589 | 59.96 | 59 | +1.2 |

## Poles (`pz`)

Run of 2026-12-25: `./run.sh` in this folder, decks at commit c083ccf (clean), ngspice-45, 18 s for the ngspice launches.

Each complex pair is listed once, with its positive imaginary part.

| sizing | point | real (1/s) | imaginary (1/s) |
|---|---|---|---|
| ring_first | tt | -4.70511e+14 | 4.53060e+09 |
| ring_first | tt | -4.70484e+14 | 0.00000e+00 |
| ring_first | tt | -2.00982e+14 | 0.00000e+00 |
| ring_first | tt | -2.00972e+14 | 3.85313e+09 |
| ring_first | tt | -4.86985e+13 | 2.26260e+10 |
| ring_first | tt | -4.86215e+13 | 0.00000e+00 |
| ring_first | tt | -3.27679e+13 | 1.11836e+10 |
| ring_first | tt | -3.27353e+13 | 0.00000e+00 |
| ring_first | tt | -6.14662e+12 | 2.01654e+10 |
| ring_first | tt | -6.11168e+12 | 0.00000e+00 |
| ring_first | tt | -4.52304e+08 | 0.00000e+00 |
| ring_first | tt | 1.40789e+08 | 3.39213e+08 |
| ring_mim_x4 | tt | -4.70510e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -4.70496e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -4.70476e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -2.00978e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -2.00973e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -2.00954e+14 | 0.00000e+00 |
| ring_mim_x4 | tt | -4.86938e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -4.86537e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -4.84889e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -3.27643e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -3.27518e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -3.27178e+13 | 0.00000e+00 |
| ring_mim_x4 | tt | -6.13613e+12 | 9.21801e+09 |
| ring_mim_x4 | tt | -6.09746e+12 | 0.00000e+00 |
| ring_mim_x4 | tt | -2.94172e+08 | 0.00000e+00 |
| ring_mim_x4 | tt | 8.30289e+07 | 2.15085e+08 |
| ring_long | tt | -1.34945e+14 | 1.30904e+11 |
| ring_long | tt | -1.34390e+14 | 0.00000e+00 |
| ring_long | tt | -4.30086e+13 | 0.00000e+00 |
| ring_long | tt | -4.27243e+13 | 1.75349e+11 |
| ring_long | tt | -3.07892e+13 | 3.90201e+10 |
| ring_long | tt | -2.97923e+13 | 0.00000e+00 |
| ring_long | tt | -2.89665e+12 | 3.14520e+11 |
| ring_long | tt | -2.44518e+12 | 0.00000e+00 |
| ring_long | tt | -8.18858e+11 | 3.09649e+10 |
| ring_long | tt | -7.40561e+11 | 0.00000e+00 |
| ring_long | tt | -4.26413e+08 | 0.00000e+00 |
| ring_long | tt | 1.05835e+08 | 2.11938e+08 |
| ring_near_critical | tt | -4.82587e+14 | 3.95129e+09 |
| ring_near_critical | tt | -4.82561e+14 | 0.00000e+00 |
| ring_near_critical | tt | -1.71940e+14 | 0.00000e+00 |
| ring_near_critical | tt | -1.71926e+14 | 7.54870e+09 |
| ring_near_critical | tt | -3.29440e+13 | 2.20381e+10 |
| ring_near_critical | tt | -3.28426e+13 | 0.00000e+00 |
| ring_near_critical | tt | -7.69501e+12 | 1.13519e+10 |
| ring_near_critical | tt | -7.68610e+12 | 0.00000e+00 |
| ring_near_critical | tt | -9.33530e+11 | 2.22731e+10 |
| ring_near_critical | tt | -8.94768e+11 | 0.00000e+00 |
| ring_near_critical | tt | -1.55297e+08 | 0.00000e+00 |
| ring_near_critical | tt | 4.72295e+06 | 8.69527e+07 |
| ring_slow | tt | -4.62582e+14 | 2.25759e+09 |
| ring_slow | tt | -4.62569e+14 | 0.00000e+00 |
| ring_slow | tt | -2.01400e+14 | 0.00000e+00 |
| ring_slow | tt | -2.01396e+14 | 1.69339e+09 |
| ring_slow | tt | -4.81777e+13 | 1.04667e+10 |
| ring_slow | tt | -4.81401e+13 | 0.00000e+00 |
| ring_slow | tt | -3.22907e+13 | 5.01547e+09 |
| ring_slow | tt | -3.22763e+13 | 0.00000e+00 |
| ring_slow | tt | -6.28427e+12 | 9.51862e+09 |
| ring_slow | tt | -6.26773e+12 | 0.00000e+00 |
| ring_slow | tt | -1.48946e+08 | 0.00000e+00 |
| ring_slow | tt | 5.35931e+07 | 1.16430e+08 |
| ring_fast | tt | -4.70605e+14 | 1.48993e+10 |
| ring_fast | tt | -4.70516e+14 | 0.00000e+00 |
| ring_fast | tt | -2.01064e+14 | 0.00000e+00 |
| ring_fast | tt | -2.01033e+14 | 1.27013e+10 |
| ring_fast | tt | -4.93231e+13 | 7.25900e+10 |
| ring_fast | tt | -4.90634e+13 | 0.00000e+00 |
| ring_fast | tt | -3.29002e+13 | 3.63781e+10 |
| ring_fast | tt | -3.27977e+13 | 0.00000e+00 |
| ring_fast | tt | -6.27716e+12 | 6.48807e+10 |
| ring_fast | tt | -6.16537e+12 | 0.00000e+00 |
| ring_fast | tt | -1.45442e+09 | 0.00000e+00 |
| ring_fast | tt | 4.51783e+08 | 1.06811e+09 |
| ring_first | ss_cold | -4.43130e+14 | 4.79320e+09 |
| ring_first | ss_cold | -4.43103e+14 | 0.00000e+00 |
| ring_first | ss_cold | -1.80435e+14 | 0.00000e+00 |
| ring_first | ss_cold | -1.80426e+14 | 3.24752e+09 |
| ring_first | ss_cold | -4.79593e+13 | 2.12873e+10 |
| ring_first | ss_cold | -4.78890e+13 | 0.00000e+00 |
| ring_first | ss_cold | -3.13790e+13 | 1.23146e+10 |
| ring_first | ss_cold | -3.13542e+13 | 0.00000e+00 |
| ring_first | ss_cold | -6.06630e+12 | 1.72713e+10 |
| ring_first | ss_cold | -6.03624e+12 | 0.00000e+00 |
| ring_first | ss_cold | -3.36825e+08 | 0.00000e+00 |
| ring_first | ss_cold | 1.13535e+08 | 2.57887e+08 |
| ring_first | ff_hot | -5.20977e+14 | 3.94556e+09 |
| ring_first | ff_hot | -5.20950e+14 | 0.00000e+00 |
| ring_first | ff_hot | -2.32405e+14 | 0.00000e+00 |
| ring_first | ff_hot | -2.32395e+14 | 4.59893e+09 |
| ring_first | ff_hot | -4.98653e+13 | 2.33406e+10 |
| ring_first | ff_hot | -4.97829e+13 | 0.00000e+00 |
| ring_first | ff_hot | -3.45793e+13 | 8.56319e+09 |
| ring_first | ff_hot | -3.45337e+13 | 0.00000e+00 |
| ring_first | ff_hot | -6.18945e+12 | 2.37510e+10 |
| ring_first | ff_hot | -6.14852e+12 | 0.00000e+00 |
| ring_first | ff_hot | -5.96954e+08 | 0.00000e+00 |
| ring_first | ff_hot | 1.54521e+08 | 4.29121e+08 |
| ring_long | ss_cold | -1.33106e+14 | 1.37503e+11 |
| ring_long | ss_cold | -1.32555e+14 | 0.00000e+00 |
| ring_long | ss_cold | -3.76092e+13 | 0.00000e+00 |
| ring_long | ss_cold | -3.73321e+13 | 1.72681e+11 |
| ring_long | ss_cold | -2.83166e+13 | 9.08166e+09 |
| ring_long | ss_cold | -2.74878e+13 | 0.00000e+00 |
| ring_long | ss_cold | -2.70202e+12 | 2.71887e+11 |
| ring_long | ss_cold | -2.30887e+12 | 0.00000e+00 |
| ring_long | ss_cold | -8.05951e+11 | 2.94089e+10 |
| ring_long | ss_cold | -7.32903e+11 | 0.00000e+00 |
| ring_long | ss_cold | -3.66407e+08 | 0.00000e+00 |
| ring_long | ss_cold | 1.07544e+08 | 1.93657e+08 |
| ring_long | ff_hot | -1.42741e+14 | 1.07727e+11 |
| ring_long | ff_hot | -1.42231e+14 | 0.00000e+00 |
| ring_long | ff_hot | -5.11612e+13 | 0.00000e+00 |
| ring_long | ff_hot | -5.08786e+13 | 1.72401e+11 |
| ring_long | ff_hot | -3.36837e+13 | 1.19371e+11 |
| ring_long | ff_hot | -3.24411e+13 | 0.00000e+00 |
| ring_long | ff_hot | -3.13688e+12 | 3.66390e+11 |
| ring_long | ff_hot | -2.61799e+12 | 0.00000e+00 |
| ring_long | ff_hot | -8.39364e+11 | 3.33284e+10 |
| ring_long | ff_hot | -7.53595e+11 | 0.00000e+00 |
| ring_long | ff_hot | -4.87446e+08 | 0.00000e+00 |
| ring_long | ff_hot | 8.19779e+07 | 2.20287e+08 |
