# Ring benches

The ring's figures come from two command benches, `benches/tran.py` and `benches/off.py`, those
of its Verilog-A model from a third, `benches/veriloga.py`, and bobtau's estimate against the
extracted ring from a fourth, `benches/predict.py`. signoff runs each of them once
for every corner and every combination of its row's `at` values, from the project's root, and
judges the `name = value` lines that the bench prints on stdout. They share `benches/bench.py`
with the stage's AC bench, `benches/stage_ac.py`.

## Running a bench

A bench takes its run from signoff's environment:

| Variable | Meaning |
|---|---|
| `SIGNOFF_NETLIST` | the cell's netlist, schematic or extracted |
| `SIGNOFF_HEADER` | the models at the corner, `.temp` and `.param vdd` |
| `SIGNOFF_PROCESS`, `SIGNOFF_RES`, `SIGNOFF_CAP` | the process, resistor and capacitor corners |
| `SIGNOFF_TEMP` | temperature in °C |
| `SIGNOFF_VDD` | supply in V |
| `SIGNOFF_CLOAD` | load on OUT in F, from the row's `at` (tran, off and veriloga) |
| `SIGNOFF_DIR` | the run's own folder |
| `SIGNOFF_CORNER` | the corner's name, only recorded |

Every variable but `SIGNOFF_CORNER` must be set, and `SIGNOFF_CLOAD` must be a positive number.
Before the deck is written, the length of every res_xhigh_po in the netlist is rewritten by
`kit.correct_resistors` for the run's temperature and resistor corner, because ngspice drops the
kit's temperature coefficient of the resistor body (design review R2). A netlist in which no
res_xhigh_po is rewritten fails the run. The deck runs in `$SIGNOFF_DIR/run` with one ngspice
thread, and the bench writes what it measured to `$SIGNOFF_DIR/record.json`. signoff hands its
`[spice]` settings (the compiled model of `[spice] osdi` among them) to ngspice in a `.spiceinit`
in `$SPICE_USERINIT_DIR`. ngspice reads the run folder's own `.spiceinit` in its place, so
`bobtau.spice` copies those lines into it after bobtau's own.

