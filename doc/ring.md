# Ring estimates

`bobtau ring --check FILE` evaluates a ring design file at one point (corner, temperature and
supply) and prints each stage's operating point, two estimates of the start-up root and two of
the steady frequency, the start-up margin and the supply current. It changes nothing and writes
only its cache (`build/ring/`). The models are in `bobtau/ring.py`. `doc/study.md` holds them
against ngspice.

    bobtau ring --check tests/cases/ring_first.yaml --corner ss_rhigh_chigh --temp -40 --vdd 1.62

| Option | Meaning | Default |
|---|---|---|
| `--check FILE` | the ring design file | |
| `--corner C` | tt, ss, ff, sf or fs, or ss and ff with the passive corners (`ss_rlow_chigh`, `ff_rhigh_clow` and so on) | tt |
| `--temp T` | temperature in °C | 27 |
| `--vdd V` | supply | the file's `vdd_v` |
| `--json` | the figures as JSON | |
| `--cache DIR` | cache folder | `build/ring` |

## Ring design file

The file lists the stages in ring order. Stage k drives node k, and node k is the gate of stage
k+1; the last node closes the ring on stage 1. Each stage uses the keys of the stage's own design
file (`designs/cs_stage.yaml`).

| Key | Meaning |
|---|---|
| `cell` | cell name (`bobtau_ring`) |
| `kind` | `ring` |
| `vdd_v` | supply, at most 1.98 V |
| `stages` | a list of an odd number of stages, 3 or more |
| `stages[].nfet` | `{w_um, l_um, nf}`, W the total of all fingers |
| `stages[].res` | `{w_um, l_um}`, one of the kit's res_xhigh_po widths |
| `stages[].mim` | `{w_um, l_um}` of the cap_mim_m3_1 |
| `stages[].wiring_ff` | wiring capacitance from the stage's node to VSS, in fF (0) |

A file that can't be read or breaks one of these stops the command with one line naming the
key, and a non-zero exit. `bobtau layout` accepts a ring file and says that the ring is not
drawn yet.

## Operating point and stage figures

One ngspice launch holds the ring's core (the nfets, the res_xhigh_po loads with their lengths
corrected for the temperature by `kit.correct_resistors`, the MiMs and the wiring) and a copy of
each stage's nfet. `.op` finds the ring's own DC equilibrium. Each copy is then biased at its
stage's gate and drain voltages, and two AC runs at 1 MHz drive every copy's gate and then every
copy's drain. The launch fails if a copy's drain current differs from its stage's current by
more than 0.01 % (ngspice prints these currents to six digits), or if ngspice's resistor current differs from kit.py's R by more than 1 %. The
same launch tabulates each distinct nfet's drain current and BSIM4's gate and drain charge on a
20 mV grid from -0.1 V to VDD + 0.1 V for the large-signal model. Results are cached by the
deck's text.

Each stage's figures are taken at the terminals:

| Figure | Definition |
|---|---|
| gm, gds | real part of the drain current with the gate and with the drain driven |
| Cgg, Cdd | imaginary part of the gate current with the gate driven, of the drain current with the drain driven, over ω |
| Cgd | minus the imaginary part of the gate current with the drain driven, over ω |
| Cdg | minus the imaginary part of the drain current with the gate driven, over ω |
| R | kit.py's R(w, l, corner, T) |
| C node | MiM + wiring + (Cdd - Cgd) of the stage + (Cgg - Cgd) of the next stage |
| gain | gm · (R ∥ 1/gds) |

BSIM4's capacitances are not reciprocal. At the first sizing at tt Cdg is 1.154 fF and Cgd
0.239 fF (`bobtau ring --check tests/cases/ring_first.yaml`, commit given in `doc/study.md`), so
each coupling is used in its own direction.

## Estimates

| Estimate | Model |
|---|---|
| chain | the user's model: stage k as the common-source stage of `bobtau/cs.py` with RS = R ∥ 1/gds of stage k-1, the whole node k-1 in the place of Cgs, its own Cgd and CL = 0, and H_1(s)·…·H_N(s) = 1 solved as a polynomial |
| nodal | det(G + sC) = 0 of the N node equations as a generalized eigenvalue problem, each coupling in its own direction |
| circulant | for identical stages only, the nodal model mode by mode, as a cross-check of the nodal model |
| describing function | the factor on every gm that puts the nodal model's start-up root on the imaginary axis, and the frequency there |
| large-signal | the node equations with each nfet's tabulated current and charge, integrated from the defined start (node 1 low, node 2 high, node 3 low) over 25 periods of the describing-function frequency; frequency, swing and supply current over the last 10 whole periods of the last node |

The start-up root is the root with a positive imaginary part and the greatest real part. Its
real part is the start-up growth rate and its imaginary part over 2π the start-up frequency.
That frequency is not the clock's frequency: at the first sizing it is near 54 MHz, while the
ring runs near 19.7 MHz. A point without such a root in the right half-plane prints "does not
start at POINT" and exits with 1.

The tabulated charges are BSIM4's intrinsic charges, which leave out the overlap and junction
terms. The large-signal model adds a linear charge to each device so that its capacitances at the
operating point equal the terminal figures, so the model linearised at the equilibrium is the
nodal model. The integration uses scipy's LSODA at a relative tolerance of 1e-5. The large-signal
model fails rather than gives a figure if fewer than 15 whole periods occur or if the swing of a
node falls below 0.95 of its swing five periods earlier.

The start-up margin is the least stage gain against the critical gain, that stage's gain times
the describing-function factor. For three identical one-pole stages the critical gain is 2.

## Checks

`tests/test_ring.py` holds the models to hand roots and to ngspice:

| Case | Expected |
|---|---|
| N identical one-pole stages, N = 3 and 5 | s = ωp(a·cos(π/N) - 1) + jωp·a·sin(π/N) from chain, nodal and circulant within 1e-9 |
| three stages at gain 2.001 and 1.999 | growing and decaying; the critical gain is 2 within 1e-9 |
| Cgd = 0, gds ≠ 0, unequal stages | chain and nodal agree within 1e-9 |
| one-pole stages of 17.7, 17.7 and 69.9 ns, gain 7.01, the large stage first, middle and last | 34.4 MHz, 8.3e7 /s and a critical gain of 2.31 within 1 % |
| first sizing at tt | nodal root within 2 % of ngspice's `.pz` of the same core |
