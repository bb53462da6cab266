# Study: batch integration against LSODA

This folder holds the large-signal estimate of the default design, stepped for all points
together, against the LSODA integration that it replaced. `doc/study.md` discusses the result.

`run.sh` unpacks commit 2e7266b (the last with LSODA) into `runs/present` and runs `figures.py`
three times on that commit's `designs/ring.yaml` (MiM 3.14 µm), at the specification's 99 points,
schematic and extracted:

| Run | Code | What it writes |
|---|---|---|
| `--each` | commit 2e7266b, point by point | `runs/present.json`, and the last waveform that each point's measurement read, `runs/present.npz` |
| `--batch` | the working tree, all 198 runs in one batch | `runs/batch.json` |
| `--batch-tight` | the same with Newton's update limit at 0.1 µV | `runs/tight.json` |

`compare.py` then measures the LSODA waveforms once more with the working tree's
`large_signal.measure_steady`, whose current window interpolates its two end pieces, and writes
`comparison.md` (a row a run) and `comparison.json` beside the scripts. The LSODA run has a cache
of its own and the two batch runs share one; each runs in one process.
