# Cells of the bias reference

The core of the bias reference is drawn as four cells, the distribution mirror as a fifth, and the top cell `bias_ref` places them. Each has its own xschem schematic, xschem netlist and Magic layout, all written from the sizing file `build/sizing/bias_ref.json`. The cell `bias_core` places the first three and adds MD with one cascoded output copy, as a schematic that the trim and two benches simulate.

| Cell | Ports | Holds |
|---|---|---|
| cascode_bias | vdd vss nc pc | MNB and MN3 on nc, MPB on pc, each a stack of 0.42 um by 20 um devices |
| ptat_core | vdd vss pg pc nc ng rb | the PTAT pair with RB, the PMOS mirror, the loop cascodes, the start-up, the dummies and the cell cascode_bias |
| ctat_loop | vdd vss pg pc nc ng cp e rc | the emitter copy MPE, the PNP, the amplifier, the follower MNF with RC, and the dummies |
| summing_stage | vdd vss pg pc cp sum | the follower's diode MPF, its copy MCO, the PTAT copy MPO, their cascodes and the dummies |
| mirror | vss pc sum out1 to out8 | MD with its cascode MDC, the eight sinks MO1 to MO8 with their cascodes MOC1 to MOC8, and the dummies |
| bias_core | vdd vss out | ptat_core, ctat_loop, summing_stage, MD and its output copy MO with their cascodes |
| bias_ref | vdd vss out1 to out8 | ptat_core, ctat_loop, summing_stage and mirror |

The ports rb, e and rc bring the nets of RB, the emitter and RC to the level above, so that a bench reads them there.

## Schematics

`pacebias schematics build/sizing/bias_ref.json` writes the schematic and the symbol of every cell into `xschem/`, with the kit's symbols from `$PDK_ROOT/sky130A/libs.tech/xschem`. Each group of devices of the topology in `pacebias/netlist.py` is a block of the sheet under its own title. Every pin ends in a short wire with a label of its net, a stack is drawn as a column of its devices, and a resistor as a row of its segments. The schematics say on the sheet that the tool wrote them. Change the specification, the sizing equations or the topology, not the schematic.

To open a schematic, start xschem in that folder with the kit's settings:

    cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc ptat_core.sch

The writer refuses a sizing that lacks a device of the cell or of a cell that it places, a transistor shorter than 0.5 um, longer than 20 um or narrower than 0.42 um, a resistor segment outside 0.5 to 20 um or of a width that the kit has no symbol for, and a PNP other than the kit's two, and names the device and the size.

`make schematics` writes the same files into `build/xschem/`, and `make check-views` compares them with the committed ones and fails on any difference. `make check`, which CI runs, includes it, and signoff's rebuilt check compares them again.

## Netlists

`make netlist` netlists every schematic with xschem in batch mode, as a subcircuit in the kit's LVS format:

    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1' -o ../netlist -N CELL.spice CELL.sch

The run needs the folder `~/.xschem`, which the Makefile creates, and fails when xschem reports a symbol or schematic as missing. The netlists in `build/netlist/` are the schematics that signoff's LVS compares the layouts with.

`pacebias netlist build/sizing/bias_ref.json --cell CELL` writes the same subcircuits from the topology, and without `--cell` the whole core as one flat subcircuit, which the tool's own benches read. The tests in `tests/test_schematic.py` compare xschem's netlist of every cell with the tool's, device for device, with the same names, nets, models, widths, lengths and unit counts, and the flattened `bias_core` of xschem with the flat netlist.

## Benches

