# Views

`bobtau_ring` and `bobtau_cs_stage` each come with an xschem symbol and a LEF abstract. Both
are written by `bobtau layout` (`make views`) beside the cell's GDS and schematic netlist, into
`build/xschem/` and `build/lef/`. The committed copies in `xschem/` and `lef/` are compared with
the ones just built by the `rebuilt` check of `signoff/ring.toml` in every CI run, so a view can't
describe an older drawing. The ring's Verilog-A model, `models/bobtau_ring.va`, and its datasheet,
`doc/datasheet.md`, are written from a whole signoff run, by `bobtau veriloga` and `bobtau
datasheet`. The run's goals hold the model to the extracted ring, and `make test` compares the
datasheet with the run.

| View | Committed files | Written by | Held by |
|---|---|---|---|
| xschem symbol | `xschem/bobtau_ring.sym`, `xschem/bobtau_cs_stage.sym` | `bobtau layout` | `rebuilt`; `tests/test_xschem.py` netlists the testbenches with xschem in batch mode and runs the ring's in ngspice |
| LEF abstract | `lef/bobtau_ring.lef`, `lef/bobtau_cs_stage.lef` | `bobtau layout` | signoff's `lef` check; `rebuilt`; `tests/test_lef.py` reads each into OpenROAD beside the kit's technology LEF |
| Verilog-A model | `models/bobtau_ring.va` | `bobtau veriloga RUN -o models/bobtau_ring.va` | the `veriloga` bench and four goals in every signoff run; `tests/test_veriloga_model.py` compiles and runs it; `bobtau veriloga --compare` at a point outside the fit in `make test` |
| Datasheet | `doc/datasheet.md`, `doc/datasheet/*.png` | `bobtau datasheet RUN -o doc/datasheet.md` (`make datasheet`) | `bobtau datasheet RUN --check doc/datasheet.md` after `signoff run` in `make test` |

## Symbol

Each symbol has one pin a port, in the order of the cell's `.subckt` line. Supplies are on top
and bottom, inputs on the left and the output on the right.

| Cell | Pin | Side | Direction |
|---|---|---|---|
| bobtau_ring | VDD | top | inout |
| | VSS | bottom | inout |
| | EN | left | in |
| | OUT | right | out |
| bobtau_cs_stage | IN | left | in |
| | OUT | right | out |
| | VDD | top | inout |
| | VSS | bottom | inout |

The symbol is `type=subcircuit` with `format="@name @pinlist @symname"`. Its `spice_sym_def`
includes `../cells/CELL.spice`, resolved from the folder in which xschem found the symbol, so the
netlist of a schematic that places it carries the cell's subcircuit and needs nothing but the
kit's models. Without `spice_sym_def`, xschem 3.4.7 writes an empty `.subckt` for a symbol that
has no schematic, and that subcircuit would shadow the real cell. Note that xschem takes the
order of `@pinlist` from the included `.subckt` line, so the pins' order in the symbol file does
not matter, but their names do: a symbol whose EN and OUT pins have each other's names netlists
the testbench's EN net to the ring's OUT port (`tests/faults/symbol_pins_swapped.patch`, which
`tests/test_xschem.py` applies to a copy and expects to fail).

### Placing the ring in xschem

Keep the symbol in `xschem/`, beside the `cells/` folder of its netlist, and put that folder on
xschem's library path after the kit's settings, as `xschem/xschemrc` does:

    source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
    append XSCHEM_LIBRARY_PATH :/path/to/bobtau/xschem

Place `bobtau_ring.sym` and connect VDD, VSS, EN and OUT. The kit's `sky130_fd_pr/corner.sym`
loads the models. `xschem/bobtau_ring_tb.sch` is a complete testbench: a 1.8 V supply, EN
stepped at 20 ns, 50 fF on OUT and the tt models, with a `.control` block that prints OUT's
frequency over the 5th to the 20th rising edge. In batch mode:

    cd xschem
    xschem --rcfile xschemrc -n -s -q -x -o ../build/tb bobtau_ring_tb.sch
    cd ../build/tb && ngspice -b bobtau_ring_tb.spice

ngspice runs the netlist as xschem writes it. Where HOME has no `.xschem` folder, xschem 3.4.7
can exit without writing a netlist, so create it first. Netlisted and run by `tests/test_xschem.py` on
the ring as sized again (935a81c), the testbench printed 20.352 MHz, 0.31 % under the 20.416 MHz
that `signoff sim signoff/ring.toml tran --corner tt --schematic` gave on the same ring. `tests/test_xschem.py` holds the testbench to that figure
within 1 %. `xschem/bobtau_cs_stage_tb.sch` places the stage at its operating
point with IN at 0.9 V; the tests netlist it but don't run it.

