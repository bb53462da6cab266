# Views

`bobtau_ring` and `bobtau_cs_stage` each come with an xschem symbol and a LEF abstract. Both
are written by `bobtau layout` (`make views`) beside the cell's GDS and schematic netlist, into
`build/xschem/` and `build/lef/`. The committed copies in `xschem/` and `lef/` are compared with
the ones just built by the `rebuilt` check of `signoff/ring.toml` in every CI run, so a view can't
describe an older drawing. The datasheet, `doc/datasheet.md`, is written from a whole signoff run
by `bobtau datasheet` and compared with the run by `make test`.

| View | Committed files | Written by | Held by |
|---|---|---|---|
| xschem symbol | `xschem/bobtau_ring.sym`, `xschem/bobtau_cs_stage.sym` | `bobtau layout` | `rebuilt`; `tests/test_xschem.py` netlists the testbenches with xschem in batch mode and runs the ring's in ngspice |
| LEF abstract | `lef/bobtau_ring.lef`, `lef/bobtau_cs_stage.lef` | `bobtau layout` | signoff's `lef` check; `rebuilt`; `tests/test_lef.py` reads each into OpenROAD beside the kit's technology LEF |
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
can exit without writing a netlist, so create it first. Netlisted and run by these commands at ecd3734, the testbench
printed 19.739 MHz, 0.31 % under the 19.800 MHz that `signoff sim signoff/ring.toml tran --corner
tt --schematic` gave at 9959dd1, whose ring is the same. `tests/test_xschem.py` holds the testbench to that figure
within 1 %. `xschem/bobtau_cs_stage_tb.sch` places the stage at its operating
point with IN at 0.9 V; the tests netlist it but don't run it.

## LEF abstract

Each abstract is a `CLASS BLOCK` macro whose `SIZE` is the cell's boundary (235/4) and whose
`ORIGIN` moves that boundary's lower left corner to 0, 0. Each port is a `PIN` with its labelled
pin shape as its `PORT`. VDD is `USE POWER` and VSS `USE GROUND`, both `DIRECTION INOUT`; EN and
IN are `INPUT` and OUT is `OUTPUT`. Every other shape of li1, met1, met2, met3 and met4 is merged
under `OBS`, without the pin shapes themselves, and the MiM top plates (capm) count as met4.

As drawn at ecd3734, whose abstracts are the committed ones:

| Cell | Size | Pins |
|---|---|---|
| bobtau_ring | 36.410 × 45.695 µm | VDD and VSS on met1, the whole top and bottom edge (0.6 µm rails); EN and OUT on met2, 0.23 × 0.41 µm at the west and east edge, halfway up |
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

## Datasheet

`bobtau datasheet RUN -o doc/datasheet.md` writes the datasheet from a signoff run folder
(`build/signoff/ring` after `make signoff`). `make datasheet` runs the sign-off and then this
command. The datasheet holds the pin table, every row of the specification with its limit, its
least, tt and greatest value, the point of its worst value and its margin, the plots in
`doc/datasheet/`, the area and a picture of the layout, and the run that made them. Its first
line names the command. The committed datasheet was written from the whole signoff run at
94000e8 (`make datasheet` in a fresh clone), whose figures are the same as those of the run at
5725bf0 that `doc/ring.md` reports.

`bobtau datasheet RUN --check doc/datasheet.md` rebuilds the specification table from the run and
compares it with the committed one. It fails where a least, tt, greatest or worst value differs by
more than 0.5 %, where a margin differs by more than 0.5 percentage points, where the run lacks
a row that the datasheet holds, and where the run measured a row that the datasheet leaves empty.
A missing or unreadable run folder fails with one line. `make test` runs the check after
`signoff run`, so the committed datasheet must be written again whenever the design moves a
figure by more than that. The jitter row differs from run to run, and it will be compared within
its bench's 90 % interval once the bench exists.