`pacebias schematics` also writes the benches of the core. The benches core, core_op, core_ramp and core_release of ptat_core, and bias_core_ramp and bias_core_release of the whole core, are written twice from the templates in `pacebias/templates/`: as the plain ngspice decks in `benches/` that signoff runs, and as xschem testbenches `xschem/NAME_tb.sch` beside the schematics. The sizing gives the cell's instance, the sizes of the copies and replicas, the IP predicted at tt and the nodeset of ng, nc, pg and pc from the prediction at tt. A testbench draws the sources, the copies and the cell, and keeps the rest of the deck, with its control block, in a code block. It also holds the kit's corner and the parameters vdd and ramp_us, so that you can simulate it in xschem at tt. The tests in `tests/test_benches.py` netlist each testbench with xschem and compare its elements and control block with the plain deck. The deck `benches/ctat_loop.spice` is not a bench of its own but the part of the loop bench that `pacebias loop` completes, so it is committed as it is and not written from a template.

The benches of the whole reference are written the same way, and signoff runs them on the extracted netlist of bias_ref. Each sinks every output from the bench load, a diode-connected pfet_g5v0d10v5 of 2 um by 1 um to the rail, through a meter, and feeds the block's vdd from a source of its own. Each prints its figures under the names of the specification for every output.

| Bench | Prints | Method |
|---|---|---|
| dc | `iout_na` of every output, `icore_na` | operating point |
| line | `sens_pct_per_v` of every output | supply ramp from 2.5 to 3.85 V in 13.5 ms, slopes of 50 mV steps from 2.6 to 3.8 V against the output at 3.2 V, the larger in size of the steepest rise and fall |
| temp | `drift_pct` of every output, the least and the greatest, and `icore_na` at 125 C | operating points at every 15 C from -40 to 125 C against 27 C |
| temp_rtc | the same, with the documented coefficients of res_xhigh_po | the deck of temp, completed by `pacebias drift --bench` |
| startup | `t90_us` of every output | operating point as the target, then a supply ramp of `ramp_us` from zero, timed from the end of the ramp, 60 us when an output never stays above 90 % |
| mc | `pair_error_pct` of outputs 1 and 8 | power-up of 10 us and 40 us to settle, in each mismatch sample |
| rout | `rout_gohm` of every output | AC analysis at 10 Hz with 1 V on every meter |
| ripple | `pp_pct` and `shift_pct` of every output | 200 mV peak to peak at 13.56 MHz on both rails for 30 us, the last 5 us as the window |

Every deck sets a nodeset from the prediction at tt, with pg, pc and cp at their distance below the rail, and voids a run whose RB or RC holds less than half its predicted voltage at tt or lies above the rail (review finding R4). The design note `doc/sizing.md` gives the convergence settings of each deck under Operating points in ngspice. The tests in `tests/test_reference_bench.py` run every deck on a stand-in of the block whose outputs, slopes, drift, start, resistance and ripple are set by parameters, and check each measure against the value set, just inside and just past each row's limit where it has one, with unequal values in both orders where a measure keeps the larger, and on a garbled or missing cell.

The start-up deck takes its target from the operating point. Where that point misses the running state, as it can for a block whose zero state is a solution, it pulls 1 uA from pg for 10 us at a steady rail and takes the last point of a 60 us transient instead, and voids the run only when that point misses the running state too. Without the pull, the fault startup_removed voided 8 of its 40 runs at ss_cold and 2.6 V, where source stepping fails and ngspice's transient fallback leaves the supply at its value at time zero.

ngspice drops the temperature coefficients of the body of res_xhigh_po, because the kit's model gives that resistance as an expression of the voltage across it, and keeps those of its two heads (review finding R2). The bench temp_rtc puts them back. `pacebias drift --bench` takes the extracted netlist, gives the body of every res_xhigh_po the length that scales its resistance by the documented factor at the corner's sheet resistance, as the design note of the sizing gives it under Stacks, resistors and tables, and runs the deck `benches/temp_rtc.spice` on it. That deck is written from the template of temp, and at every temperature it sets the parameter rtc_temp with `alterparam` and loads the block again with `reset`. Run it on any netlist of the block with, for example, `pacebias drift --corner ss_cold --netlist build/netlist/bias_ref.spice`.

## Layout