## LEF abstract

Each abstract is a `CLASS BLOCK` macro whose `SIZE` is the cell's boundary (235/4) and whose
`ORIGIN` moves that boundary's lower left corner to 0, 0. Each port is a `PIN` with its labelled
pin shape as its `PORT`. VDD is `USE POWER` and VSS `USE GROUND`, both `DIRECTION INOUT`; EN and
IN are `INPUT` and OUT is `OUTPUT`. Every other shape of li1, met1, met2, met3 and met4 is merged
under `OBS`, without the pin shapes themselves, and the MiM top plates (capm) count as met4.

The committed abstracts were written by `bobtau layout`, the ring's at 935a81c and the stage's at
ecd3734:

| Cell | Size | Pins |
|---|---|---|
| bobtau_ring | 36.410 × 50.625 µm | VDD and VSS on met1, the whole top and bottom edge (0.6 µm rails); EN and OUT on met2, 0.23 × 0.41 µm at the west and east edge, halfway up |
| bobtau_cs_stage | 22.610 × 16.865 µm | IN, OUT, VDD and VSS on met1, on the device terminals |

### Placing the ring in an OpenROAD floorplan

Read the kit's technology LEF and cell LEF, then the ring's abstract, and place the ring as a
fixed macro after the floorplan and its tracks exist:

    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    read_lef lef/bobtau_ring.lef
    read_verilog top.v
    link_design top
    initialize_floorplan -die_area {0 0 120 120} -core_area {10 10 110 110} -site unithd
    make_tracks
    place_macro -macro_name u_clock -location {30 30} -orientation R0
    add_global_connection -net VDD -inst_pattern u_clock -pin_pattern VDD -power
    add_global_connection -net VSS -inst_pattern u_clock -pin_pattern VSS -ground
    global_connect

`top.v` instantiates the ring by its ports (`bobtau_ring u_clock (.EN(en), .OUT(clk));`). The
ring has no Liberty view, so `link_design` warns that the master has no liberty cell. The
placement can't put both EN and OUT on met2 tracks at once. Their centres lie 36.18 µm apart,
which is not a whole number of met2 pitches (0.46 µm), so `place_macro` reports that one of the
two pins is off the track grid (MPL-0002, in a floorplan of the abstract committed at ecd3734). A final GDS takes the ring's drawing from `build/gds/bobtau_ring.gds`
(`make views`), which is not committed.

## Verilog-A model

`models/bobtau_ring.va` is a behavioural model of the ring at the typical corner, for simulating
a system that the ring clocks. Its module, `bobtau_ring`, has the cell's ports in the cell's
order (VDD VSS EN OUT), so it can take the subcircuit's place in a deck.

| EN | OUT | Current from VDD |
|---|---|---|
| below half the supply | held low | the off bench's figure, `idd_off` |
| rises above half the supply | rises after the first-edge delay, gives its third edge at the start time, then runs at the fitted frequency and duty | the fitted active current, less the charge of the fitted load, plus the charge of the load on OUT |

The frequency, the first-edge delay, the start time, the active current and the duty are each a
quadratic in dv = V(VDD, VSS) - 1.8 V and dt = T - 27 °C. `bobtau veriloga RUN -o
models/bobtau_ring.va` fits them by least squares to tran's figures at the 9 points of the
typical corner (-40, 27 and 125 °C at 1.62, 1.8 and 1.98 V, 50 fF on OUT) in a whole signoff
run, and prints each fit's greatest residual. The model's first line names the command and the
commit. The temperature is the circuit's (`$temperature`, in kelvin). Outside 1.62 to 1.98 V and
-40 to 125 °C each quadratic keeps its value at the edge of that box. The datasheet lists the
fit points and the parameters.

| Figure | Greatest residual | At |
|---|---|---|
| frequency | +0.051 % | 27 °C, 1.62 V |
| first-edge delay | -0.136 % | -40 °C, 1.98 V |
| start | -0.146 % | 125 °C, 1.8 V |
| active current | -0.052 % | 27 °C, 1.62 V |
| duty | -0.276 % | 125 °C, 1.8 V |

These residuals are those that `bobtau veriloga` printed for the committed model, written from the
whole run at 935a81c in a fresh clone.

