# pacebias

pacebias sizes the bias circuits of wireless implant ASICs. It is proved on one block, a bias reference on SkyWater sky130 that gives eight matched outputs of 200 nA each and runs directly from a rectified 13.56 MHz carrier whose rail moves between 2.6 V and 3.8 V.

## The design

The reference sums two currents, so that its outputs stay flat over temperature. The PTAT loop is a cascoded beta multiplier whose current follows absolute temperature. The CTAT branch holds the emitter-base voltage of the kit's vertical PNP across a resistor, through an amplifier and a source follower, so its current falls with temperature. A summing stage copies a share of each into the diode of a distribution mirror, which drives eight cascoded sinks. Every device is a 5 V transistor, the kit's vertical PNP or a res_xhigh_po resistor, and no ideal element is part of the block.

The whole reference is sized, drawn and measured on its extracted netlist. `pacebias size` sizes it from the specification `design/bias_ref.toml`, the distribution mirror first from its mismatch and start-up budgets, and trims RB and RC from one ngspice run of its schematic. Its design note, `doc/sizing.md`, gives the equations, the mirror, the share of IP with both drifts at every corner, the trim, the stability and start-up of the CTAT loop, the checks and the prediction against ngspice. `pacebias schematics` writes the xschem schematics and benches from the sizing, and the Magic scripts draw the cells from it. `layout/bias_ref.tcl` places them in the top cell `bias_ref` and wires it. `doc/cells.md` describes the cells, their schematics, netlists, layouts and benches, and `doc/ptat_core.md` the PTAT core with its own benches.

| Part | State |
|---|---|
| gm/ID tables | built by `pacebias tables` for both 5 V devices at five processes and three temperatures; see `doc/tables.md` |
| sizing | `pacebias size`, checked at every locked corner, with both drifts within 13.88 % at every corner, trimmed to 200.00 nA at tt in ngspice on its schematic; see `doc/sizing.md` |
| cascode_bias, ptat_core, ctat_loop, summing_stage, mirror, bias_ref | schematics written by the tool, netlisted by xschem, drawn from the sizing, clean in DRC, LVS and extraction; see `doc/cells.md` |
| ptat_core | measured by the benches core, core_ramp and core_release at every corner; see `doc/ptat_core.md` |
| bias_ref | every row of the specification measured on the extracted netlist at every locked corner and met, apart from the stretch rows ripple and area, and each of the three planted faults caught by the row that it aims at; see `doc/cells.md` |
| crossings | the benches dc, temp and temp_rtc at the crossings of process, temperature and resistor corner outside CI, with the row tempco_rtc missed at sf with the high resistors; see `doc/crossings.md` |

## Setting up and running

