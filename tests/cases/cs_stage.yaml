# Common-source stages for bobtau/cs.py, in SI units. Each expected figure follows
# from the closed form of the *Razavi Exercise 6.8(a)* document, §3.2 and §3.3, with its arithmetic beside it.
example:
  # the command of architecture section 1
  stage: {gm: 2.0e-3, rd: 25.0e+3, rs: 10.0e+3, cgs: 40.0e-15, cgd: 8.0e-15, cl: 100.0e-15}
  h0: -50.0                 # -gm RD
  a: 7.18e-9                # 10k*48f + 25k*108f + 2m*25k*10k*8f = 0.48 + 2.7 + 4.0 ns
  b: 1.28e-18               # 10k*25k*(4000 + 320 + 800) f^2
  zero: 2.5e+11              # +gm/Cgd, rad/s
b_cross_terms:
  # §5.3: Cgs = CL = 1 nF, Cgd = 0.5 nF; B misses a cross term at 3e-12 and both at 2e-12
  stage: {gm: 1.0e-3, rd: 2.0e+3, rs: 1.0e+3, cgs: 1.0e-9, cgd: 0.5e-9, cl: 1.0e-9}
  b: 4.0e-12                # 1k*2k*(1 + 0.5 + 0.5) nF^2
  a: 5.5e-6                 # 1k*1.5n + 2k*1.5n + 1m*2k*1k*0.5n = 1.5 + 3.0 + 1.0 us
no_cgd:
  # Cgd = 0: D = (1 + s RS Cgs)(1 + s RD CL), no zero; the input pole (1/(RS Cgs) = 2.5e9) lies above the output pole here
  stage: {gm: 2.0e-3, rd: 25.0e+3, rs: 10.0e+3, cgs: 40.0e-15, cgd: 0.0, cl: 100.0e-15}
  poles: [-4.0e+8, -2.5e+9]
no_cgd_swapped:
  # the same with the two RC products swapped, so the input pole is the lower one
  stage: {gm: 2.0e-3, rd: 10.0e+3, rs: 25.0e+3, cgs: 100.0e-15, cgd: 0.0, cl: 40.0e-15}
  poles: [-4.0e+8, -2.5e+9]
one_pole:
  # Cgs = CL = 0: B = 0, the one pole is -1/A with A = RS Cgd + RD Cgd + gm RD RS Cgd = 4.28 ns
  stage: {gm: 2.0e-3, rd: 25.0e+3, rs: 10.0e+3, cgs: 0.0, cgd: 8.0e-15, cl: 0.0}
  poles: [-2.336448598e+8]
no_pole:
  stage: {gm: 2.0e-3, rd: 25.0e+3, rs: 10.0e+3, cgs: 0.0, cgd: 0.0, cl: 0.0}
  poles: []
double_pole:
  # Cgd = 0 with RS Cgs = RD CL to the last digits: A^2 - 4B rounds a few ulp below zero, and the
  # double pole must still come out real
  stage: {gm: 1.0e-3, rd: 44594.180686074666, rs: 76251.7802375484, cgs: 3.1039472977595818e-15, cgd: 0.0, cl: 5.307452756758549e-15}
  poles: [-4.2251e+9, -4.2251e+9]
