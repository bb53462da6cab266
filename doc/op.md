# Device operating point

`bobtau op` gives the bias and the small-signal figures of one nfet_01v8 or pfet_01v8 at a
drain current, a drain voltage, a corner and one or more temperatures, in one ngspice launch.
The figures are those the common-source stage model of `bobtau cs` needs (`doc/cs.md`), and
`bobtau ring` sizes from them. The code is in `bobtau/op.py`.

## Figures

The body is tied to the source. Each figure is defined by what an AC run at the bias sees at the
terminals, at 1 MHz:

| Figure | Definition |
|---|---|
| gm | Re(Id) with the gate driven |
| gds | Re(Id) with the drain driven |
| Cgd | -Im(Ig)/ω with the drain driven |
| Cgs | Cgg - Cgd, where Cgg = Im(Ig)/ω with the gate driven; Cgs holds Cgb, which is in parallel with it in a common-source stage |
| Cdb | Cdd - Cgd, where Cdd = Im(Id)/ω with the drain driven |

The BSIM4 instance values that ngspice reports are not these figures. They are intrinsic charge
derivatives with their own signs, and they leave the overlap out. At the example point below
the nfet instance gives cgd = 1.171 aF, cgs = -1.041 fF and cdb = -0.094 fF. The terminals see
Cgd = 474.6 aF, Cgs = 1.918 fF and Cdb = 321.9 aF (`pytest -s tests/test_op.py`, commit 93f0129).

## Command

    bobtau op --dev nfet_01v8 --w 2 --l 0.15 --id 25u --corner ss [--temp -40,27,125] [--vds V] [--vdd V] [--nf N] [--json] [--verbose]

| Option | Meaning |
|---|---|
| `--dev` | `nfet_01v8` or `pfet_01v8` (the kit's `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`) |
| `--w`, `--l` | total width (all fingers) and length in µm, plain numbers |
| `--nf` | fingers (1); W/nf must lie within the kit's bins |
| `--id` | drain current, a magnitude (`25u`) |
| `--corner` | process corner: tt, ss, ff, sf, fs |
| `--temp` | temperature in °C (27); several, comma-separated, run in the same launch |
| `--vdd` | supply (1.8 V); the gate is swept from 0 to it |
| `--vds` | drain-source voltage, a magnitude (vdd/2) |
| `--cache` | cache folder (`build/op`) |
| `--verbose` | prints the number of ngspice launches the call made, on stderr |

For the pfet, VGS and VDS are given from the source and ID into the drain, so all three are
negative. gm, gds and the capacitances are positive for both devices. The output says so.

The deck loads the kit's section for the corner, as the sign-off builds it. It sweeps VGS from 0
to VDD in 1 mV steps and finds the VGS at which ID equals `--id` with `meas`. It then sweeps a
step either side in 10 µV steps, finds VGS again, runs `.op` there, and runs two AC points, the
gate driven and then the drain. Temperatures loop inside the one `.control` block.

The example at ss, 27 °C gives (commit 93f0129, `--temp -40,27,125`):

| Figure | nfet -40 °C | nfet 27 °C | nfet 125 °C | pfet 27 °C |
|---|---|---|---|---|
| VGS | 852.4 mV | 818.21 mV | 778.16 mV | -1.0064 V |
| ID | 25 µA | 25 µA | 25 µA | -25 µA |
| gm | 347.4 µS | 306.81 µS | 265.71 µS | 162.61 µS |
| gds | 15.895 µS | 13.943 µS | 11.794 µS | 15.969 µS |
| Cgs | 1.9638 fF | 1.9181 fF | 1.8819 fF | 2.1072 fF |
| Cgd | 475.12 aF | 474.64 aF | 474.06 aF | 52.859 aF |
| Cdb | 321.55 aF | 321.88 aF | 322.29 aF | 361.43 aF |

The pfet's Cgd is about a ninth of the nfet's at the same W and L. The kit gives the bins that
serve this size cgdo = 2.45e-10 F/m for the nfet and 5.25e-11 F/m for the pfet, and the pfet's
overlap also carries a bias-dependent cgdl term.

## Cache

Each point is stored in `build/op/` as JSON, under a hash of the device, W, L, nf, corner,
VDS, ID, VDD, temperature and `$PDK_ROOT`. A call runs ngspice only for the temperatures it
does not find there, and a call whose points are all stored makes no launch. An entry that does
not match its request, or that holds a figure that is not a finite number, is not used. Entries
are written under a temporary name and renamed. A refused request writes none.

## Refusals

An unknown device (`nokit_nfet`) or corner (`nokit`), an L or a W/nf outside the kit's bins
(0.15 µm and 0.42 µm at the least for both devices, read from the model file), a VDS above VDD,
and a value that is not a finite number greater than zero are refused before ngspice starts.
A current that the device can't carry at |VGS| = VDD, or one below what it carries at VGS = 0,
is refused after the sweep. Each refusal is one line on stderr with exit status 2, and nothing
is cached.

## Check against a second deck

`tests/test_op.py::test_op_figures_equal_the_ac_run_of_their_definition` runs a deck written
apart from bobtau's. It places one instance a measurement at the VGS that `bobtau op` found, with
no `alter` and at 100 kHz. gm and gds are taken from DC differences (±1 mV on VGS, ±10 mV on
VDS) rather than from the AC run. Every figure must agree within 2 %. At commit 93f0129 the largest
difference was 2.0e-4 % (nfet gds). The ID at the found VGS was within 2e-6 of `--id` for both
devices.

## ngspice behaviour found on the way

- A `$&vector` substitution in a `.control` block writes six significant digits.
  `alter vg dc = $&vgs` therefore moved VGS by up to 1 µV and ID by 2e-5 of its value.
  `alter vg dc = vgs` takes the vector at full precision, and `bobtau op` uses it.
- A vector made by `let` belongs to the plot of the last analysis, and is gone after the next
  one. ngspice only warns when it is printed later ("vector ... is not available or has zero
  length"), so `bobtau/spice.py` counts that warning as an error.
