# Study: ngspice figures for the ring estimates

This folder holds the ngspice half of the ring-estimate study. For each ring sizing and point it
measures the equilibrium, the start-up root (by `.pz` and by the envelope of a transient that
starts from a small kick) and the steady oscillation that follows the defined start.
`compare.py` then runs `bobtau ring --check` at the same sizings and points and writes
`comparison.md`, which `doc/study.md` discusses.

## Circuit

Every deck holds the ring core as the subcircuit `ring_core` (ports VDD VSS n1 n2 n3), drawn
from a ring design file in `tests/cases/`. Stage k has nfet_01v8 XMk (gate n(k-1), with n0 being
n3), res_xhigh_po XRk from VDD to nk with its substrate terminal on VSS, and cap_mim_m3_1 XCk
from nk to VSS. There is no enable, start device, buffer, wiring or output load. The supply
source is the only ideal element.

| sizing | nfet W/L (µm) | res_xhigh_po w × l (µm) | cap_mim_m3_1 (µm) | chosen for |
|---|---|---|---|---|
| ring_first | 1 / 0.5 | 0.35 × 10.5 | 11 × 11 | the plan's first sizing |
| ring_mim_x4 | 1 / 0.5 | 0.35 × 10.5 | 11 × 11, 22 × 22, 11 × 11 | the MiM ×4 fault, on stage 2 |
| ring_long | 4 / 5 | 0.35 × 10.5 | 7 × 7 | a long channel |
| ring_near_critical | 1 / 3.9 | 0.35 × 10.5 | 11 × 11 | a loop gain 10 % above its critical gain |
| ring_slow | 1 / 0.5 | 0.35 × 21 | 16 × 16 | a steady frequency near 5 MHz |
| ring_fast | 1 / 0.5 | 0.35 × 10.5 | 6 × 6 | a steady frequency near 60 MHz |

In the run of 2026-12-25 at commit f308f9f, the loop gain per stage at tt was 7.01, 7.01, 4.77,
2.11, 9.77 and 7.01 in the order of the table, from the BSIM4 instance's gm and gds with R taken
as (VDD - V)/ID, and the steady frequency 19.77, 11.02, 18.21, 12.52, 5.39 and 62.53 MHz. The
nfet length of ring_near_critical was chosen from `.op` runs of L from 1.5 to 8 µm at tt, made
while sizing and not kept, and from `bobtau ring --check`, which puts the critical gain at 1.92.
ngspice's `.pz` gives up on this ring at 3.8 and 4 µm ("Pole-zero iteration limit reached"),
and `run.sh` fails on that warning, so the length is 3.9 µm.

| point | process | resistor | capacitor | temperature (°C) | VDD (V) | sizings |
|---|---|---|---|---|---|---|
| tt | tt | typical | typical | 27 | 1.8 | all six |
| ss_cold | ss | high | high | -40 | 1.62 | ring_first, ring_long |
| ff_hot | ff | low | low | 125 | 1.98 | ring_first, ring_long |

## Decks

There is one deck for each sizing and point, named `SIZING_POINT.sp`, and `decks.py` types them
all out together with `spiceinit`. The model header comes from `bobtau.spice.models` with the
kit's root written as `$PDK_ROOT`. Every resistor length is rewritten by
`bobtau.kit.correct_resistors` for the point's temperature and resistor corner, because ngspice
applies no temperature coefficient to the body of res_xhigh_po. The temperature is set with
`.option temp`. The relative tolerance is set to 1e-5 because at the default the `.op` can land
0.16 µV away from the equilibrium that the transient holds (ring_slow at tt), which is larger
than the kick.

A single ngspice launch runs four analyses in this order:

| analysis | output | content |
|---|---|---|
| `op` | `op.txt` | node voltages, supply current, and gm·(R ‖ 1/gds) of each stage with R = (VDD - V)/ID |
| `pz n1 0 n1 0 cur pol` | `poles.txt` | every pole of the ring linearised at that equilibrium |
| full-kick transient | `full.txt` | n1, n2, n3 and the supply current from the state (0, VDD, 0), held by `.ic` and released at t = 0 |
| small-kick transient | `small.txt` | n1, n2, n3 from the equilibrium with n1 held 10 nV above its `.op` value |

The full-kick run lasts 60 expected steady periods. The small-kick run lasts the number of
expected start-up periods in which the envelope grows by 10^6, rounded up to a tenth of a
period. Both use a maximum step of a 200th of the expected period. The expected figures are a
table in `decks.py` read off a first run of the decks, and they set step and stop only. The
`.ic` values of the small kick are carried by `alterparam` in two parts (rounded down to 10 µV,
and the rest), because ngspice substitutes a vector into a command with six digits only.

## Measures

`analyse.py` reads the run folders and writes `ngspice.json` (a list with one record for each
sizing and point) and `analysis.md` (the same figures as tables, each naming the run).

- The start-up root from `.pz` is the right-half-plane complex pair with the greatest real part.
- The small-kick growth rate is the slope of a straight-line fit of log(peak) against time. The
  peaks are the extrema of |v(n1) - V*| between neighbouring crossings of V*, refined by a
  parabola through the greatest sample and its neighbours. The first two peaks are skipped so
  that the kick's faster modes have died out. The frequency comes from a straight-line fit of the
  crossings that bound the same peaks. The fit is refused with fewer than 5 peaks or less than
  100 of growth between its first and last peak, and the run is refused if n1 strays 20 mV or
  more from V* anywhere.
- The steady figures are taken over the last 10 whole periods of n3, between its rising
  crossings of VDD/2. They are the frequency, each node's minimum and maximum, and the mean supply
  current. A run with fewer than 40 whole periods is refused. The frequency over the 10 periods
  before is compared with the last 10 to show that the run has settled.

Every reader refuses a missing file, a missing or repeated value, an unparsed line or a time
axis that does not rise.

## Running

`./run.sh` can be started from any folder. It needs ngspice on the PATH, `PDK_ROOT`, and the
project's virtual environment (`PYTHON` overrides `../../../.venv/bin/python`). It deletes
`runs/`, runs each deck in its own folder `runs/SIZING_POINT/` with `spiceinit` copied in as
`.spiceinit` (one thread), stops on the first error that ngspice logs, writes `runs/run.txt` (date,
commit, whether this folder or `tests/cases` had uncommitted changes, ngspice version, seconds)
and then runs `analyse.py` and `compare.py`. `compare.py` keeps the cache of `bobtau ring` in
`runs/cache`. The decks must be written again with
`.venv/bin/python doc/studies/ring_estimates/decks.py` after a sizing changes, and
`tests/test_study_ring_estimates.py` fails while they differ from what `decks.py` writes.
`runs/` is ignored by git and holds about 12 MB.

The run of 2026-12-25 at commit f308f9f (ngspice-45, clean tree) took 17 s for the ten ngspice
launches, pinned to cores 4 to 7 with `taskset -c 4-7`, and about a minute more for `compare.py`.
