# written by `bobtau ring --stages 7 --target 19.1MHz --vdd 1.8 -o tests/cases/ring_seven.yaml`; do not edit, regenerate
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 2, l_um: 3, nf: 1}
  res: {w_um: 0.35, l_um: 7.5, segments: 2}
  mim: {w_um: 1.775, l_um: 1.775, units: 2}
  wiring_ff: 6.7
enable:
  inverter:
    nfet: {w_um: 0.42, l_um: 0.15, nf: 1}
    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}
  header: {w_um: 4, l_um: 0.15, nf: 1}
start:
  pull_down: {w_um: 0.42, l_um: 0.15, nf: 1}
  pull_up: {w_um: 0.42, l_um: 0.15, nf: 1}
buffer:
  first:
    nfet: {w_um: 0.42, l_um: 4, nf: 1}
    pfet: {w_um: 1.26, l_um: 1, nf: 1}
  gate:
    nfet: {w_um: 0.84, l_um: 0.15, nf: 1}
    pfet: {w_um: 0.84, l_um: 0.15, nf: 1}
  last:
    nfet: {w_um: 1, l_um: 0.15, nf: 1}
    pfet: {w_um: 2, l_um: 0.15, nf: 1}
sizing:
  target_hz: 19100000.0
  stages: 7
  vdd_v: 1.8
  idd_max_a: 0.00015
  wiring_ff: 6.7
  overlap_ff_per_um2: 0.0887603
  buffer_allowance_a: 1.5e-05
  start_margin_needed: 1.3
  segments: 2
  units: 2
  chosen:
    nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 15.0
    res: {w_um: 0.35, l_um: 7.5, segments: 2}
    mim: {w_um: 1.775, l_um: 1.775, units: 2}
  tt_as_built_hz: 19099900.0
  candidates:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 5.0
    side_um: 6.44
    side_max_um: 22.705
    tt_hz: 19105400.0
    slope: -1.83479
    reach: ok
    slow_hz: 11359600.0
    fast_hz: 32574400.0
    spread: 2.86757
    worst: 0.0951548
    start_ratio: 2.29664
    current_a: 0.000288745
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 7.0
    side_um: 5.565
    side_max_um: 22.705
    tt_hz: 19086400.0
    slope: -1.79314
    reach: ok
    slow_hz: 11183100.0
    fast_hz: 33563700.0
    spread: 3.00129
    worst: 0.0676737
    start_ratio: 2.89801
    current_a: 0.000221576
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 10.5
    side_um: 4.63
    side_max_um: 22.705
    tt_hz: 19102400.0
    slope: -1.72955
    reach: ok
    slow_hz: 11009900.0
    fast_hz: 35020000.0
    spread: 3.18078
    worst: 0.0272226
    start_ratio: 3.76624
    current_a: 0.000160214
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 15.0
    side_um: 3.905
    side_max_um: 22.705
    tt_hz: 19112500.0
    slope: -1.65366
    reach: ok
    slow_hz: 10874300.0
    fast_hz: 36577600.0
    spread: 3.36367
    worst: -0.0160444
    start_ratio: 4.65026
    current_a: 0.000120623
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 21.0
    side_um: 3.295
    side_max_um: 22.705
    tt_hz: 19087400.0
    slope: -1.56231
    reach: ok
    slow_hz: 10749200.0
    fast_hz: 38332000.0
    spread: 3.56604
    worst: -0.0647778
    start_ratio: 5.56664
    current_a: 9.28326e-05
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 30.0
    side_um: 2.705
    side_max_um: 19.46
    tt_hz: 19107500.0
    slope: -1.42679
    reach: ok
    slow_hz: 10676700.0
    fast_hz: 40869200.0
    spread: 3.8279
    worst: -0.135255
    start_ratio: 6.59506
    current_a: 7.10948e-05
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 5.0
    side_um: 5.975
    side_max_um: 22.525
    tt_hz: 19085900.0
    slope: -1.76949
    reach: ok
    slow_hz: 11792100.0
    fast_hz: 30562400.0
    spread: 2.59177
    worst: 0.151046
    start_ratio: 1.47891
    current_a: 0.000251922
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 7.0
    side_um: 5.15
    side_max_um: 22.525
    tt_hz: 19099400.0
    slope: -1.71479
    reach: ok
    slow_hz: 11628100.0
    fast_hz: 31825700.0
    spread: 2.73697
    worst: 0.115952
    start_ratio: 1.89654
    current_a: 0.000199619
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 10.5
    side_um: 4.27
    side_max_um: 22.525
    tt_hz: 19104000.0
    slope: -1.62908
    reach: ok
    slow_hz: 11456600.0
    fast_hz: 33340100.0
    spread: 2.91013
    worst: 0.073885
    start_ratio: 2.52178
    current_a: 0.000148477
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 15.0
    side_um: 3.58
    side_max_um: 22.525
    tt_hz: 19120000.0
    slope: -1.52655
    reach: ok
    slow_hz: 11340900.0
    fast_hz: 34874500.0
    spread: 3.07511
    worst: 0.0312643
    start_ratio: 3.19784
    current_a: 0.000113822
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 21.0
    side_um: 2.995
    side_max_um: 22.525
    tt_hz: 19087000.0
    slope: -1.41647
    reach: ok
    slow_hz: 11232900.0
    fast_hz: 36513100.0
    spread: 3.25056
    worst: -0.0142535
    start_ratio: 3.95246
    current_a: 8.87636e-05
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 30.0
    side_um: 2.42
    side_max_um: 19.105
    tt_hz: 19098700.0
    slope: -1.23909
    reach: ok
    slow_hz: 11192200.0
    fast_hz: 38827000.0
    spread: 3.46912
    worst: -0.078527
    start_ratio: 4.8756
    current_a: 6.8762e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 5.0
    side_um: 5.235
    side_max_um: 22.25
    tt_hz: 19110400.0
    slope: -1.6107
    reach: start
    point: ss_rlow_clow, 125 C, 1.62 V
    why: does not start
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 7.0
    side_um: 4.465
    side_max_um: 22.25
    tt_hz: 19098400.0
    slope: -1.51669
    reach: ok
    slow_hz: 12375100.0
    fast_hz: 29735500.0
    spread: 2.40284
    worst: 0.174013
    start_ratio: 1.16759
    current_a: 0.000168341
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 10.5
    side_um: 3.62
    side_max_um: 22.25
    tt_hz: 19108100.0
    slope: -1.36535
    reach: ok
    slow_hz: 12282700.0
    fast_hz: 31302400.0
    spread: 2.54851
    worst: 0.130488
    start_ratio: 1.59239
    current_a: 0.000130831
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 15.0
    side_um: 2.945
    side_max_um: 22.25
    tt_hz: 19112000.0
    slope: -1.20388
    reach: ok
    slow_hz: 12262300.0
    fast_hz: 32545800.0
    spread: 2.65414
    worst: 0.0959503
    start_ratio: 2.0724
    current_a: 0.000103355
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 21.0
    side_um: 2.35
    side_max_um: 22.25
    tt_hz: 19111000.0
    slope: -1.00877
    reach: ok
    slow_hz: 12304300.0
    fast_hz: 33800000.0
    spread: 2.74701
    worst: 0.061112
    start_ratio: 2.63825
    current_a: 8.2349e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 30.0
    side_um: 1.74
    side_max_um: 18.445
    tt_hz: 19095200.0
    slope: -0.748941
    reach: ok
    slow_hz: 12439300.0
    fast_hz: 35355200.0
    spread: 2.84221
    worst: 0.0179123
    start_ratio: 3.37975
    current_a: 6.49373e-05
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 5.0
    side_um: 4.74
    side_max_um: 21.96
    tt_hz: 19100700.0
    slope: -1.21363
    reach: ok
    slow_hz: 13039700.0
    fast_hz: 27714300.0
    spread: 2.12537
    worst: 0.230159
    start_ratio: 1.18943
    current_a: 0.000227056
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 7.0
    side_um: 3.81
    side_max_um: 21.96
    tt_hz: 19101200.0
    slope: -1.02778
    reach: ok
    slow_hz: 13147900.0
    fast_hz: 28235000.0
    spread: 2.14749
    worst: 0.215694
    start_ratio: 1.5422
    current_a: 0.000183666
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 10.5
    side_um: 2.745
    side_max_um: 21.96
    tt_hz: 19092000.0
    slope: -0.742866
    reach: ok
    slow_hz: 13391400.0
    fast_hz: 28410900.0
    spread: 2.12158
    worst: 0.210809
    start_ratio: 2.09277
    current_a: 0.00013969
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 15.0
    side_um: 1.775
    side_max_um: 21.96
    tt_hz: 19099900.0
    slope: -0.427155
    reach: ok
    slow_hz: 13788800.0
    fast_hz: 28391600.0
    spread: 2.05903
    worst: 0.211345
    start_ratio: 2.72246
    current_a: 0.000108811
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 17802000.0
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 13855700.0
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 5.0
    side_um: 3.515
    side_max_um: 21.655
    tt_hz: 19096300.0
    slope: -0.65936
    reach: ok
    slow_hz: 14171400.0
    fast_hz: 26088300.0
    spread: 1.84091
    worst: 0.275326
    start_ratio: 1.34907
    current_a: 0.00023656
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 7.0
    side_um: 2.195
    side_max_um: 21.655
    tt_hz: 19101100.0
    slope: -0.347611
    reach: ok
    slow_hz: 14681700.0
    fast_hz: 25728400.0
    spread: 1.75241
    worst: 0.285323
    start_ratio: 1.74717
    current_a: 0.000189989
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 10.5
    reach: mim
    tt_hz: 17027100.0
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 15.0
    reach: mim
    tt_hz: 13411900.0
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 10660700.0
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 8332880.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 5.0
    reach: mim
    tt_hz: 18088600.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 7.0
    reach: mim
    tt_hz: 14532600.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 10.5
    reach: mim
    tt_hz: 11151300.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 15.0
    reach: mim
    tt_hz: 8794200.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 7005850.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 5494880.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 5.0
    reach: mim
    tt_hz: 12668500.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 7.0
    reach: mim
    tt_hz: 10194600.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 10.5
    reach: mim
    tt_hz: 7833020.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 15.0
    reach: mim
    tt_hz: 6182700.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 4934560.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 3878270.0
  secant:
  - {side_um: 1.775, estimate_hz: 19099900.0, transient_hz: 19041300.0}
  window:
    schematic: {least_hz: 15567300.0, least_at: 'ss_rhigh_chigh, -40 C, 1.62 V', greatest_hz: 28391600.0, greatest_at: 'ff_rlow_clow,
        125 C, 1.98 V', margin_low: 0.556732, margin_high: 0.211345, tt_hz: 21335800.0}
    extracted: {least_hz: 13788800.0, least_at: 'ss_rhigh_chigh, -40 C, 1.62 V', greatest_hz: 25319100.0, greatest_at: 'ff_rlow_clow,
        125 C, 1.98 V', margin_low: 0.378883, margin_high: 0.296691, tt_hz: 18935000.0}
    least_gain: {point: 'ss_rlow_clow, 125 C, 1.62 V', gain: 2.91466, critical_gain: 1.0706, stage: 1, ratio: 2.72246}
    greatest_current: {point: 'ff_rlow_clow, 125 C, 1.98 V', core_a: 9.38112e-05, with_buffer_a: 0.000108811}
    misses: []
  confirmed:
  - {point: 'ss_rhigh_chigh, -40 C, 1.62 V', variant: extracted, estimate_hz: 13788800.0, transient_hz: 13726100.0, difference: 0.00456785}
  - {point: 'ff_rlow_clow, 125 C, 1.98 V', variant: schematic, estimate_hz: 28391600.0, transient_hz: 28331900.0, difference: 0.00210736}
  - {point: 'ss_rlow_clow, 125 C, 1.62 V', variant: as_built, estimate_hz: 22459800.0, transient_hz: 22405000.0, difference: 0.00244576}
  centred_window_hz: 17623600.0
  centred_hz: 18432400.0
  centred_worst: 0.142077
  launches: 11
  transients: 4