`make layout` runs one Magic script a cell under `layout/`, which reads the sizes from the sizing file and refuses a sizing that it cannot draw. Every script draws with the kit's device generators, matched devices interdigitated or common-centroid with dummies, resistors as serpentines of equal segments with a dummy segment at each side, a p-tap ring on vss as the only substrate tie, n-tap rings on the well's supply, and every port labelled on metal. Tracks of PMOS-side nets do not run beside NMOS-side nets without a supply track between them (review finding R11). ptat_core places cascode_bias as a subcell; the layout of both is described in `doc/ptat_core.md`.

### CTAT loop

`make build/gds/ctat_loop.gds` runs `layout/ctat_loop.tcl` in Magic on the sizing, and writes `build/mag/ctat_loop.mag` and `build/gds/ctat_loop.gds`. The script takes every size, unit count and dummy count from the sizing, and it refuses with a Tcl error a sizing that it cannot draw: a stack of more than one device, matched devices of unequal size or count, a load and its cascode with unequal counts, an odd count of dummy segments of RC, an even count of segments of RC without dummy segments, a pair narrower than its four tracks, or a PNP other than pnp_05v5_W0p68L0p68.

#### Floorplan

The cell has three regions, from the bottom up. A p-tap ring holds RC, the PNP and the NMOS devices. Above it, an n-well with its n-tap ring on vdd holds the load, its cascodes, MPE and MAT. At the top, the pair sits in an n-well of its own, whose n-tap ring is tied to the tail t. A metal3 spine, one line for each net, runs up the left side of all three regions, and metal2 tracks in the channels between the rows take each device to its line.

| Row, from the bottom up | Devices | Gates |
|---|---|---|
| RC | the segments of RC in a serpentine, with the dummy segments at both sides | |
| Follower row | the PNP units, then the units of MNF | fg bus above |
| Sinks | MF1 and MF2 as ABBA, with mirror_dummies dummies at each end on vss | ng bus above |
| Folding cascodes | MFC1 and MFC2 as ABBA | nc bus below |
| Load cascodes | MLC1 and MLC2 as ABBA | pc bus below |
| Load | ML1 and ML2 as ABBA, with mirror_dummies dummies at each end on vdd | o1 bus above |
| Emitter copy and tail | the units of MPE, then those of MAT | pg bus below |
| Pair | MA1 and MA2 as ABBA, with pair_dummies dummies at each end on t | e bus of MA1 above, rc bus of MA2 below |

Each load unit stands over a unit of its cascode, so that ld1 and ld2 join on metal1 between the two rows. With more than one unit a side, a track joins the units of each side as well. In each row of matched devices the two sides alternate as ABBA, repeated for more units, so that both have the same centroid whenever the count is even.

#### RC and the PNP

RC is drawn as equal segments of res_xhigh_po side by side, joined alternately at the bottom and the top. The net rc leaves from the top of the first segment. With an odd count of segments the far end lies at the bottom and goes straight to the ring. With an even count it lies at the top and joins the top of the next dummy segment, which is tied to the ring. Each dummy segment is tied to the ring at both of its ends.

The PNP comes from the kit's generator for sky130_fd_pr__pnp_05v5_W0p68L0p68. This is a fixed device, which the generator places as the kit's cell at the box in the cell being drawn, so the script calls `magic::gencell_create` for it. `magic::gencell_makecell`, which the script uses for the MOS devices and RC, leaves an empty cell for a fixed device when Magic runs without a display. A strip of local interconnect joins the base ring to the collector ring, and a contact takes the collector to the vss track. Magic extracts the device as sky130_fd_pr__pnp_05v5_W0p68L0p68 with collector and base on vss and the emitter on e.

The p-tap ring, a tap strip in local interconnect under the follower row and the collector ring of the PNP all tie the substrate to vss, and to no other net. The tap strip keeps every NMOS diffusion within the 15 um that rule LU.2 allows.

#### Order of the tracks

No track of a PMOS-side net (pg, pc, o1, ld1, ld2, t, cp) runs beside a track of an NMOS-side net (ng, nc, f1, f2) without a supply track between them, as review finding R11 asks. The tracks run as follows, from the bottom up, and the spine from left to right.

