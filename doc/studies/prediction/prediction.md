Written by run.py at 0c845f5 from the predict runs of the signoff run in build/run_02ebbd5 (27 C, 1.8 V, 50 fF on OUT): bobtau's large-signal estimate of designs/ring.yaml with the extracted netlist's wiring, beside the extracted transient. Before: the core alone, every coupling counted to ground. Couplings: the couplings between ring nodes as capacitors between them. Periphery: the headers in series with the loads and the start and buffer devices' capacitance on their nodes. After: both, the estimate that the predict bench prints.

corner          extracted   before                couplings             periphery             after
ff_rhigh_chigh  16.839 MHz  17.526 MHz (+4.08 %)  17.361 MHz (+3.10 %)  17.055 MHz (+1.28 %)  16.897 MHz (+0.35 %)
ff_rhigh_clow   18.046 MHz  18.819 MHz (+4.29 %)  18.630 MHz (+3.24 %)  18.289 MHz (+1.35 %)  18.109 MHz (+0.35 %)
ff_rlow_chigh   20.481 MHz  21.364 MHz (+4.31 %)  21.161 MHz (+3.32 %)  20.741 MHz (+1.27 %)  20.548 MHz (+0.33 %)
ff_rlow_clow    21.901 MHz  22.886 MHz (+4.50 %)  22.655 MHz (+3.44 %)  22.193 MHz (+1.33 %)  21.973 MHz (+0.33 %)
fs              18.442 MHz  19.276 MHz (+4.52 %)  19.082 MHz (+3.47 %)  18.717 MHz (+1.49 %)  18.533 MHz (+0.49 %)
sf              19.169 MHz  20.010 MHz (+4.39 %)  19.816 MHz (+3.37 %)  19.411 MHz (+1.26 %)  19.226 MHz (+0.30 %)
ss_rhigh_chigh  16.313 MHz  17.030 MHz (+4.39 %)  16.866 MHz (+3.39 %)  16.545 MHz (+1.42 %)  16.389 MHz (+0.47 %)
ss_rhigh_clow   17.491 MHz  18.297 MHz (+4.61 %)  18.110 MHz (+3.54 %)  17.754 MHz (+1.50 %)  17.575 MHz (+0.48 %)
ss_rlow_chigh   19.857 MHz  20.786 MHz (+4.68 %)  20.585 MHz (+3.67 %)  20.134 MHz (+1.40 %)  19.943 MHz (+0.43 %)
ss_rlow_clow    21.242 MHz  22.278 MHz (+4.88 %)  22.048 MHz (+3.80 %)  21.554 MHz (+1.47 %)  21.336 MHz (+0.45 %)
tt              18.803 MHz  19.639 MHz (+4.45 %)  19.445 MHz (+3.41 %)  19.063 MHz (+1.39 %)  18.879 MHz (+0.40 %)
