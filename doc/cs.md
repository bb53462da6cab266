# The common-source stage model

`bobtau cs` evaluates the exact small-signal transfer function of one resistor-loaded
common-source stage driven from a source resistance. `bobtau ring` sizes from the same model.
The code is in `bobtau/cs.py`, the textbook estimates it is compared with are in
`bobtau/estimates.py`, and SI values are read by `bobtau/quantities.py`.

## Model

The transfer function is derived with sympy from the two node equations of the *Razavi Exercise
6.8(a)* document, §3.1. The current through Cgd is written once, from gate to drain as
s·Cgd·(Vg - Vout), and it leaves the gate node and enters the drain node:

    gate:   (Vin - Vg)/RS = s·Cgs·Vg + s·Cgd·(Vg - Vout)
    drain:  gm·Vg + Vout/RD + s·CL·Vout - s·Cgd·(Vg - Vout) = 0

Solving for Vout/Vin and scaling the denominator to D(0) = 1 gives the closed form of §3.2:

    H(s) = -gm·RD·(1 - s·Cgd/gm) / (1 + A·s + B·s²)
    A = RS·(Cgs + Cgd) + RD·(CL + Cgd) + gm·RD·RS·Cgd
    B = RS·RD·(Cgs·CL + Cgs·Cgd + Cgd·CL)

A test holds the derived A, B, H(0) and zero to these expressions symbolically. The derivation
runs once a process, and figures come from its lambdified result. `--cdb` is added to CL and
`--gds` puts 1/gds in parallel with RD, so the table names the RD' and CL' that the equations
saw.

The exact poles are the roots of D, lowest magnitude first. They are complex where A² < 4B,
which cannot occur for a stage with gm, R and C all at least zero, but the root finder does
not assume it. A double pole rounds a few ulp either side of a zero discriminant and is taken
as real. RD and the largest capacitance are taken as units before A and B are evaluated, so
that the coefficients neither under- nor overflow, and a figure that does not fit in a double
is refused rather than printed wrong.

Beside the exact poles the table gives the dominant-pole estimate -1/A and the Miller
approximation, whose input pole is -1/(RS·(Cgs + Cgd·(1 + gm·RD))) and whose output pole is
-1/(RD·(CL + Cgd·(1 + 1/(gm·RD)))). The Miller approximation has no zero.

## Command

    bobtau cs --gm 2m --rd 25k --rs 10k --cgs 40f --cgd 8f --cl 100f [--cdb F] [--gds S] [--json]

| Option | Unit | Meaning |
|---|---|---|
| `--gm` | S | transconductance, greater than zero |
| `--rd` | Ω | drain load resistance, greater than zero |
| `--rs` | Ω | source resistance driving the gate, greater than zero (the gate-node equation divides by it) |
| `--cgs`, `--cgd`, `--cl` | F | gate-source, gate-drain and drain load capacitance, zero or more |
| `--cdb` | F | drain-bulk capacitance, added to CL (default 0) |
| `--gds` | S | output conductance, 1/gds beside RD (default 0) |
| `--json` | | the same figures as JSON, keys carrying their unit (`a_s`, `re_rad_s`, `hz`) |

Values take SI prefixes, case-sensitive as in SI: f p n u µ m k M G, and `meg` (any case) for
mega as SPICE writes it. `2m` is 2e-3 and `20MHz` is 2e7. A unit may follow the prefix and must
then be the option's (Ω may be written `Ohm` or `ohm`). A negative value may follow its option
as a separate word (`--cgs -1f` is refused as negative, not taken for an option). An option
given twice is refused.

The example stage prints this table (commit 2850786):

    figure              s (rad/s)       f (Hz)
    H(0) = -gm RD'      -50 V/V
    A                   7.18 ns
    B                   1.28e-18 s^2
    zero gm/Cgd         +250 Grad/s     39.789 GHz  right half-plane
    p1 exact            -142.92 Mrad/s  22.746 MHz
    p2 exact            -5.4665 Grad/s  870.01 MHz
    p1 estimate -1/A    -139.28 Mrad/s  22.166 MHz
    Miller input pole   -223.21 Mrad/s  35.526 MHz
    Miller output pole  -369.82 Mrad/s  58.859 MHz