| Place | Order |
|---|---|
| Channel above RC | e, vss, rc, cp |
| Channel above the follower row | fg gate bus, vss, f1, f2 |
| Channel between the sinks and the folding cascodes | ng gate bus, nc gate bus |
| Channel above the folding cascodes | f1, f2, vss, fg, o1 |
| Channel between the load cascodes and the load | o1, fg, ld1 and ld2 for loads of more than one unit, vdd |
| Channel above the load | o1 gate bus, pg gate bus |
| Channel above MPE and MAT | vdd, t, e |
| Pair row | rc gate bus below, t, vdd, f1 and f2 inside the row, e gate bus above |
| Spine | cp, pg, pc, o1, t, vdd, e, rc, fg, vss, f1, f2, nc, ng |

#### Ports

| Port | Label |
|---|---|
| vdd | metal1, on the n-tap ring of the vdd well |
| vss | metal1, on the p-tap ring |
| pg, pc, nc, ng, cp, e, rc | metal3, at the top of the net's spine line |

#### Coupling and other sizings

In the extracted netlist of the commit that adds this layout, the PMOS-side and the NMOS-side nets share 4.10 fF, summed over the capacitors. Of this, 3.07 fF lies between t and f1 or f2, and 0.60 fF between o1 and f1 or f2, which are the source and drains of the pair and of MFC1 and MFC2 themselves.

The script was also run on copies of the sizing with 60 and 7 segments of RC, two PNP units, one and three units on each side of the pair, two units on each side of the sinks, the load and their cascodes, one and five units of MNF, and no dummies or two at each end of a row, and each copy passed drc and lvs. The layout needs dummies that the circuit lacks, so the topology of the CTAT loop lists them: dma (like MA1, on t, pair_dummies at each end of the pair), dmf (like MF1, on vss) and dml (like ML1, on vdd), each with mirror_dummies at each end of its row. The dummies of the pair have gate, source, drain and body on t, because they sit in the pair's well.

### Summing stage

`make build/gds/summing_stage.gds` runs `layout/summing_stage.tcl` in Magic, which draws the cell `summing_stage` from the sizing file with the kit's device generators. The 2 um by 8 um units of MPF, MCO and MPO share one row. MPF and MCO sit in the middle in a symmetric, interdigitated order, today MCO, MPF, MCO, with half of MPO's units on each side and the layout setting `mirror_dummies` of dummies at each end, tied to vdd at gate, source and drain. MPF and MCO face their gates down onto the cp bus, into which MPF's drain drops, and MPO faces its gates up onto the pg bus, so the two gate lines lie on opposite sides of the row. The cascodes MCOC and MPOC stand in a second row above, with their gates up onto the pc bus. Metal2 tracks run over the rows, sc, vdd and sp in the first and sp, sc and sum in the second, and a metal3 spine at the left edge holds one line for each of cp, sc, sum, sp, pc and pg. Every device sits in one n-well inside an n-tap ring on vdd. A p-tap ring on vss around the well is the cell's only substrate tie, so vss is a port on metal although no device uses it, and netgen matches it. The schematic lists the dummies as `dms`, so that LVS compares the same devices. The script refuses a sizing that it cannot draw this way: odd counts of both MPF and MCO, an odd count of MPO, a size that differs within a row, or a stack.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | top left corner of the n-tap ring |
| vss | metal1 | bottom left corner of the p-tap ring |
| pg, pc, cp, sum | metal3 | top of the net's spine line |

Of the wiring capacitance in the extracted netlist of the commit that adds this layout, 119.0 fF is the n-well against the substrate, between vdd and vss, and cp couples to pg by 1.35 fF.

### Distribution mirror

