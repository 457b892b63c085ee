# Sizing of the bias reference

`pacebias size` sizes the bias reference from a specification. The core holds the PTAT loop with its cascode bias and start-up, the CTAT branch on the kit's vertical PNP and the summing stage, and the distribution mirror holds MD and the eight cascoded sinks. The tool first sizes MD and the sinks from the mismatch and start-up budgets. It then measures the PNP in ngspice, solves the sizing equations on the gm/ID tables, chooses the share of IP, the stacks of the cascode bias, the emitter current and the length of the sense device, trims RB and RC from one ngspice run of the schematic, checks headroom, the CTAT branch, start-up, leakage and core current at every corner, and writes the sizing with its predicted operating points. This note gives the circuit, the equations, the chosen share with both drifts, the trim, the checks, the stability and start-up of the CTAT loop, and how the prediction compares with ngspice.

The figures in this note come from `make size` at the commit that added the CTAT branch on the PNP, which runs `pacebias size design/bias_ref.toml` on the tables that `make tables` builds, unless a section names another run. The tests named in a section were run with `pytest -s` on that sizing.

## Running the sizing

    make size                                    # tables, then build/sizing/bias_ref.json
    pacebias size design/bias_ref.toml           # the same, with --out and --tables to change the paths
    pacebias predict --corner ss_cold            # IP, IC, the output and the core current at a corner
    pacebias netlist build/sizing/bias_ref.json --out build/netlist/bias_core.spice
    pacebias schematics build/sizing/bias_ref.json   # the xschem schematics and benches of the core
    pacebias loop --corner ss_cold --vdd 3.8     # phase margin and DC gain of the CTAT loop

`pacebias size` prints a line for the PNP's process check, one line for each pass of the share and for each choice it makes, a line for the CTAT branch at every corner at 2.6 V, and a line that names the corner where the core current comes closest to its bound. When the share has no common window, it prints a line that names the two corners that close it and a line for each corner with its own window and both drifts. A summary line ends the run, which takes about two minutes on eight cores. It refuses a sizing that fails a check and names the device or loop, the corner and the figure. `pacebias predict` takes `--vdd` and `--temp` to leave the corner's own supply and temperature. The temperature must be one of the tables' -40, 27 and 125 C.

## The specification

`design/bias_ref.toml` states what you ask for. The corners are named, and the tool reads their process, supply, temperature and resistor setting from the limits file. The limits of the rows tempco, tempco_rtc and icore are read from the same file.

| Key | Value | Meaning |
|---|---|---|
| name | bias_ref | name of the sizing file |
| kit | sky130 | the kit, as signoff names it |
| limits | signoff/bias_ref.limits.toml | the locked specification |
| corners | tt, ss_cold, ff_hot, ss_cold_res_low, ff_hot_res_high | corners that the sizing must hold |
| iout_na | 200 | current of each output |
| outputs | 8 | number of outputs |
| vdd_min, vdd_max | 2.6, 3.8 | supply range in V |
| temp_min, temp_max | -40, 125 | temperature range in C |
| icore_tt_na | 700 | core current at tt and vdd_max, a design target tighter than the row icore |

The reader refuses a missing or unknown key, a value of the wrong type, a corner that the limits file lacks (for example nokit), a kit other than sky130, a temperature range outside the tables, and a garbled file, and names the file and the key.

## Circuit

| Group | Devices | Job |
|---|---|---|
| PTAT pair and RB | MN1, MN2 (K = 8), RB | sets IP = delta VGS / RB |
| PMOS mirror | MP1, MP2, MP3 | forces equal currents; MP3 feeds the cascode bias with IP/2 |
| Loop cascodes | MNC1, MNC2, MPC1, MPC2 | low-voltage cascodes of both sides of the PTAT loop |
| Cascode bias | MNB, MN3, MPB | nc and pc, each a stack of 20 um devices whose count the sizing chooses |
| PTAT start-up | MNS, MPL, MNI | sense, always-on leaker and injector into pg |
| Emitter copy and PNP | MPE, Q1 | a copy of IP into the emitter of the vertical PNP, base and collector on vss |
| Amplifier | MAT, MA1, MA2, MF1, MF2, MFC1, MFC2, ML1, ML2, MLC1, MLC2 | folded amplifier: PMOS pair in its own n-well on the tail, NMOS sinks on ng with cascodes on nc, cascoded PMOS load on pc |
| Follower and RC | MNF, RC, MPF | the follower holds the top of RC at the emitter voltage, and MPF carries its drain current IC |
| Summing stage | MPO, MPOC, MCO, MCOC | copies IP 1:1 and IC 2:1 through cascodes into MD |
| Output | MD, MDC, MO, MOC | MD with its cascode, and one cascoded copy as the output |