Poles are given by their location in the s-plane and by |s|/2π. A zero or pole that does not
exist is printed as `none` in both columns (`null` in JSON): `--cgd 0` has no zero, `--cgs 0
--cl 0` leaves one exact pole, and with all three capacitances at zero there is no pole.

Bad input stops the command with one line on stderr and exit status 2, and nothing on stdout.
This covers a missing, garbled, non-finite or wrongly signed value, a wrong unit, an unknown or
repeated option, and figures that take A, B or the zero out of floating-point range.

## Checks

| Check | Figure | Test |
|---|---|---|
| H(0) | -gm·RD = -50 V/V for the example | `tests/test_cs.py::test_h0_is_minus_gm_rd` |
| High-frequency slope | -20.00 dB/dec a decade apart, 1000 times above both poles and the zero | `test_minus_20_db_a_decade_far_above_the_poles_and_the_zero` |
| Cgd = 0 | D = (1 + s·RS·Cgs)(1 + s·RD·CL), no zero, with either RC product the larger | `test_no_cgd_gives_two_separate_rc_poles_and_no_zero` |
| The zero | +gm/Cgd = +2.5e11 rad/s, right half-plane | `tests/test_cs_zero.py`, the planted fault's test |
| s² coefficient (§5.3) | Cgs = CL = 1 nF, Cgd = 0.5 nF, RS = 1 kΩ, RD = 2 kΩ: B = 4e-12 s² (a lost cross term gives 3e-12) | `test_a_and_b_equal_the_hand_figures` |
| Miller capacitance | 50 fF at a gain of -30 is 1.55 pF | `tests/test_estimates.py::test_miller_capacitance` |
| Node pole | 10 kΩ with 5 pF is 3.183 MHz | `test_node_pole` |
| Time-constant sum | 8 + 2 + 1 ns is 14.47 MHz | `test_time_constant_sum` |
| N identical stages | ω_p·sqrt(2^(1/N) - 1), and the same from \|H\| = 1/√2 of N equal poles | `test_identical_stages` |
| Sensitivities (§2.3) | -0.476, -0.524, +0.524 for Cgs, Cgd, gm | `test_bandwidth_form_sensitivities_are_the_references` |
| Second simulation | ngspice `.ac` within 0.1 % and 0.1° at five frequencies | `tests/test_cs_ngspice.py` |

The node pole, the time-constant sum, the Miller case and the two-stage example come from
*Frequency Response: Poles, Zeros and Miller Equivalence*, the identical stages from
*Fundamentals of Amplifier Frequency Response*, §6.7, and the sensitivities from *FET
High-Frequency Equivalent Model*, §2.3. Every case is in `tests/cases/` (YAML).

### Second simulation

An ngspice deck of the same small-signal circuit (an ideal VCCS, R and C) is run at the example
stage, at five frequencies from a decade below p1 to a decade above the zero, one `ac lin 1`
point each in one launch. The test reads back the frequency at which ngspice ran each point.
Run with `pytest -s tests/test_cs_ngspice.py` at commit 2850786:

| f (Hz) | \|H\| bobtau | \|H\| ngspice | magnitude error (%) | phase bobtau (°) | phase error (°) |
|---|---|---|---|---|---|
| 2.2746e6 | 49.7517 | 49.7517 | -5.3e-9 | 174.1363 | -2.8e-10 |
| 4.6518e7 | 21.9323 | 21.9323 | -2.5e-9 | 112.9299 | -4.9e-10 |
| 9.5133e8 | 0.806786 | 0.806786 | 2.6e-10 | 42.4436 | -6.2e-11 |
| 1.9456e10 | 0.00290688 | 0.00290688 | -3.3e-9 | -23.4300 | 6.6e-9 |
| 3.9789e11 | 6.28116e-5 | 6.28116e-5 | -4.2e-9 | -84.1608 | 2.7e-10 |