`make build/gds/mirror.gds` runs `layout/mirror.tcl` in Magic, which draws the cell `mirror` from the sizing file with the kit's device generators. MD and the eight sinks form one array of columns, a 1 um unit each, turned so that the 20 um gates run up the cell. The units of one device stand side by side as a group, with MD in the middle, outputs 1 and 8 beside it and the other outputs in pairs outwards (today 5, 3, 7, 1, MD, 8, 2, 6, 4). Each device of a stack is one tier of the array, the upper device of each stack in the top tier and the lower one in the tier below, and the two tiers hold the groups in mirrored orders. The two devices of every stack therefore sit at equal distances on either side of the centre, so that each sink, and MD, has its centroid at the centre of the array. A p-tap row between the tiers keeps the mid nodes within the latch-up distance of a tap. Each mid node leaves the lower tier on metal2, crosses on a metal3 track over the gates of the lower tier and rises on metal2 to the upper tier.

The cascodes stand above the array. The script works out two arrangements and keeps the lower one. Where a cascode of one or two fingers a row fits over its group, each cascode sits above its own group. Otherwise each cascode is one row of all its units as fingers, and the rows stand in two columns over the array, the left one with MD's cascode at the bottom and the four groups left of MD above it, the right one with the four groups to the right. The sizing's cascodes of 8 units of 4 um by 2 um are drawn in rows. MD's cascode and every sink's cascode are identical rows, with their sources and drains joined on metal2 bars inside the row, and each net leaves on a metal3 line of its own. A cascode's source goes down onto the drain row of its group, its drain up to the top side as the output, and MD's cascode drain down onto a gate contact of MD as sum.

Each tier ends in the layout setting `mirror_dummies` of dummy columns at each side, and the cascodes a dummy of their size at each end, all tied to vss at gate, source and drain. The gate contacts of the sinks join into sum at both ends of the array, and the gate contacts of the cascodes into bars on pc. A p-tap row lies under the cascodes, and a p-tap ring on vss around the cell is its only substrate tie.

| Port | Layer | Place |
|---|---|---|
| vss | metal1 | top left corner of the p-tap ring |
| pc | metal2 | bottom side, over the right dummies |
| sum | metal2 | bottom side, at the left end of the array |
| out1 to out8 | metal3 | top side, each on its cascode's line |

pc and sum leave at opposite ends of the bottom side, which faces the channel of the top cell, so that their stubs there keep the distance of a PMOS-side net from an NMOS-side net (review finding R11). The script prints the cell's size and the places of pc and sum.

The layout draws more dummies than the schematic lists, one dummy column at each end of each tier and a cascode dummy at each end of the cascodes, where the schematic has two dmo and two dmc. Every dummy has all its terminals on vss, and LVS drops such devices on both sides, so the two match.

The script refuses a sizing that it cannot draw and says why: MD and MO or MDC and MOC of unequal size, units or stack, a stack of cascodes, no dummies, a cascode that fits neither over its group nor in rows over the array, or tiers too short for the tracks of the mid nodes. It was run on copies of the sizing with cascodes of 4, 6 and 16 units of 1 um and 4, 7 and 16 units of 2 um, with two dummies at each end, with stacks of one and three sinks, four units a sink, sinks 2 um wide and sinks 8 um long, and each copy passed drc and lvs. Cascodes of 8 units of 4 um, one unit a sink and sinks 4 um long were refused.

### Top cell

`make build/gds/bias_ref.gds` runs `layout/bias_ref.tcl` in Magic after the four cells that it places, and writes `build/mag/bias_ref.mag` and `build/gds/bias_ref.gds`. `make layout` builds it last. The script reads each cell's bounding box and the places and layers of its port labels from `build/mag`, so that a cell that grows moves its neighbours and its wiring with it.

The cells stand in two columns with one routing channel between them. The left column holds ctat_loop over summing_stage, both mirrored left to right, so that their ports face the channel. The right column holds ptat_core, with cascode_bias inside it, over the mirror. The script turns the mirror so that its pc and sum ports face the channel and the column is lowest, which today puts the outputs on the right side of the cell. Both columns share their top edge.