The sizing file gives every device as `w` (finger width), `l`, `units` (fingers in parallel) and `stack` (equal devices in series), the PNP as its device name and units, and every resistor as segments of res_xhigh_po of width `w` and length `l` with two dummy segments. The netlist writer draws the core as the subcircuit `bias_core` with the ports vdd, vss and out. The nets of RB, RC and the emitter are `rb`, `rc` and `e` at the top level of the subcircuit, so that a bench reaches them as `xdut.rb`, `xdut.rc` and `xdut.e`.

The amplifier's tail and sinks come from the PTAT loop's own gate lines, pg and ng, and its cascodes from nc and pc, so the branch has no zero state of its own. While the PTAT loop is stuck, the whole output is zero. The pair sits in an n-well tied to the tail, which keeps its VSB at zero at 3.8 V, where the tail would otherwise sit 1.9 V under the well. The CTAT branch is not cascoded apart from the amplifier, as review finding R1 asks. MD is a wide-swing diode, so it and its copy see the same drain voltage. MD, MO and their cascodes are placeholders at 2 um by 40 um for the issue that sizes the distribution mirror.

## The PNP

The kit's vertical PNPs are sky130_fd_pr__pnp_05v5_W0p68L0p68 and sky130_fd_pr__pnp_05v5_W3p40L3p40, and the core uses the first. The PNP has no gm/ID table, so the tool measures VEB in ngspice as it measures res_xhigh_po. One run at a process and resistor setting holds 31 PNPs, each fed with its own emitter current from 1 nA to 1 uA in ten steps a decade, and solves them at -40, 27 and 125 C. The tool interpolates VEB linearly in the logarithm of the emitter current and refuses a current outside the measured range or a temperature that was not measured.

| Check | Test | Result |
|---|---|---|
| Interpolated VEB at 47 nA and 27 C against a direct ngspice run | `test_interpolated_veb_matches_a_direct_run` | within 1 mV |
| dVEB/d(ln IE) at 50 nA and 27 C against n UT, with n = 1.028 from the kit's model card | `test_veb_slope_matches_n_ut` | 26.91 mV against 26.59 mV |
| VEB at tt, ss and ff, over every measured current and temperature | `test_pnp_model_is_the_same_at_tt_ss_and_ff`, and the first line of `pacebias size` | 0.83 mV apart at most |

The model gives the same VEB at tt, ss and ff to within 0.83 mV, because only its forward gain follows the process. Signoff therefore sees no process spread of the PNP. The model's saturation current follows the resistor setting instead, through the parameter sw_rdp of the resistor files, so VEB at 50 nA and 27 C is 8.45 mV higher with the high resistors than with the low ones (`test_pnp_saturation_current_follows_the_resistor_setting`). The tool measures the PNP at each process and resistor setting for that reason.

## Sizing equations

### PTAT loop

For a current IP in RB the tool finds the gate voltage of MN1 from ID1(VGS) = I1 and solves

ID2(VGS - IP * RB, VDS = d2 - IP * RB, VSB = IP * RB) = IP

for IP by bisection in log IP, above 2 nA. I1 is MP1's current at MP2's VSG, so the small difference between the drains a1 and a2 of the two PMOS devices is kept. Each trial current updates the nodes of the loop and of the cascode bias six times: the VSG of MP2, the currents of MP1 and MP3, nc from the MNB stack at MP3's current, pc from the MPB stack at MN3's current, the sources a1 and a2 of the PMOS cascodes, and the drains d1 and d2 of the NMOS cascodes, each with its own VSB. VSB of MN2 is IP * RB, as review finding R7 asks.

### CTAT branch

The branch is solved from