A second test runs the same deck at the zero's frequency against the model with Cgd's sense
flipped. That model's phase is more than 10° away from ngspice's, so the comparison can tell
the two apart.

### Sensitivities

The bandwidth form f = gm/(2π(Cgs + Cgd(1 + gm·Rd))) of the *FET High-Frequency Equivalent
Model* document is differentiated symbolically. At gm = 10 mS, Rd = 1 kΩ, Cgs = 50 fF and
Cgd = 5 fF its sensitivities are printed beside those of the exact dominant pole. The form
assumes a source impedance of 1/gm, so the exact pole is taken with RS = 100 Ω and CL = 0
(`pytest -s tests/test_estimates.py`, commit 2850786):

| x | form | reference | exact p1 |
|---|---|---|---|
| gm | +0.5238 | +0.524 | -0.4222 |
| Cgs | -0.4762 | -0.476 | -0.2678 |
| Cgd | -0.5238 | -0.524 | -0.7322 |
| Rd | -0.4762 | | -0.6900 |
| RS | | | -0.7322 |

With RS held at 1/gm as the form assumes, the exact pole's sensitivity to gm is S_gm - S_RS =
+0.310. The exact pole also depends on RD·Cgd at the output, which the form leaves out. The
exact sensitivities come from implicit differentiation of D(p1) = 0. A test holds them to a
finite difference. Scaling every time constant by the same factor moves p1 by its inverse, so
S_RD + S_RS - S_gm = -1 and S_Cgs + S_Cgd + S_CL = -1, which the test also asserts. At a double pole they are not defined, and
the function refuses.

### Two-stage example

25 kΩ with 4 pF and 33 kΩ with 5 pF give poles at 1.5915 MHz and 964.6 kHz. The time-constant
sum of 265 ns gives 600.6 kHz, and the -3 dB point of the two real poles is 763.2 kHz. The
reference gives about 550 kHz from 315 ns, with a "rest" of 50 ns that its figures do not
give (and 315 ns itself gives 505 kHz). That figure is printed beside the tool's and gates
nothing (`pytest -s tests/test_estimates.py`, commit 2850786).

## Start-up time

`bobtau cs` loads sympy and derives H in every process, so most of its start-up is the import
of numpy, sympy and quantiphy. `tests/test_cs.py` holds what a fresh process of the example
command loads. It must not load spicelib, klayout, scipy or matplotlib, nor bobtau's kit, spice,
op or layout modules, and it must not open a file under `$PDK_ROOT`. It may load at most 150
modules beyond those that the three libraries load by themselves. At commit e8932c4 it loaded
829 modules, 132 beyond the libraries' 697, most of them for lambdify's numpy namespace
(`pytest -s tests/test_cs.py`).

The time itself is measured by `make bench`, which gates nothing. At commit e8932c4 five runs
took 0.548 s at the least, 0.582 s as the median and 0.604 s at the most (6 cores usable, load
average 0.69).

## Planted fault

`tests/faults/cgd_sense.patch` flips the sense of the Cgd current in the derivation. Its first
lines say that it is a deliberate test bug. The zero then moves to -gm/Cgd, in the left
half-plane. The `[[fault]]` entry `cgd_sense` in `signoff/ring.toml` applies the patch to a copy
of the project. It runs `.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_cs_zero.py`
from the copy's root and expects the line "the zero gm/Cgd lies in the left half-plane".
Before anything else, that test asserts that `bobtau` is imported from below the working
folder. The copy's own patched code is therefore tested and not the installed original, and the
test must be run from the project's root. A sign flip of the Cgd term at one node only leaves
the zero where it was. The zero test does not catch it, but the closed-form test in
`tests/test_cs.py` does.