Each net has one vertical metal3 line in the channel. From left to right the lines are vdd, pg, cp, pc, vdd, vss, nc, sum and ng, so that vdd and vss lie between the PMOS-side and the NMOS-side lines and vdd flanks pg on both sides (review finding R11). The PMOS-side lines sit next to the left column, which has most of the PMOS-side ports, so that few of their stubs cross the NMOS-side lines. A metal4 stub runs from each port to its line, at the port's height, and the mirror's pc stub crosses the lines ng, sum, nc, vss and vdd on metal4 on its way to the pc line. Where that height is taken, the stub jogs up or down in steps of 0.7 um, and a stub keeps 1.4 um from any stub of the other side. The supply lines run at least as far as the lines beside them.

Two sheets of vdd keep pg off the substrate, which the extraction would otherwise take as coupling from pg to vss. A metal2 sheet lies under the PMOS-side lines from the left column to the vdd line, and a metal3 sheet lies under the pg and pc stubs where they cross the open corner of ptat_core left of its spine. The top cell adds no tap, so the p-tap rings of the cells stay the only substrate ties.

| Port | Layer | Place |
|---|---|---|
| vdd | metal2 | lower left corner of the vdd sheet in the channel |
| vss | metal3 | the vss line of the channel |
| out1 to out8 | metal4 | pads over the mirror's output ports |

The nets rb, rc and e carry plain labels on metal4 pads over the tops of their spine lines in ptat_core and ctat_loop, and pg, cp, pc, nc, sum and ng carry plain labels on their lines in the channel, each in the widest gap between its stubs. A bench can then probe them or set their nodeset on the extracted netlist of the whole reference. Under a fault drawn in the layout alone, such as cascode_shorted, LVS no longer matches, only labelled nets keep their names, and a nodeset on a net without a name stops ngspice.

`signoff run signoff/bias_ref.toml --only drc,lvs,pex` on the layout of commit fbe9b45 passed drc, lvs and pex for bias_ref. Its bounding box is 183.26 um by 91.50 um, 16,820 um2 against the 10,000 um2 of the stretch row area, and its wiring capacitance is 1147.8 fF. The cells alone take 13,199 um2. Most of the rest lies right of the mirror, because ptat_core is 97.06 um wide and the turned mirror 54.21 um, and in the channel, 7.8 um wide. For bias_ref alone drc took 7.9 s, lvs 3.1 s and pex 2.9 s, and `signoff extract signoff/bias_ref.toml bias_ref` took 3.5 s. The figures of the layout as it stands now are under Sign-off below.

Summing the coupling capacitors of the extracted netlists of that run gives 2.04 fF between pg and vss in bias_ref, against 1.44 fF in ptat_core, ctat_loop and summing_stage alone, so the top cell adds 0.60 fF. It adds 0.18 fF between nc and pg, 0.26 fF between ng and vdd and 1.95 fF between nc and vdd. All coupling between the PMOS-side nets pg, pc and cp and the NMOS-side nets ng, nc, sum and the outputs comes to 3.93 fF, against 2.88 fF in the cells alone, mostly where stubs cross lines of the other side.

## Sign-off

`.ci/run` on a clean clone at commit 58181e9, held to two cores with `taskset -c 0,1` and an empty home folder, took 2216 s in all. Its tests took 411 s, and `signoff run signoff/bias_ref.toml` took 1195 s for 208 ngspice runs of decks and 25 runs of bench commands, of which the spec check took 725 s and the faults check 468 s, and ended in SIGNOFF PASS. Of the deck runs, 52 belong to the planted faults. Every cell passed drc, lvs against xschem's netlist, and pex.

| Cell | Area | Wiring capacitance |
|---|---|---|
| cascode_bias | 262.2 um2 | 47.0 fF |
| ptat_core, with cascode_bias | 4339.5 um2 | 361.5 fF |
| ctat_loop | 5281.6 um2 | 367.6 fF |
| summing_stage | 1121.7 um2 | 176.5 fF |
| mirror | 3339.8 um2 | 286.3 fF |
| bias_ref | 17183 um2 | 1297.4 fF |