Two internal nodes carry the timing, each driven through `ddt`: the time since EN rose, and the
periods run since the start. The delays are straight functions of the first, so the first edge
and the start come at the fitted times, and the second integrates the frequency, so a supply
that moves during a run moves the frequency from then on. An event's latched time is not used,
because an `@(cross())` body ran on every step under OpenVAF and ngspice 45 (design review of
steps 10 and 11). At the operating point both nodes are held at zero, so EN high there counts as
EN rising at time zero. OUT is driven from a source with 0.7 ns edges (10 to 90 %) through
100 Ω (`edge_time`, `rout`). The model knows no process corner, no mismatch and no noise, and
its delays do not depend on the load.

### Using the model in ngspice

Compile the model with OpenVAF (`make views` does this), load it before the circuit is read, and
place it as a device whose name starts with N, ngspice's letter for a compiled model:

    openvaf models/bobtau_ring.va -o build/models/bobtau_ring.osdi

    * a sensor front end clocked by bobtau_ring's model
    .model clock bobtau_ring
    vdd vdd 0 1.8
    ven en 0 pwl(0 0 20n 0 21n 1.8)
    nclock vdd 0 en clk clock
    cclk clk 0 50f
    .control
    pre_osdi build/models/bobtau_ring.osdi
    option temp=60
    tran 0.1n 1.3u
    .endc
    .end

`pre_osdi` in `.control`, or `osdi` in a `.spiceinit`, loads the model. A parameter such as
`rout` can be given on the `.model` line. The deck needs no kit models unless the rest of the
circuit does.

### How the model is held to the ring

In every signoff run the `veriloga` bench (`doc/benches.md`) runs the compiled model with tran's
stimulus and load at tt. Stretch rows at tt only record tran's first edge, start and current and
the model's four figures, and four goals bound the model's figure over tran's: frequency, first
edge and start within 2 %, current within 5 %. A binding row's figure is its worst over its
points, so the goals use these rows. A model not written again after the ring moved fails the
goals.

| Goal | Model | tran | Ratio |
|---|---|---|---|
| `model_freq_ratio` | 18.799 MHz | 18.8026 MHz | 0.99981 |
| `model_first_edge_ratio` | 24.597 ns | 24.5958 ns | 1.00005 |
| `model_start_ratio` | 78.7171 ns | 78.7335 ns | 0.99979 |
| `model_idd_ratio` | 59.7057 µA | 59.698 µA | 1.00013 |

The figures are from the whole run at 02ebbd5, the first after the model was written.

`make test` also runs both benches at tt, 60 °C and 1.7 V, a point outside the fit, on the
extracted ring, and `bobtau veriloga build/signoff/model_check --compare` fails where the model's
frequency, first edge, start or current differs from tran's by more than 3 %. Run so after the
whole run at 02ebbd5, in its fresh clone, the model gave 18.565 MHz, 26.502 ns, 81.492 ns and
56.897 µA, and the extracted ring 18.553 MHz, 26.419 ns, 81.374 ns and 56.960 µA (+0.067,
+0.314, +0.146 and -0.110 %).

`tests/test_veriloga_model.py` compiles the committed model into a temporary folder and runs it
in one ngspice launch: at the 9 fit points against the datasheet's figures within 1 %, with EN
low for the whole run (OUT low, the disabled current), with EN toggled off and on (the restart
comes after the first-edge delay), and with EN tied high. The planted fault
`tests/faults/veriloga_enable_sense.patch` swaps the model's EN sense in a copy, and signoff
expects that test to fail.

## Datasheet

`bobtau datasheet RUN -o doc/datasheet.md` writes the datasheet from a signoff run folder
(`build/signoff/ring` after `make signoff`). `make datasheet` runs the sign-off and then this
command. The datasheet holds the pin table, every row of the specification and of the
configuration's own stretch rows with its limit, its least, tt and greatest value, the point of
its worst value and its margin, the plots in `doc/datasheet/`, the area and a picture of the
layout, the Verilog-A model's fit points and parameters, and the run that made them. Its first
line names the command. The committed datasheet was written from the whole signoff run at 02ebbd5
in a fresh clone, whose figures are the same as those of the run at 935a81c that `doc/ring.md`
reports.

`bobtau datasheet RUN --check doc/datasheet.md` rebuilds the specification table and the fit
points from the run and compares them with the committed ones. It fails where a least, tt,
greatest or worst value or a fit point's figure differs by more than 0.5 %, where a margin
differs by more than 0.5 percentage points, where the run lacks a row or fit point that the
datasheet holds, and where the run measured a row or fit point that the datasheet lacks or
leaves empty.
A missing or unreadable run folder fails with one line. `make test` runs the check after
`signoff run`, so the committed datasheet must be written again whenever the design moves a
figure by more than that. The jitter row differs from run to run, and it will be compared within
its bench's 90 % interval once the bench exists.
