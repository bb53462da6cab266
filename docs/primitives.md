# Primitive cells

The one-device cells of the sign-off library (architecture 3.2), drawn by bobtau's own primitives
in `bobtau/layout/devices.py` (klayout.db; every rule value from `bobtau/layout/rules.py`) and
signed off on their own: DRC (the kit's KLayout deck `sky130A_mr.drc` and Magic's full rules),
LVS (Magic extraction and netgen) and extraction, all by `signoff run signoff/ring.toml`.

## bobtau_nfet_gr

An nfet_01v8 inside a closed p-tap guard ring; ports D G S on met1, the ring and the body on S.
Design file `designs/nfet_gr.yaml`; schematic netlist `cells/bobtau_nfet_gr.spice` (written by
`bobtau layout` from that file).

Drawing: vertical gate fingers; a source column first, source and drain columns alternating, one
li strip over the licons of each column; drains joined by an li bar above the diffusion, sources
by one below, the gates by a poly bar above the drain bar with its licons under npc; an mcon row
and a met1 bar on each of the three bars. The ring is one tap frame (licon and licon.7 on both
sides: 0.41 µm wide) under psdm, 0.27 µm (difftap.3) clear of every drawn shape of the device,
with licons on all four sides and an li frame over them; the licon rows stop li.5 short of the
frame's corners. An li stub ties the source bar to the ring.

| Figure | Value | Run |
|---|---|---|
| Device | nfet_01v8, W = 2 µm in 2 fingers of 1 µm, L = 0.5 µm | `designs/nfet_gr.yaml` |
| Area (drawn extent, psdm included) | 13.148 µm² (3.46 × 3.80 µm) | A |
| Extracted wiring capacitance | 0.987 fF in all: G-S 0.696 fF, D-S 0.147 fF, D-G 0.144 fF | A |
| Extracted devices | 2 × nfet_01v8 w = 1 l = 0.5 (ad/as 0.14/0.28 µm², pd/ps 1.28/2.56 µm) | A |
| DRC, LVS, extraction | passed (KLayout and Magic DRC: no violation; LVS: 1 device, 3 ports match) | A |
| Guard ring | every nfet inside a closed p-tap loop on S | B |

- **Run A**: `bash .ci/run` on a fresh clone at commit 802e6b0 on 2 cores, 2026-12-25 (`make test`, whose
  `signoff run signoff/ring.toml` wrote `build/signoff/ring/report.json` and the extracted
  netlist `build/signoff/ring/netlists/bobtau_nfet_gr.spice`).
- **Run B**: `tests/test_guard_ring.py::test_every_default_design_passes` in the same CI run.

LVS compares the merged device: signoff merges parallel fingers before it compares sizes, so it
holds the total W (2 µm) and L (0.5 µm) within its 1 %, but not the finger count. The count is
held by `tests/test_devices.py`, which counts the drawn gates and their sizes for five sizes; the
gap stays on the pending list as `bobtau:lvs:nf`.

### The primitive at other sizes

While the primitive was written, the same cell was drawn at sixteen more sizes into folders of
`build/` and run through `signoff run signoff/design.toml -D build=build/try_W_L_NF --only
drc,lvs,pex` (2026-12-25, with the generator of commit 802e6b0). All passed drc, lvs and pex.
An earlier drawing (ring clearance 0.30 µm) passed at the default size and four more; with the
clearance at 0.27 µm, four of six sizes failed li.5 at the ring's corner licons, which had been
clear only by where the centring put them. The rows now stop li.5 short of the li frame's
corners by construction.

| W (µm) | L (µm) | fingers | area (µm²) |
|---|---|---|---|
| 0.42 | 0.15 | 1 | 7.644 |
| 0.42 | 0.18 | 1 | 7.738 |
| 0.455 | 1.0 | 1 | 10.296 |
| 0.6 | 0.25 | 1 | 7.956 |
| 0.84 | 0.15 | 2 | 8.611 |
| 0.9 | 0.15 | 2 | 8.611 |
| 1.0 | 0.5 | 1 | 10.64 |
| 1.23 | 0.33 | 1 | 9.994 |
| 1.26 | 0.15 | 3 | 9.953 |
| 1.5 | 2.0 | 1 | 17.802 |
| 2.52 | 0.15 | 6 | 13.978 |
| 3.0 | 0.15 | 3 | 12.122 |
| 4.0 | 0.5 | 8 | 25.397 |
| 5.0 | 1.0 | 4 | 26.676 |
| 7.0 | 0.35 | 5 | 20.907 |
| 10.0 | 0.5 | 2 | 26.088 |

These are working runs, not part of CI: only the default size is signed off on every change.