Every row of the specification was measured on the extracted netlist of bias_ref at every locked corner. The rows that the run at commit 48bfb25 measured read the same to the printed digit, apart from startup, whose deck now takes 750 steps in place of 1500.

| Row | Limit | Worst | Where |
|---|---|---|---|
| iout | 190 to 210 nA | 200.52 nA | tt, 3.8 V |
| icore | at most 1000 nA | 713.5 nA | ff_hot, 3.8 V |
| line | -3 to 3 %/V | 0.613 %/V | ff_hot_res_high |
| tempco | -15 to 15 % | -12.95 % | ss_cold_res_low, 2.6 V |
| startup | 0 to 50 us | 10.04 us, the greatest | ff_hot_res_high, 1 us ramp, 2.6 V |
| mismatch | -5 to 5 %, 3 sigma about the mean | -2.93 % and +2.81 % | tt, 40 samples |
| predict | -10 to 10 % | -1.52 % | ff_hot_res_high |
| rout | at least 10 Gohm | 16.2 Gohm | ss_cold_res_low, 2.6 V |
| ctat_pm | at least 45 degrees | 58.9 degrees | ss_cold, 3.8 V |
| tempco_rtc | -15 to 15 % | +14.84 % | ss_cold, 3.8 V |
| icore_rtc | at most 1000 nA | 896.3 nA | ff_hot, 3.8 V |
| iout_spread (stretch) | 140 to 260 nA | 253.6 nA | ss_cold_res_low, 3.8 V |
| ripple (stretch) | at most 5 % | 141.8 %, missed | ss_cold, 3.8 V |
| ripple_shift (stretch) | -2 to 2 % | -0.91 % | ss_cold, 3.8 V |
| area (stretch) | at most 10000 um2 | 17183 um2, missed | bias_ref |

The tool predicted a 3 sigma pair error of 2.23 % from the kit's AVT, against 2.87 % in the 40 samples, the mean of the two bounds above. The ripple that the bench reads is mostly the current of the capacitance on each output, moved by the carrier on the rail through the load, and the distribution mirror has no filter on its gate line yet (review finding R12). The bench's window ends 30 us into the carrier, where the mean output still moves. `doc/study/ripple_settling.py` (output in `doc/study/ripple_settling.out`) runs the same deck for 60 us at ss_cold and 3.8 V, and there the mean over the last 5 us lies 0.22 to 0.24 % above that over 25 to 30 us at every output. shift_pct would therefore read about -0.67 % in place of -0.90 % after 60 us, inside the row's 2 % either way, and the bench keeps 30 us for the time of CI.

The faults check caught each of the three planted faults with the row that it aims at.

| Fault | Patch | Row | Faulted figure |
|---|---|---|---|
| resistor_halved | RB drawn at half its trimmed length in the schematics and the layout | iout | 249.35 to 250.00 nA at tt, against 190 to 210 nA |
| startup_removed | MNI out of the topology and of the layout of ptat_core | startup | 60 us at 36 of the 40 runs, against 50 us |
| cascode_shorted | the drain of MOC4 strapped to its source in the mirror's layout | rout | out4 at 1.40 to 2.96 Gohm at all 10 runs, against 10 Gohm |

Without its injector the block starts anyway on the 1 ms ramp at ff_hot and ff_hot_res_high, at both supplies, and stays at zero on every other ramp. At ss_cold and ss_cold_res_low at 2.6 V its operating point fell to zero, and the deck found the target by its pull on pg. The shorted cascode leaves the seven other outputs within 0.1 % of their clean resistance. Its figure is lowest at ss_cold_res_low and 2.6 V, as the clean block's is. The faulted copies ran 2, 40 and 10 ngspice runs. resistor_halved leaves the sizing as it is, so that its copy redraws the views without sizing the block again, which took 12 minutes in a two-core run on a loaded machine when the patch lay in the sizing.
