# written by `bobtau ring --stages 5 --target 19.1MHz --vdd 1.8 -o tests/cases/ring_five.yaml`; do not edit, regenerate
cell: bobtau_ring
kind: ring
vdd_v: 1.8
stages:
- nfet: {w_um: 4, l_um: 5, nf: 1}
  res: {w_um: 0.35, l_um: 3.5, segments: 2}
  mim: {w_um: 2.05, l_um: 2.05, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 4, l_um: 5, nf: 1}
  res: {w_um: 0.35, l_um: 3.5, segments: 2}
  mim: {w_um: 2.05, l_um: 2.05, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 4, l_um: 5, nf: 1}
  res: {w_um: 0.35, l_um: 3.5, segments: 2}
  mim: {w_um: 2.05, l_um: 2.05, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 4, l_um: 5, nf: 1}
  res: {w_um: 0.35, l_um: 3.5, segments: 2}
  mim: {w_um: 2.05, l_um: 2.05, units: 2}
  wiring_ff: 6.7
- nfet: {w_um: 4, l_um: 5, nf: 1}
  res: {w_um: 0.35, l_um: 3.5, segments: 2}
  mim: {w_um: 2.05, l_um: 2.05, units: 2}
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
  stages: 5
  vdd_v: 1.8
  idd_max_a: 0.00015
  wiring_ff: 6.7
  overlap_ff_per_um2: 0.0887603
  buffer_allowance_a: 1.5e-05
  start_margin_needed: 1.3
  segments: 2
  units: 2
  chosen:
    nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 7.0
    res: {w_um: 0.35, l_um: 3.5, segments: 2}
    mim: {w_um: 2.05, l_um: 2.05, units: 2}
  tt_as_built_hz: 19088100.0
  candidates:
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 5.0
    side_um: 7.8
    side_max_um: 27.555
    tt_hz: 19092700.0
    slope: -1.87952
    reach: ok
    slow_hz: 11308500.0
    fast_hz: 32179900.0
    spread: 2.84564
    worst: 0.106114
    start_ratio: 2.06332
    current_a: 0.000215843
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 7.0
    side_um: 6.765
    side_max_um: 27.555
    tt_hz: 19099600.0
    slope: -1.84921
    reach: ok
    slow_hz: 11134600.0
    fast_hz: 33126800.0
    spread: 2.97513
    worst: 0.0798108
    start_ratio: 2.60398
    current_a: 0.000167581
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 10.5
    side_um: 5.67
    side_max_um: 27.555
    tt_hz: 19100100.0
    slope: -1.80235
    reach: ok
    slow_hz: 10935100.0
    fast_hz: 34380000.0
    spread: 3.14401
    worst: 0.0450013
    start_ratio: 3.38491
    current_a: 0.000122973
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 15.0
    side_um: 4.825
    side_max_um: 27.555
    tt_hz: 19090000.0
    slope: -1.74932
    reach: ok
    slow_hz: 10769500.0
    fast_hz: 35649000.0
    spread: 3.31018
    worst: 0.00974901
    start_ratio: 4.18056
    current_a: 9.38981e-05
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 21.0
    side_um: 4.11
    side_max_um: 27.555
    tt_hz: 19108300.0
    slope: -1.68154
    reach: ok
    slow_hz: 10646700.0
    fast_hz: 37138300.0
    spread: 3.48825
    worst: -0.0316185
    start_ratio: 5.00612
    current_a: 7.33325e-05
  - nfet: {w_um: 1, l_um: 0.5, nf: 1}
    load_l_um: 30.0
    side_um: 3.435
    side_max_um: 27.555
    tt_hz: 19094700.0
    slope: -1.58853
    reach: ok
    slow_hz: 10522300.0
    fast_hz: 39005900.0
    spread: 3.70696
    worst: -0.0834966
    start_ratio: 5.93376
    current_a: 5.71451e-05
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 5.0
    side_um: 7.27
    side_max_um: 27.345
    tt_hz: 19090600.0
    slope: -1.83525
    reach: ok
    slow_hz: 11744300.0
    fast_hz: 30154100.0
    spread: 2.56755
    worst: 0.162387
    start_ratio: 1.32959
    current_a: 0.000186888
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 7.0
    side_um: 6.305
    side_max_um: 27.345
    tt_hz: 19110200.0
    slope: -1.79227
    reach: ok
    slow_hz: 11561800.0
    fast_hz: 31340200.0
    spread: 2.71067
    worst: 0.129438
    start_ratio: 1.70563
    current_a: 0.000149959
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 10.5
    side_um: 5.285
    side_max_um: 27.345
    tt_hz: 19090300.0
    slope: -1.73129
    reach: ok
    slow_hz: 11344100.0
    fast_hz: 32677700.0
    spread: 2.88059
    worst: 0.0922872
    start_ratio: 2.26913
    current_a: 0.000113411
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 15.0
    side_um: 4.49
    side_max_um: 27.345
    tt_hz: 19084200.0
    slope: -1.66139
    reach: ok
    slow_hz: 11180700.0
    fast_hz: 33977300.0
    spread: 3.03893
    worst: 0.0561872
    start_ratio: 2.87922
    current_a: 8.83231e-05
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 21.0
    side_um: 3.815
    side_max_um: 27.345
    tt_hz: 19085100.0
    slope: -1.57754
    reach: ok
    slow_hz: 11051500.0
    fast_hz: 35403800.0
    spread: 3.20354
    worst: 0.0165605
    start_ratio: 3.5614
    current_a: 6.99919e-05
  - nfet: {w_um: 1, l_um: 1, nf: 1}
    load_l_um: 30.0
    side_um: 3.165
    side_max_um: 27.345
    tt_hz: 19106500.0
    slope: -1.45778
    reach: ok
    slow_hz: 10956300.0
    fast_hz: 37269900.0
    spread: 3.40169
    worst: -0.0352762
    start_ratio: 4.39784
    current_a: 5.52255e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 5.0
    side_um: 6.465
    side_max_um: 27.075
    tt_hz: 19098300.0
    slope: -1.71801
    reach: start
    point: ss_rlow_clow, 125 C, 1.62 V
    why: does not start
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 7.0
    side_um: 5.58
    side_max_um: 27.075
    tt_hz: 19085400.0
    slope: -1.64983
    reach: ok
    slow_hz: 12232700.0
    fast_hz: 29322100.0
    spread: 2.39703
    worst: 0.185498
    start_ratio: 1.05241
    current_a: 0.000125579
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 10.5
    side_um: 4.62
    side_max_um: 27.075
    tt_hz: 19088000.0
    slope: -1.54877
    reach: ok
    slow_hz: 12065600.0
    fast_hz: 30736900.0
    spread: 2.54747
    worst: 0.146198
    start_ratio: 1.43716
    current_a: 9.92684e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 15.0
    side_um: 3.865
    side_max_um: 27.075
    tt_hz: 19086500.0
    slope: -1.43786
    reach: ok
    slow_hz: 11962900.0
    fast_hz: 31895000.0
    spread: 2.66615
    worst: 0.114028
    start_ratio: 1.87318
    current_a: 7.97843e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 21.0
    side_um: 3.215
    side_max_um: 27.075
    tt_hz: 19084900.0
    slope: -1.29461
    reach: ok
    slow_hz: 11904600.0
    fast_hz: 33034000.0
    spread: 2.77489
    worst: 0.0823885
    start_ratio: 2.38899
    current_a: 6.47089e-05
  - nfet: {w_um: 1, l_um: 2, nf: 1}
    load_l_um: 30.0
    side_um: 2.575
    side_max_um: 27.075
    tt_hz: 19087200.0
    slope: -1.11194
    reach: ok
    slow_hz: 11901000.0
    fast_hz: 34417200.0
    spread: 2.89196
    worst: 0.0439659
    start_ratio: 3.06814
    current_a: 5.2055e-05
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 5.0
    side_um: 6.18
    side_max_um: 26.78
    tt_hz: 19102100.0
    slope: -1.43829
    reach: ok
    slow_hz: 12738100.0
    fast_hz: 27811300.0
    spread: 2.18331
    worst: 0.227465
    start_ratio: 1.07676
    current_a: 0.000167819
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 7.0
    side_um: 5.165
    side_max_um: 26.78
    tt_hz: 19102700.0
    slope: -1.30324
    reach: ok
    slow_hz: 12728700.0
    fast_hz: 28421200.0
    spread: 2.23285
    worst: 0.210522
    start_ratio: 1.39926
    current_a: 0.000137407
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 10.5
    side_um: 4.05
    side_max_um: 26.78
    tt_hz: 19095200.0
    slope: -1.10495
    reach: ok
    slow_hz: 12785600.0
    fast_hz: 28841900.0
    spread: 2.25581
    worst: 0.198837
    start_ratio: 1.90556
    current_a: 0.000106266
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 15.0
    side_um: 3.13
    side_max_um: 26.78
    tt_hz: 19095500.0
    slope: -0.877073
    reach: ok
    slow_hz: 12926300.0
    fast_hz: 29062500.0
    spread: 2.24833
    worst: 0.192708
    start_ratio: 2.48909
    current_a: 8.4111e-05
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 21.0
    side_um: 2.27
    side_max_um: 26.78
    tt_hz: 19099400.0
    slope: -0.620385
    reach: ok
    slow_hz: 13175500.0
    fast_hz: 29207800.0
    spread: 2.21682
    worst: 0.188673
    start_ratio: 3.18635
    current_a: 6.75397e-05
  - nfet: {w_um: 2, l_um: 3, nf: 1}
    load_l_um: 30.0
    side_um: 1.25
    side_max_um: 26.78
    tt_hz: 19093900.0
    slope: -0.267755
    reach: ok
    slow_hz: 13663500.0
    fast_hz: 29252700.0
    spread: 2.14094
    worst: 0.187424
    start_ratio: 4.10028
    current_a: 5.39745e-05
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 5.0
    side_um: 5.34
    side_max_um: 26.485
    tt_hz: 19099900.0
    slope: -1.0446
    reach: ok
    slow_hz: 13479100.0
    fast_hz: 26707300.0
    spread: 1.98138
    worst: 0.258131
    start_ratio: 1.23051
    current_a: 0.000175118
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 7.0
    side_um: 4.14
    side_max_um: 26.485
    tt_hz: 19098900.0
    slope: -0.824583
    reach: ok
    slow_hz: 13696200.0
    fast_hz: 26689400.0
    spread: 1.94868
    worst: 0.258627
    start_ratio: 1.60066
    current_a: 0.00014229
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 10.5
    side_um: 2.7
    side_max_um: 26.485
    tt_hz: 19082900.0
    slope: -0.496993
    reach: ok
    slow_hz: 14101300.0
    fast_hz: 26279900.0
    spread: 1.86365
    worst: 0.270003
    start_ratio: 2.18465
    current_a: 0.000109223
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 15.0
    side_um: 1.12
    side_max_um: 26.485
    tt_hz: 19097100.0
    slope: -0.125111
    reach: ok
    slow_hz: 14752800.0
    fast_hz: 25713800.0
    spread: 1.74297
    worst: 0.285728
    start_ratio: 2.85768
    current_a: 8.61255e-05
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 15423800.0
  - nfet: {w_um: 3, l_um: 4, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 12084000.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 5.0
    side_um: 3.84
    side_max_um: 26.185
    tt_hz: 19092600.0
    slope: -0.542975
    reach: ok
    slow_hz: 14537700.0
    fast_hz: 25296200.0
    spread: 1.74005
    worst: 0.297327
    start_ratio: 1.36017
    current_a: 0.00018022
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 7.0
    side_um: 2.05
    side_max_um: 26.185
    tt_hz: 19088100.0
    slope: -0.214005
    reach: ok
    slow_hz: 15150100.0
    fast_hz: 24624900.0
    spread: 1.6254
    worst: 0.315974
    start_ratio: 1.76918
    current_a: 0.00014574
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 10.5
    reach: mim
    tt_hz: 16032300.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 15.0
    reach: mim
    tt_hz: 12697100.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 10143700.0
  - nfet: {w_um: 4, l_um: 5, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 7971290.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 5.0
    reach: mim
    tt_hz: 18084200.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 7.0
    reach: mim
    tt_hz: 14601600.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 10.5
    reach: mim
    tt_hz: 11271400.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 15.0
    reach: mim
    tt_hz: 8933630.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 21.0
    reach: mim
    tt_hz: 7147390.0
  - nfet: {w_um: 5, l_um: 6, nf: 1}
    load_l_um: 30.0
    reach: mim
    tt_hz: 5628100.0
  secant:
  - {side_um: 2.05, estimate_hz: 19088100.0, transient_hz: 19087000.0}
  window:
    schematic: {least_hz: 15893200.0, least_at: 'ss_rhigh_chigh, -40 C, 1.62 V', greatest_hz: 24624900.0, greatest_at: 'ff_rlow_clow,
        125 C, 1.98 V', margin_low: 0.589315, margin_high: 0.315974, tt_hz: 19864800.0}
    extracted: {least_hz: 15150100.0, least_at: 'ss_rhigh_chigh, -40 C, 1.62 V', greatest_hz: 23642300.0, greatest_at: 'ff_rlow_clow,
        125 C, 1.98 V', margin_low: 0.515006, margin_high: 0.343269, tt_hz: 19005600.0}
    least_gain: {point: 'ss_rlow_clow, 125 C, 1.62 V', gain: 1.99494, critical_gain: 1.12761, stage: 1, ratio: 1.76918}
    greatest_current: {point: 'ff_rlow_clow, 125 C, 1.98 V', core_a: 0.00013074, with_buffer_a: 0.00014574}
    misses: []
  confirmed:
  - {point: 'ss_rhigh_chigh, -40 C, 1.62 V', variant: extracted, estimate_hz: 15150100.0, transient_hz: 15139900.0, difference: 0.00066869}
  - {point: 'ff_rlow_clow, 125 C, 1.98 V', variant: schematic, estimate_hz: 24624900.0, transient_hz: 24637600.0, difference: -0.000513684}
  - {point: 'ss_rlow_clow, 125 C, 1.62 V', variant: as_built, estimate_hz: 21454500.0, transient_hz: 21454500.0, difference: -1.17816e-06}
  centred_window_hz: 17360500.0
  centred_hz: 18940900.0
  centred_worst: 0.178684
  launches: 4
  transients: 4
