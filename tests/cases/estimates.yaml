# Textbook estimates for bobtau/estimates.py, with the figures their sources give.
miller:
  # *Frequency Response: Poles, Zeros and Miller Equivalence*, §2: 50 fF at a gain of 30
  c: 50.0e-15
  gain: -30.0
  expected: 1.55e-12
node_pole:
  # same document, §1: 10 kOhm with 5 pF, about 3.2 MHz (3.183 MHz)
  r: 10.0e+3
  c: 5.0e-12
  expected_hz: 3.1831e+6
time_constants:
  # same document, §3: 8 + 2 + 1 ns, about 14.5 MHz
  taus: [8.0e-9, 2.0e-9, 1.0e-9]
  expected_hz: 1.4469e+7
two_stage:
  # same document, the worked example: 25 kOhm with 4 pF, 33 kOhm with 5 pF (poles near 1.6 and
  # 0.96 MHz). The text's time-constant total, about 550 kHz, adds a 50 ns "rest" that its figures
  # do not give, so it is printed beside the tool's value and gates nothing.
  stages: [{r: 25.0e+3, c: 4.0e-12}, {r: 33.0e+3, c: 5.0e-12}]
  expected_poles_hz: [1.5915e+6, 9.6458e+5]
  reference_bandwidth_hz: 5.5e+5
identical_stages:
  # *Fundamentals of Amplifier Frequency Response*, §6.7: N identical one-pole stages
  - {stages: 1, ratio: 1.0}
  - {stages: 2, ratio: 0.64359}
  - {stages: 3, ratio: 0.50980}
sensitivities:
  # *FET High-Frequency Equivalent Model*, §2.3, at gm = 10 mS, Rd = 1 kOhm, Cgs = 50 fF, Cgd = 5 fF
  point: {gm: 10.0e-3, rd: 1.0e+3, cgs: 50.0e-15, cgd: 5.0e-15}
  expected: {cgs: -0.476, cgd: -0.524, gm: 0.524}
  # the exact dominant pole at the same point, driven from 1/gm (100 Ohm) into no load
  exact_stage: {gm: 10.0e-3, rd: 1.0e+3, rs: 100.0, cgs: 50.0e-15, cgd: 5.0e-15, cl: 0.0}