You need a machine with the sky130A PDK in `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout, Python 3.11 and the `signoff` command on the path. The Tcl scripts of the layout read JSON with tcllib, which Debian packages as `tcllib`. Two commands do the rest:

    make          # builds the gm/ID tables, the sizing, the schematic and layout, and runs sign-off
    make check    # also runs the tests after the sizing; this is what CI runs

Both create a virtual environment in `.venv` and install pacebias into it, with NumPy from PyPI for the tables and pytest for the tests. `make figures` also installs matplotlib, which only the figures of the tables need. `.ci/run` installs the system packages, creates the folder that xschem needs in your home folder, runs `make check`, and prints the open items and the time that the run took. It passes with an empty home folder.

## The tool

The command line is `pacebias`. It builds and queries the gm/ID tables, sizes the core from a specification and predicts its currents, and it reads a sizes file or a sizing and writes the views that the rest of the flow needs.

| Command | Reads | Writes |
|---|---|---|
| `pacebias tables` | the kit's models | gm/ID tables in `build/tables/` |
| `pacebias lookup DEVICE PROCESS TEMP ...` | one table | every quantity at a bias point or a target gm/ID |
| `pacebias size design/bias_ref.toml` | specification, tables | `build/sizing/bias_ref.json`, every size with the predicted operating points and the trim |
| `pacebias predict --corner NAME` | sizing, tables | IP, IC, the output and the core current at a corner of the limits file |
| `pacebias predict --bench` | sizing, tables, the SIGNOFF_* variables | the bench predict: `error_pct` of each current against ngspice |
| `pacebias loop --corner NAME --vdd V` | sizing, tables, the netlist of the core | phase margin, unity-gain frequency and DC gain of the CTAT loop |
| `pacebias loop --bench` | sizing, tables, the SIGNOFF_* variables | the bench ctat_loop on the extracted reference |
| `pacebias drift --corner NAME` | sizing, a netlist of the reference | the drift of every output from -40 to 125 C and the core current at 125 C, with the documented coefficients of res_xhigh_po |
| `pacebias drift --bench` | sizing, the SIGNOFF_* variables | the bench temp_rtc on the extracted reference |
| `pacebias schematics build/sizing/bias_ref.json` | sizing | xschem schematics, symbols and testbenches in `xschem/`, and the plain bench decks in `benches/` |
| `pacebias netlist build/sizing/bias_ref.json --out FILE` | sizing | the core as one flat SPICE subcircuit `bias_core`, or with `--cell` one cell with the cells it places |
| `pacebias netlist SIZES.toml --out FILE` | sizes file | SPICE subcircuit of a cell whose sizes a sizes file gives, such as `tests/cases/ptat_core.toml` |
| `pacebias sizes SIZES.toml --json FILE` | sizes file | the sizes as JSON |

To change a bench, edit its template in `pacebias/templates/` and run `make schematics`. The placeholders in `<<` and `>>` take the cell's instance, the sizes of the replicas and the predicted node voltages from the sizing. Each testbench `xschem/NAME_tb.sch` also holds the kit's corner and the parameters `vdd` and `ramp_us`, so that you can simulate it in xschem at tt, while signoff runs the plain deck `benches/NAME.spice`.

`make tables` builds the eighteen tables that sizing reads, `make size` the sizing, `make schematics` writes the schematics and benches into `build/`, `make check-views` compares them with the committed ones, `make netlist` netlists the schematics with xschem, `make layout` draws the cells, `make tables-all` builds all thirty tables, `make bench-tables` times the build, `make figures` draws the figures of `doc/tables.md`, and `make crossings` runs the crossings of `doc/crossings.md`, outside `make check`.

The sizes file holds every device's width, length, parallel units and series stack, and every resistor's width, segment length, segment count and dummies. The reader refuses a missing key, an unknown key, a garbled file and any value outside the project's device limits, such as a drawn length over 20 um, and names the file and the key. The specification file states the output current, the number of outputs, the supply and temperature ranges, the kit, the core-current budget at tt and the corners by name, and the sizing reads the rest from the limits file.

## Files

| Path | Contents |
|---|---|
| `design/` | the specification of the reference |
| `xschem/` | xschem schematics and symbols of the cells and the top cell, and a testbench of each bench, written by `pacebias schematics`; `make check-views` compares them with fresh ones |
| `layout/` | Magic Tcl scripts that draw each cell from the sizing, and `common.tcl`, the procedures that they share |
| `benches/` | ngspice decks that signoff runs on the extracted netlists; `pacebias schematics` writes all but `ctat_loop.spice` from the templates in `pacebias/templates/`, and `temp_rtc.spice` from the template of temp |
| `signoff/` | the sign-off configuration, the locked specification and the open items |
| `doc/` | design notes, the guide to the tables with its figures, the table of review findings, and the sizing studies in `doc/study/` with their outputs |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and planted faults in `tests/faults/` |

`make lock` copies the locked specification into `signoff/`. It is never run in CI, and `signoff run` compares the copy with the locked one.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, Netgen LVS, extraction and the benches on the extracted netlists, and judges them against the specification in `signoff/bias_ref.limits.toml`. Run it with `make signoff`, or directly:

    signoff run signoff/bias_ref.toml

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is an open item in `signoff/pending`, and each of those rows says why it is still open. The rows whose key starts with `pacebias:` are the project's own open items, which signoff does not judge, such as a figure missed at a crossing outside CI, and no release is cut while the list holds any row.

The benches dc, line, temp, startup, mc, rout and ripple are the decks of the whole reference, which `doc/cells.md` describes. The bench predict is the command `pacebias predict --bench`, which compares the sizing's prediction with ngspice on the extracted netlist at each corner, and the bench ctat_loop is `pacebias loop --bench`, which breaks the CTAT loop at the follower's gate in a copy of the extracted netlist and prints the phase margin for the project's row ctat_pm. The bench temp_rtc is `pacebias drift --bench`, which gives every res_xhigh_po of the extracted netlist the temperature coefficients that the kit documents and ngspice drops, and runs the deck `benches/temp_rtc.spice` on it for the rows tempco_rtc and icore_rtc. The faults check of signoff plants each patch of `tests/faults/` in a copy of the project, rebuilds what it touches, and runs the row that it aims at. resistor_halved draws RB at half its length in the schematics and the layout and must fail iout, startup_removed takes the injector MNI out of the schematics and the layout and must fail startup, and cascode_shorted straps the cascode of output 4 in the mirror's layout alone and must fail rout. `make signoff` ends with a line that gives the time of the run and its count of ngspice runs of decks and of bench commands. To see what a bench prints while you work, use `signoff sim`, for example `signoff sim signoff/bias_ref.toml core` for the PTAT core at every corner on the extracted netlist. The benches core_ramp and core_release time the core's start-up after a supply ramp and after the release of its held zero state, and `core_op` with `--schematic` gives the headroom and the currents of the start-up.