IC = (VEB(IE) + the amplifier's error) / RC

on the PTAT loop's solved nodes. IE is MPE's current at the VSG of pg and its own drain voltage, and VEB comes from the PNP's curve at the corner. The tail current is MAT's. The tool splits the tail between the pair so that the sink of the output side takes what the cascoded load gives at the follower's gate: with k the ratio of ML2's current to ML1's at their own drain voltages, the diode side carries (tail - sink2 + k sink1) / (1 + k). The difference of the pair's VSG at that split is the amplifier's error, so the top of RC sits at the emitter voltage plus VSG(MA1) - VSG(MA2). The follower's gate is the top of RC plus MNF's VGS at IC with its VSB on RC, and the drain of MNF is MPF's diode at IC. The nodes are updated until none moves by a microvolt. A split that leaves either side of the pair without current, or sinks that carry less than the pair's diode side, is refused as an amplifier out of its range.

### Summing stage and output

MPO copies pg and MCO copies cp, each through its cascode on pc. Their drain voltages come from the cascodes, so the copy ratios carry the channel-length modulation of each copy. MD takes the sum, and MO, the size of every sink, copies MD at its own drain voltage into the bench load, a diode-connected pfet_g5v0d10v5 of 2 um by 1 um to the rail. The cascodes of MD and of the sinks take their gate from pc. A sink's drain therefore sits a cascode VGS below pc and rises with the rail. Near the top of the supply pc lies higher than MD's drain can follow, and MD's cascode enters triode, so the tool solves MD's drain as the lower of pc less the cascode's VGS and MD's gate, and leaves MD's cascode out of the headroom check. The core current is the sum of every branch from vdd: the two PTAT branches, both bias branches, the emitter, the amplifier's tail and load, IC, the summed current in MD, and the static current of the start-up.

### Stacks, resistors and tables

A stack of equal devices carries the current of one of its devices divided by the stack count, with the drain voltage held to that device's saturation voltage. Only the top device of a saturated stack sees the drain voltage beyond saturation, so one device at the whole drain voltage would count its output conductance once for every device of the stack. The test `test_stack_current_against_ngspice` compares diode-connected stacks of two, three and four devices of 0.42 um by 20 um at tt and 27 C with ngspice:

| Stack | nfet at VGS = 1.05 V | pfet at VSG = 1.3 V |
|---|---|---|
| two devices | -1.26 % | +0.12 % |
| three devices | +2.26 % | +2.83 % |
| four devices | +4.20 % | +4.34 % |

The tool measures res_xhigh_po in ngspice at each process and resistor setting, at two lengths of each width, and takes the head resistance and the resistance per micrometre from them. With the documented coefficients every res_xhigh_po is scaled by 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and the corner's sheet resistance rs (1700, 2000 or 2300 ohm per square).

The tables hold three temperatures. The drift over -40 to 125 C in 15 C steps is therefore the quadratic through the solutions at -40, 27 and 125 C, for each copy. The tool solves the drift curves of every corner, supply and resistor model on a pool of workers, one for each core.

### Dimensioning and choices

For a share s of IP the tool sets the PTAT copy to s * 200 nA and the CTAT copy to (1 - s) * 200 nA at tt, 27 C and 3.2 V. It finds RB from the PTAT equation at that IP, and RC from the CTAT branch at that IC, then scales both currents until the output is 200 nA. Each resistor is drawn as the fewest segments of at most 20 um, at a length rounded to 5 nm.

The sizing places the share once with stacks of three devices in the cascode bias and an emitter copy of two units, which gives IE = IP. At that share it tries two, three and four devices for nc (MNB and MN3) and for pc (MPB), and keeps the pair with the most saturation margin over every corner at 2.6 V. It then places the share again for emitter copies of one, two and four units, IE from IP/2 to 2 IP, and keeps the one with the least worst drift over the PNP's three saturation currents, a smaller emitter current winning between equal drifts. Last it tries sense devices of 0.42 um width and 2 to 20 um length, and keeps the length with the best start-up margin, defined under Start-up.

The sizing chose three devices for nc and two for pc, an emitter copy of one unit (IE = IP/2), and a sense device of 0.42 um by 8 um. Before the trim RB is 11 segments of 18.445 um and RC 59 segments of 19.69 um, and at tt IP is 53.14 nA and IC 75.65 nA. The trim, below, sets the lengths that the sizing file holds.

| Emitter copy | Window of the share | Share | Worst drift | Over the three saturation currents |
|---|---|---|---|---|
| IP/2 | 0.248 to 0.285 | 0.267 | 13.85 % | 14.88 % |
| IP | 0.227 to 0.265 | 0.247 | 13.84 % | 14.90 % |
| 2 IP | 0.207 to 0.246 | 0.227 | 13.86 % | 14.89 % |

The emitter current moves the window by about 0.02 for each factor of two and leaves the drifts within 0.02 points, so the choice saves 27 nA of core current at tt more than it flattens the drift.

With the distribution mirror sized and its cascodes on pc, `make size` at commit 48bfb25 chose two devices for nc and two for pc and an emitter copy of two units (IE = 2 IP), whose worst drift over the PNP's three saturation currents, 14.91 %, was the least of the three copies by under 0.02 points. The share is 0.227 in the window 0.208 to 0.246, with a worst drift of 13.88 %. The trim ran the schematic at 200.136 nA and set RB to 12 segments of 19.83 um and RC to 59 segments of 19.67 um, and at tt IP is 45.32 nA and IC 79.61 nA. The core current at 3.8 V comes closest to its bound at ff_hot with the documented coefficients, 889.8 nA against 1000 nA.

The amplifier and the follower are sized for the loop's phase margin, from the study in Loop stability below. Their operating points are solved on the tables with each device's VSB, as for every other device.

### Trim

The tables carry a fraction of a percent of interpolation error, so the tool trims RB and RC from one ngspice run of the schematic (review finding R7). After the choices above it writes the schematics into `build/sizing/bias_ref_trim/`, netlists the core with xschem, and runs the operating point at tt, 27 C and 3.2 V with the bench load on the output. Rulers of RB and RC, as in the bench predict, read IP and IC.

The run gives three errors: IP against the model, IC against the model, and the common error of the copies into the output. The tool sizes RB and RC in the model for the currents that, with these errors, put the share's split of the output on 200 nA, and keeps the segment count wherever the new length stays within 20 um. It expects the trimmed output from the same errors and refuses a trim whose expected output misses 200 nA by more than 1 %. A run that fails stops the sizing with ngspice's error line, and the untrimmed sizes are never written. The sizing file keeps the run's currents and the untrimmed lengths under `trim`. The drifts and the share window are those of the sizing before the trim, which moves RB and RC by under 0.1 %.

| Figure at tt | Before the trim | After the trim |
|---|---|---|
| RB | 11 x 18.445 um | 11 x 18.46 um |
| RC | 59 x 19.69 um | 59 x 19.73 um |
| IP in ngspice | 53.085 nA | |
| IC in ngspice | 75.661 nA | |
| Output in ngspice | 200.346 nA | 200.00 nA expected |

These figures come from the trim lines of `make size` at the commit that adds the trim. The test `test_trim_brings_a_short_rb_back_in_a_second_run` runs the trim on today's sizing with RB 5 % short, whose output is 202.72 nA, and simulates the trimmed schematic as a second run: 199.95 nA, against 199.93 nA expected.

## Distribution mirror

MD and the eight sinks share one size, so that MD carries the full output current 1:1 with each sink (review finding R5). `pacebias/mirror.py` sizes it before the core, at the nominal output current:

| Step | Rule |
|---|---|
| Length | the shortest stack of 20 um devices whose pair error, 3 gm/ID AVT / sqrt(W L) with AVT = 11.6 mV um for the pair difference, meets 3.5 % (3 sigma) |
| Width | the finger width of the tables and the unit count that come nearest the width for gm/ID = 7 /V at tt and 27 C |
| Start-up | the gate capacitance of MD and the eight sinks times VGS of MD over MD's current, under 20 us at ss and -40 C |

A sink that misses a budget is passed over for the next width or the next stack, and the tool refuses a mirror when none is left, naming every candidate with the figure that it missed. The gm/ID and the gate capacitance come from the tables, a stack read as one device at the stack's current density. The cascodes of MD and of the sinks are 8 units of 4 um by 2 um, in weak inversion, so that MD keeps its saturation margin at 2.6 V.

After the core is sized, the tool charges the gate line again at every corner and 2.6 V with the solved current in MD, and refuses a mirror over the start-up budget. It predicts each output's resistance at every corner and both supplies as ro(sink) (1 + (gm + gmb) ro(cascode)) + ro(cascode), with the sink's output conductance taken at its drain voltage and divided by the stack count. It names any corner where that prediction falls under 1.3 times the 10 Gohm of the row rout, because it read 20.7 Gohm where the extracted block gave 16.2 Gohm. The sizing file holds these figures under `mirror`.

| Figure | Value |
|---|---|
| Sink and MD | 3 units of 1 um by 20 um, 2 in stack |
| gm/ID at tt | 7.03 /V |
| Pair error, 3 sigma | 2.23 % |
| Gate line at ss and -40 C, 200 nA | 2.76 pF, charged in 15.7 us |
| Gate line at ss_cold, solved current | 16.6 us |
| Least predicted output resistance | 20.7 Gohm at ss_cold_res_low and 2.6 V |

These figures come from `make size` at the commit that sizes the cascodes at 2 um. The tests in `tests/test_mirror.py` hold the pair error and the start-up time to their hand values, the gate capacitance per area of the chosen sink to 2.0 to 3.2 fF/um2, and each budget just under and just over the chosen sink.

The first cascodes, 4 units of 4 um by 1 um with the gate on nc, held 2.5 V across a cascode at 3.8 V, and its impact ionisation current from drain to substrate held the output resistance at 5.5 Gohm on the schematic at tt. With the gate on pc the cascode holds about 1.1 V there, and the output resistance rose to 182 Gohm at 3.8 V. At ss_cold_res_low and 2.6 V, where the sinks carry 253 nA and their drains sit near saturation, the 1 um cascode still gave 7.1 Gohm on the schematic and 4.6 Gohm on the extracted block. Sixteen units of 1 um were predicted at 10.8 Gohm. The 2 um cascode doubles its own gain, and the mirror's layout draws it in rows above the array.

## Share of IP

The tool solves the core at every corner, at 2.6 V and 3.8 V, with the kit's resistor as ngspice runs it and with the documented coefficients. It mixes the two copies at each share from 0 to 1 in steps of 0.001 and keeps the shares at which every drift stays within 15 %. The common window is where every corner, supply and resistor model keeps both drifts within 15 %. Inside it the tool takes the share with the least worst drift over the PNP's saturation current and twice and half of it (review finding R18), and prints the window, the nominal worst drift and the worst drift over the three saturation currents. The last is a reported figure, not a row. Without a common window the tool takes the share with the least worst drift and prints each corner's own window and both drifts.

The common window runs from 0.248 to 0.285, and the share is 0.266. The worst drift is 13.85 % with the model's saturation current, and 14.88 % over the three saturation currents.

| Corner | Own window | Kit's resistor | Documented coefficients |
|---|---|---|---|
| tt | 0.247 to 0.317 | -13.8 % to +7.6 % | -9.2 % to +11.2 % |
| ss_cold | 0.246 to 0.285 | -13.8 % to +7.5 % | -10.1 % to +13.6 % |
| ff_hot | 0.248 to 0.348 | -13.9 % to +7.7 % | -8.3 % to +9.0 % |
| ss_cold_res_low | 0.248 to 0.348 | -13.9 % to +7.6 % | -8.3 % to +9.0 % |
| ff_hot_res_high | 0.246 to 0.285 | -13.8 % to +7.5 % | -10.1 % to +13.6 % |

Each drift is the lowest and highest over both supplies and every temperature, at the chosen share. The corners with the high resistors close the window from above, and every corner closes it from below near 0.247, where the kit's drift at 125 C reaches -15 %. The kit's drift at 125 C now spreads over the corners by 0.13 points at one share, against 1.4 points with the VGS/R loop, because VEB moves with process only through the emitter current.

### On the extracted block

The benches temp and temp_rtc measure both drifts on the extracted netlist of bias_ref, the second with the documented coefficients applied to every res_xhigh_po (the guide to the cells describes both). `make signoff` at commit 8ffeb4f gave, over both supplies:

| Corner | Kit's resistor | Documented coefficients |
|---|---|---|
| tt | -12.74 % to +7.45 % | -9.27 % to +12.37 % |
| ss_cold | -12.54 % to +7.31 % | -10.22 % to +14.84 % |
| ff_hot | -12.93 % to +7.59 % | -8.30 % to +10.00 % |
| ss_cold_res_low | -12.95 % to +7.56 % | -8.37 % to +10.00 % |
| ff_hot_res_high | -12.53 % to +7.36 % | -10.13 % to +14.83 % |

Both rows are met, tempco_rtc with 0.16 points to spare. At 125 C every drift lies about 1.1 points higher than on the schematic, whose documented drift at ss_cold and 3.8 V is +13.68 %. `doc/study/junctions.py` (output in `doc/study/junctions.out`) traces the difference to the junctions of the extracted transistors, whose drain and source areas the schematic's netlist and the tables leave out. At 125 C they leak, and the sources of the follower MNF on rc add 0.83 points and the devices on rb 0.29 points. The sizing does not count this leakage, so its window of the share lies slightly higher than that of the drawn block, and the crossing of sf with the high resistors misses tempco_rtc by 0.04 points (the guide to the crossings).

### The PNP's saturation current

The kit's PNP model is the same at every process corner, so signoff does not see its process spread. VEB depends on IE/IS alone, so the tool stands an emitter current halved or doubled for a saturation current twice or half the model's. With both, the window moves by about 0.02 in share each way, and the worst drift over the three saturation currents at the chosen share is 14.88 %. This is the untrimmed risk in silicon that a trim of RC would remove, and the datasheet names it. The test `test_share_chooser_takes_the_least_worst_drift_over_the_saturation_currents` holds the chooser to that rule with the variant curves in both orders.

### The VGS/R loop

The first sizing held VGS of an nfet_g5v0d10v5 across RC, and no share kept both drifts within 15 % at every corner: the best was 0.183 with 15.36 %, closed by ss_cold, which allowed at most 0.177, and ff_hot_res_high, which needed at least 0.190. IC then rose faster than 1/R when the documented coefficients lowered RC, and VGS moved by about 0.1 V with process. Three attempts were recorded: other sizes of MN5 and the CTAT copy (15.36 % to 16.09 %), eight PTAT pairs with K of 4, 8 or 16 (15.37 % to 16.05 %), and a PMOS VSG/R loop (15.03 %). The runs are `doc/study/share_sizes.py` and `doc/study/ctat_window.py` with their outputs, made on the VGS/R topology before this change, so the first of them sizes the present core if it is run again. The second study also found the window of the PNP with an ideal amplifier, 0.267 to 0.312 with 13.51 %, which the branch above realises with 5 V devices.

## Headroom

The tool checks every device that must stay saturated at every corner at 2.6 V and 3.8 V, with each device's VSB. It refuses a device whose |VDS| - |VDSAT| is under 0.05 V, or whose voltages lie outside the tables, and names the device and the corner. The least margin at 2.6 V:

| Corner | Device | Margin (V) | VSB (V) |
|---|---|---|---|
| tt | MD | 0.141 | 0 |
| ss_cold | MD | 0.096 | 0 |
| ff_hot | MLC1 | 0.092 | 0.532 |
| ss_cold_res_low | MD | 0.095 | 0 |
| ff_hot_res_high | MNC1 | 0.112 | 0.396 |

The margins come from the solved node voltages, and the test `test_node_voltages_match_ngspice` holds every node of the core within 20 mV of ngspice at ss_cold_res_low and ff_hot. The largest differences are 3.8 mV at sum and 8.8 mV at pc. The tests change one size each and find a sizing refused at ss_cold_res_low that fits at ss_cold, with a weak follower of 0.42 um by 12 um whose gate rises over the load's cascode MLC2 as IC grows with the low resistors, and the reverse, with a long cascode of the CTAT copy that starves MCO.

### The CTAT branch

The follower's gate must sit under the output stage of the amplifier, so the branch needs VEB plus the follower's VGS with body effect plus the saturation voltages of ML2 and MLC2. The tool refuses a branch with less than 0.2 V to spare at 2.6 V, or an amplifier whose error, systematic offset and finite gain together, moves IC by 1 % or more. At 2.6 V:

| Corner | VEB (V) | Follower VGS (V) | Output stage (V) | Spare (V) | Amplifier error |
|---|---|---|---|---|---|
| tt | 0.646 | 0.759 | 0.100 | 1.095 | +0.004 % |
| ss_cold | 0.775 | 0.977 | 0.075 | 0.773 | -0.002 % |
| ff_hot | 0.448 | 0.429 | 0.139 | 1.585 | +0.031 % |
| ss_cold_res_low | 0.775 | 0.989 | 0.078 | 0.758 | -0.002 % |
| ff_hot_res_high | 0.448 | 0.407 | 0.132 | 1.612 | +0.036 % |

The cascoded load keeps the systematic offset small. With a plain load of ML1 and ML2, an earlier draft of the branch put the error at +1.09 % at ff_hot_res_high and 3.8 V, because the load's drain voltages then differ by 2 V.

## Loop stability

The CTAT loop runs from the follower's gate through the follower to the top of RC, into MA2, and through the folded output back to the follower's gate, which is its dominant pole. The bench `benches/ctat_loop.spice` breaks the loop there in a copy of the netlist only: `pacebias loop` moves the gate of every nfet_g5v0d10v5 with its gate on fg and its source on rc to a net fgb, brings fg and fgb out as ports, and joins them with a voltage source in series and a current source into fg. Two AC runs, one with each source, give the loop gain as T = 1 / (v(fgb) of the first + the current from fg to fgb of the second) - 1, which holds whatever the impedances on each side of the break. The bench anchors the operating point with the predicted nodes, keeps the rail guard of review finding R16, and voids a run whose output is under half the prediction or whose top of RC sits more than 10 mV from the emitter. It prints `pm_deg`, `ugf_khz` and `gain_dc`, the last at 1 mHz.

The study `doc/study/ctat_loop_sizes.py` (output in `doc/study/ctat_loop_sizes.out`) runs the bench at every locked corner at 2.6 V and 3.8 V, from a first draft of the branch to the sizes of the sizing:

| Step | Least phase margin | Where |
|---|---|---|
| first draft: pair 4/4 um, load 2/8 um, folding cascodes 4/1 um, follower 8 units | 37.0 degrees | ss_cold at 3.8 V |
| load of 1 um by 2 um, which moves the mirror's pole from near 1 MHz upwards | 45.7 degrees | ss_cold at 3.8 V |
| and a pair of 2 um by 4 um, which lightens the top of RC | 55.7 degrees | ss_cold at 3.8 V |
| and folding cascodes of 2 um by 1 um | 60.8 degrees | ss_cold at 3.8 V |
| and a follower of 16 units, whose gate capacitance sets the dominant pole | 75.4 degrees | ss_cold at 3.8 V |

The test `test_loop_phase_margin_at_six_points` runs the bench on the tool's netlist:

| Corner | Supply (V) | Phase margin (degrees) | Unity-gain frequency (kHz) | DC loop gain |
|---|---|---|---|---|
| tt | 2.6 | 79.4 | 381 | 7819 |
| tt | 3.8 | 78.2 | 412 | 10354 |
| ss_cold | 2.6 | 77.4 | 355 | 8516 |
| ss_cold | 3.8 | 75.4 | 395 | 12822 |
| ff_hot_res_high | 2.6 | 81.2 | 284 | 4222 |
| ff_hot_res_high | 3.8 | 80.6 | 300 | 4800 |

The test `test_dc_loop_gain_at_tt_matches_the_hand_value` holds the DC loop gain at tt and 2.6 V to a hand value from the tables: the mean gm of the pair, times the parallel of the two cascoded resistances at the follower's gate, (gm + gmb) / (gds gds) of MLC2 over ML2 and of MFC2 over MF2 and MA2, times the follower's gain gm / (gm + gmb + gds + 1/RC). The hand value is 8059 against 7819 in ngspice, and 10805 against 10354 at 3.8 V. The project's row ctat_pm holds the phase margin at 45 degrees at every corner and both supplies on the extracted reference, and stays open until the whole reference is drawn.

## Start-up

The PTAT loop has a sense device MNS on ng, an always-on leaker MPL with its gate on vdd, and an injector MNI into pg. In the zero state the sense gate is at 0 V, and the tool takes both currents with the drain at half the rail. The threshold is the sense gate voltage at which the sense device carries the leaker's current. It must lie above the zero state, so the leaker must outweigh the sense device at 0 V, and in operation the sense device must carry at least ten times the leaker's current with its drain at 50 mV, so that su stays under 50 mV and the injector lets go. The start-up margin of a sense length is the smaller of the leaker's excess at 0 V and the operating ratio over ten, at every corner and both supplies. The chosen 8 um gives 5.43, set by ff_hot_res_high at 3.8 V.

| Corner | Threshold (V) | Sense gate in operation (V) | Leaker over sense at 0 V | Sense over leaker in operation |
|---|---|---|---|---|
| tt | 0.118 | 0.737 | 38.2 | 4.0e5 |
| ss_cold | 0.063 | 0.850 | 12.3 | 8.2e9 |
| ff_hot | 0.203 | 0.587 | 83.3 | 118 |
| ss_cold_res_low | 0.063 | 0.863 | 12.3 | 1.1e10 |
| ff_hot_res_high | 0.203 | 0.566 | 83.3 | 91 |

The figures are at 2.6 V. The injector leaks with its gate at 50 mV. At 3.8 V its leakage is 0.091 nA at ff_hot and at ff_hot_res_high, which is 0.045 % of the output against the 1 % that the start-up may take.

The CTAT branch has no start-up of its own. The test `test_core_starts_after_the_fastest_ramp_and_release` runs the tool's netlist with a supply ramp of 1 us from an all-zero state, and with the PTAT loop held at zero by switches on pg and ng until 1 us and released at a steady rail, at tt, ss_cold and ff_hot at 2.6 V and 3.8 V. These two start slowest, and the longer ramps run on the extracted reference in the row startup. Each run first solves the operating point from the predicted nodes and is voided unless RB and RC carry at least half their predicted voltage. With `pytest -s` at commit 58181e9, every output stays above 90 % of its operating point within 2.0 us of the end of the ramp or of the release, against 50 us. The slowest are the release at ss_cold and 2.6 V (1.96 us) and the 1 us ramp at the same point (1.64 us). The test `test_core_without_the_injector_stays_stuck` takes MNI out of the netlist, and the released core then stays under 90 % for the whole 100 us at tt at both supplies.

The ramp benches start the transient from the operating point at zero supply, not with `uic`. Under `uic` ngspice takes the `.nodeset` values as the initial state, so a ramp that anchors its operating point with nodesets starts from the running state. The PTAT core's bench core_ramp had that fault until this change, and it hid that the PTAT core without MNI stays stuck on a 1 us ramp.

## Core current

The core current at 3.8 V, with the kit's resistor and with the documented coefficients at the corner's temperature, as review findings C1 and R17 ask. The tool holds it to the row icore's 1000 nA at every corner with both models, and tt to the specification's tighter 700 nA:

| Corner | Kit's resistor (nA) | Documented coefficients (nA) | Bound (nA) |
|---|---|---|---|
| tt | 523.6 | 526.2 | 700 |
| ss_cold | 437.0 | 369.5 | 1000 |
| ff_hot | 639.8 | 806.6 | 1000 |
| ss_cold_res_low | 588.6 | 506.5 | 1000 |
| ff_hot_res_high | 475.0 | 622.5 | 1000 |

ff_hot with the documented coefficients binds, at 806.6 nA, which the tool prints. From tt to ff_hot with the documented coefficients at 3.8 V, IP grows 1.92 times (53.2 to 101.8 nA) and IC 1.04 times, and the core current 1.54 times, so a core of 523.6 nA at tt keeps 19 % to spare at ff_hot.

## Prediction against ngspice

`pacebias predict --bench` is the command of the bench predict. It takes the corner from SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP and the resistor setting from the limits file by the corner's name, and refuses a name that the file lacks. It simulates $SIGNOFF_NETLIST with $SIGNOFF_HEADER, loads each output with the bench load, and measures IP and IC with rulers: each ruler is a copy of RB or RC, as sized, driven by the voltage of the net rb or rc. It prints `error_pct` for IP, IC, the output and the core current.

The test `test_prediction_matches_ngspice_on_the_netlist` runs it at every locked corner, with the models loaded as signoff loads them, on two netlists of the trimmed sizing: the flat netlist that `pacebias netlist` writes, and xschem's netlist of the schematic `bias_core`. Both give the same errors to the last printed digit:

| Corner | IP | IC | Output | Core current |
|---|---|---|---|---|
| tt | +0.11 % | -0.01 % | -0.17 % | -0.00 % |
| ss_cold | +0.26 % | -0.02 % | -0.11 % | +0.04 % |
| ff_hot | -0.04 % | -0.05 % | -0.20 % | -0.12 % |
| ss_cold_res_low | +0.30 % | -0.02 % | -0.17 % | +0.06 % |
| ff_hot_res_high | -0.00 % | -0.04 % | -0.14 % | -0.08 % |

After the trim the predicted output at tt is 199.65 nA, and ngspice gives 200.00 nA (199.998 nA) on the schematic. The figures come from `pytest -s tests/test_sizing.py -k prediction_matches` at the commit that writes the schematics from the trimmed sizing. The row predict itself is judged on the extracted block once it is drawn.

## Checks of the equations

| Check | Test | Result |
|---|---|---|
| IP of a weak-inversion beta multiplier (MN1 eight units, K = 8, RB = 2 Mohm) against n UT ln K / (RB (1 + eta)), with n from gm/ID and eta from VTH at two VSB | `test_weak_inversion_beta_multiplier_against_hand_value` | 40.36 nA against 42.14 nA (n = 2.190, eta = 0.398), ratio 0.958 |
| The tool's drift with the kit's resistor, against ngspice on the netlist at tt and 2.6 V, at every 15 C | `test_kit_drift_matches_ngspice_at_tt` | within 0.1 points, -13.82 % against -13.80 % at 125 C |
| The tool's drift with the documented coefficients at 125 C, against ngspice on the netlist with every segment of RB and RC rewritten to its documented length | `test_documented_drift_matches_ngspice_at_125_c` | +11.23 % against +11.29 % |
| One resistor at 125 C against R(25) (1 + tc1 100 + tc2 100^2), and against ngspice applying tc1 and tc2 to a plain resistor | `test_documented_drift_of_one_resistor_at_125_c` | equal |
| A segment of 19.67 um at ff_hot as the bench temp_rtc rewrites it, at 125 C in ngspice, against R(25) (1 + tc1 100 + tc2 100^2) | `test_rewritten_resistance_at_125_c_matches_the_hand_value` | 97907.8 ohm against 97901.6 ohm, the heads keeping their own coefficients |
| The drift of the bench temp_rtc on a stand-in whose outputs follow one segment, at tt, against R(27) / R(T) - 1 | `test_drift_of_the_stand_in_matches_the_hand_value` | -15.07 % and +27.56 % against -15.09 % and +27.57 % |
| DC loop gain of the CTAT loop at tt and 2.6 V against the hand value from the tables | `test_dc_loop_gain_at_tt_matches_the_hand_value` | 7819 against 8059 |

## Operating points in ngspice

The kit's res_xhigh_po holds a voltage coefficient that turns its resistance negative some hundreds of volts across a segment. When the first Newton solve of an operating point fails, the fallbacks of ngspice can settle there, with the nodes inside RB or RC at hundreds or thousands of volts and the output several microamperes. The study `doc/study/operating_points.py` (output in `doc/study/operating_points.out`) solves the core in separate runs at every 15 C from -40 to 125 C, at every locked corner and at 2.6 V and 3.8 V, under four convergence settings. On the VGS/R core 5 of the 130 points settled outside the rails with the default settings. On the core with the PNP, in the run at the commit that added it, 3 of 130 settle outside with the default settings (ff_hot at 2.6 V and -40 C, ff_hot_res_high at 3.8 V and -40 C and 5 C), and 2, 11 and 17 with the other settings. Every point has a setting that settles inside.

The benches of the whole reference meet the same false states on the extracted block, for example rc at 13 kV at ss_cold and 2.6 V under the compatibility mode hsa that signoff runs. Each of their decks therefore sets the nodes ng, nc, e, rc and sum at their predicted voltages at tt and pg, pc and cp at their predicted distance below the rail, and voids a run whose RB or RC holds less than half its predicted voltage or lies above the rail. The decks dc, line, startup and rout step the sources where Newton's method alone fails, and rout resets the circuit before its AC analysis, which otherwise restarted from the solution of the operating point and fell through to ngspice's transient operating point. The bench temp keeps gmin stepping and powers the block up in a transient of 100 us at any temperature whose operating point misses the running state, and the bench mc takes every sample from such a power-up.

The commands of the tool check every node of an operating point against the rails, with 0.5 V to spare, and repeat the run with the next of four convergence settings when a node lies outside: the default, source stepping alone (`noopiter gminsteps=0`), 100 gmin steps, and 500 Newton iterations. A run in which ngspice reports an error also moves on to the next setting, and a run with no setting inside the rails fails. Each bench names the setting that it used. A line that ngspice skips with a warning, such as a resistor without a value, counts as an error. The loop bench and the start-up tests keep the same guard.

## Open items

The sizing does not count the leakage of the transistors' junctions at 125 C, which costs the drawn block about 1.1 points of drift and the crossing of sf with the high resistors the row tempco_rtc. The schematics, netlists, layouts and sign-off of the cells are described in `doc/cells.md`.