A run that can't give its figures prints nothing on stdout, one line on stderr that starts with
the bench's name (`tran: SIGNOFF_CLOAD not set: run it as signoff's command bench`), and exits
with status 1. This covers a missing or unreadable variable or netlist, any error that ngspice
logs, and a waveform or value that ngspice was to write and did not. signoff counts such a run as
failed, never as a figure.

## tran

The deck holds the header, the corrected netlist and:

| Element | Value |
|---|---|
| `vdd` | source from `vdd` to 0 at `SIGNOFF_VDD` |
| `ven` | EN at 0 V until 20 ns, rising to vdd in 1 ns |
| `xdut` | `bobtau_ring` on VDD = `vdd`, VSS = 0, EN and OUT |
| `cload` | `SIGNOFF_CLOAD` from OUT to 0 |
| analysis | `option temp`, then `tran` to 1300 ns with a step and step limit of 0.1 ns |
| saved | `v(out)`, `v(en)`, `v(xdut.n1)`, `v(xdut.n2)`, `v(xdut.n3)` and `i(vdd)` into `wave.txt` |

The stop time is set by the specification, not by the design: 300 ns for the start row plus five
periods at 5 MHz, half the lowest frequency allowed. The ring nodes are probed by name, so the
bench holds after extraction as long as n1, n2 and n3 are labelled in the top cell.

A full-swing edge of OUT is a passage from below 10 % of vdd to above 90 %, or back. Its time is
OUT's last vdd/2 crossing before it reaches the far level. EN's time is its vdd/2 crossing.
Frequency, current and duty are taken over the last whole OUT periods: up to five, ending at the
last full-swing edge, none of them beginning before the third edge.

| Figure | Unit | Definition |
|---|---|---|
| `freq_mhz` | MHz | the number of those periods over their length |
| `start_ns` | ns | from EN to the third full-swing edge |
| `first_edge_ns` | ns | from EN to the first full-swing edge |
| `idd_ua` | µA | mean current from the vdd source over those periods, buffer included |
| `duty_pct` | % | time of OUT above vdd/2 over those periods, from the edge times |

`start_ns` is 1300 where OUT has no third full-swing edge, and `first_edge_ns` is 1300 where it
has none.

### A clock that stops

A ring just short of its critical gain is kicked at full size by the defined start, so it can
give many full edges before it dies (design review S1). The bench therefore prints
`freq_mhz = 0` where any of these holds:

- OUT has fewer than three full-swing edges, or fewer than two whole periods follow the third.
- The last full-swing edge lies more than one period before the stop time.
- The last full-swing edge lies less than six periods after EN, so no period five periods earlier
  can be compared.
- The peak-to-peak swing of n1, n2 or n3 in the last period (the period that ends at the last
  full-swing edge) is under 0.95 of its swing in the period five periods earlier. A node that does
  not swing in either period counts as under.

The period used by these rules is the one measured for `freq_mhz`. Where `freq_mhz` is 0,
`idd_ua` is the mean current over the last 100 ns (1200 to 1300 ns) and `duty_pct` is 0.
`start_ns` and `first_edge_ns` keep their measured values. Such a run fails the frequency rows
and the duty row at its point. Its current is that of a settled or dying ring, which can lie
within `idd_active`, so the frequency row is the one that catches the run. `record.json` gives
the rule that set the frequency to 0 (`no_clock`), the edge times and the swing ratios.

A waveform file that is missing, is not six vectors over one time scale, holds a value that is
not a number, or does not run from 0 to the stop time fails the run, and so does an EN that never
crosses vdd/2.

## off

The deck holds the header, the corrected netlist, the same supply and load, and EN tied to 0 V.
The `.op` solution is the settled state, because with EN low every ring node is held by a device
(n1 low and n2 high by the start devices, n3 low by M3) and the headers are off. The bench prints
`idd_na`, the current from the vdd source in nA. `record.json` also holds the voltages of n1, n2,
n3 and OUT. A value that ngspice does not print once as a number fails the run.

## predict

The bench runs once a corner, at each of the 11 process and passive corners at 27 °C and 1.8 V,
and takes the ring's design file as its argument (`designs/ring.yaml` in `signoff/ring.toml`). It
reads each ring node's wiring and each coupling between two ring nodes from the netlist that
signoff hands it, as `bobtau wiring` does, and sets them in the design file's ring in place of its
own figures. bobtau's large-signal estimate of that ring at the corner (`doc/ring.md`, with its
own cache in `$SIGNOFF_DIR/estimate`) is the prediction. The tran deck on the same netlist, with
the tran rows' 50 fF on OUT, is the transient, and its `freq_mhz` the frequency it is held to.

| Figure | Unit | Definition |
|---|---|---|
| `f_pred_mhz` | MHz | bobtau's estimate of the design as drawn |
| `f_sim_mhz` | MHz | the extracted ring's frequency, as tran measures it |
| `err_pct` | % | \|f_pred - f_sim\| / f_sim |

A run whose transient has no running clock, or whose design file, netlist or estimate can't be
read, fails. `.venv/bin/python benches/predict.py --summary RUN/spec/predict` prints each corner's
figures of a run and the greatest error. The estimate's launch at each corner is bobtau's own and
takes the kit's models from `PDK_ROOT`, as `bobtau ring` does.

## veriloga

The deck holds the header, the compiled model as `.model bobtau_ring_va bobtau_ring`, the same
supply, EN step, load, stop time and step as tran, and the model's instance `ndut vdd 0 en out
bobtau_ring_va`. `make views` compiles `models/bobtau_ring.va` with OpenVAF into
`build/models/bobtau_ring.osdi`, which `[spice] osdi` of `signoff/ring.toml` loads. The bench
measures OUT as tran does and prints the same five figures. OUT also stands for the ring nodes
in the sustained-swing rule, because the model has no others. The ring's netlist is read only to
compare its `.subckt bobtau_ring` ports with the model's (VDD VSS EN OUT, in that order), and a
run whose ring has other ports or another order fails, because a deck that puts the model in the
ring's place connects it by position. The bench runs at tt only, for the stretch rows that the
goals compare with tran's (`doc/views.md`).

## Runs

The figures below come from `signoff sim signoff/ring.toml tran --corner tt` and `signoff sim
signoff/ring.toml off --corner tt` at commit 216bc62, on the schematic `cells/bobtau_ring.spice`
written from `designs/ring.yaml` (two segments and two MiM units a stage).

| Corner | freq_mhz | start_ns | first_edge_ns | idd_ua | duty_pct | idd_na |
|---|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 18.910 | 74.767 | 21.047 | 42.722 | 49.959 | 1.3437 |

The buffer taps n2, which the start holds high, so OUT's first full-swing edge is its rise when
n2 first falls, and the third edge ends the first whole period of OUT.

`tests/test_tran.py` runs the same deck on the same netlist at the same corner, with ngspice's own
`meas` added, and compares the bench's figures with it. In that test at the same commit `meas`
gave a period of 52.8749 ns between OUT's 10th and 15th rising crossings of vdd/2 (18.913 MHz),
OUT's first and third crossings 21.0470 ns and 74.7670 ns after EN, and a mean supply current of
42.657 µA, where the bench's mean over its own whole periods is 42.722 µA.
