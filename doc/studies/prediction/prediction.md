Written by run.py at 545a292 from the predict runs in sim_predict_all/spec/predict (27 C, 1.8 V, 50 fF on OUT): bobtau's large-signal estimate of designs/ring.yaml with the extracted netlist's wiring, beside the extracted transient. Before: the core alone, every coupling counted to ground. Couplings: the couplings between ring nodes as capacitors between them. Periphery: the headers in series with the loads and the start and buffer devices' capacitance on their nodes. After: both, the estimate that the predict bench prints.

corner          extracted   before                couplings             periphery             after
ff_rhigh_chigh  16.720 MHz  17.506 MHz (+4.70 %)  17.343 MHz (+3.73 %)  16.963 MHz (+1.46 %)  16.809 MHz (+0.53 %)
ff_rhigh_clow   17.099 MHz  17.916 MHz (+4.78 %)  17.746 MHz (+3.79 %)  17.349 MHz (+1.47 %)  17.189 MHz (+0.53 %)
ff_rlow_chigh   20.232 MHz  21.194 MHz (+4.76 %)  20.993 MHz (+3.77 %)  20.521 MHz (+1.43 %)  20.332 MHz (+0.49 %)
ff_rlow_clow    20.674 MHz  21.670 MHz (+4.82 %)  21.461 MHz (+3.81 %)  20.970 MHz (+1.43 %)  20.773 MHz (+0.48 %)
fs              17.857 MHz  18.768 MHz (+5.10 %)  18.584 MHz (+4.07 %)  18.163 MHz (+1.72 %)  17.990 MHz (+0.75 %)
sf              18.564 MHz  19.448 MHz (+4.76 %)  19.265 MHz (+3.78 %)  18.821 MHz (+1.38 %)  18.648 MHz (+0.45 %)
ss_rhigh_chigh  16.213 MHz  17.029 MHz (+5.03 %)  16.867 MHz (+4.03 %)  16.486 MHz (+1.69 %)  16.333 MHz (+0.74 %)
ss_rhigh_clow   16.584 MHz  17.433 MHz (+5.12 %)  17.263 MHz (+4.10 %)  16.866 MHz (+1.70 %)  16.706 MHz (+0.74 %)
ss_rlow_chigh   19.630 MHz  20.633 MHz (+5.11 %)  20.433 MHz (+4.09 %)  19.952 MHz (+1.64 %)  19.764 MHz (+0.68 %)
ss_rlow_clow    20.062 MHz  21.101 MHz (+5.18 %)  20.893 MHz (+4.14 %)  20.393 MHz (+1.65 %)  20.197 MHz (+0.67 %)
tt              18.207 MHz  19.106 MHz (+4.94 %)  18.922 MHz (+3.93 %)  18.493 MHz (+1.57 %)  18.320 MHz (+0.62 %)
