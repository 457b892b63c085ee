# PTAT core

The PTAT core is the cell ptat_core of the bias reference. It is the cascoded beta multiplier that sets the current IP, which rises with absolute temperature, together with its cascode bias and its start-up. The CTAT loop and the summing stage copy IP through the PMOS gate line pg with cascodes on pc, and the CTAT loop takes its sinks from ng and their cascodes from nc, so the cell brings out all four lines. This note gives the circuit, a hand check of IP, the headroom at the slow, cold corners, the start-up, the layout, and the figures that the benches measure.

`pacebias size` sizes the cell as part of the whole reference, so IP is the share of the output that the sizing chooses (see the note Sizing of the core). Every size comes from the sizing file `build/sizing/bias_ref.json`. `pacebias schematics build/sizing/bias_ref.json` writes the schematic `xschem/ptat_core.sch` and the benches in `benches/`, and `make netlist` netlists the schematic with xschem for LVS. `pacebias netlist build/sizing/bias_ref.json --cell ptat_core --out FILE` writes the same subcircuit from the tool's topology, which the tests simulate. The layout script `layout/ptat_core.tcl` reads the same sizing file. To change a size, you change the specification or the sizing, never a view. The hand-sized cell of 100 nA that came before survives only as `tests/cases/ptat_core.toml`, a test input of the sizes file reader, the netlist writer and the command line.

Unless a section names another run, every figure in this note comes from a run at commit 3d14b12 on the current sizing, in which IP is predicted at 53.1 nA at tt and RB is 11 segments of 18.46 um.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | rectified rail, 2.6 V to 3.8 V |
| vss | supply | ground and the only substrate tie |
| pg | output | PMOS gate line, for the copies of IP in the CTAT loop and the summing stage |
| pc | output | PMOS cascode bias, for the cascodes of those copies and of the CTAT loop's load |
| nc | output | NMOS cascode bias, for the folding cascodes of the CTAT loop |
| ng | output | NMOS gate line of MN1, for the sinks of the CTAT loop |
| rb | probe | top of RB, which the bench predict copies onto a ruler to read IP |

## Circuit

MN1 is a diode and MN2 is K = 8 units of the same device with RB in its source. The PMOS mirror MP1 and MP2 forces equal currents into the two branches, so RB carries the difference of the two gate-source voltages and IP follows the thermal voltage. Both sides are cascoded, by MNC1 and MNC2 above the NMOS pair and by MPC1 and MPC2 below the PMOS mirror. The diodes are wide-swing connections, so MN1 takes its gate from the drain of MNC1 and MP2 from the drain of MPC2. Every transistor is an nfet_g5v0d10v5 or a pfet_g5v0d10v5, and RB is a res_xhigh_po.

| Group | Devices | Size in the current sizing |
|---|---|---|
| PTAT pair | MN1, MN2 | 4 um by 4 um, one unit for MN1 and eight for MN2 |
| PTAT resistor | RB | 11 segments of 0.35 um by 18.46 um |
| PMOS mirror | MP1, MP2, MP3 | 2 um by 8 um, two units each for MP1 and MP2 and one for MP3 |
| Loop cascodes | MNC1, MNC2, MPC1, MPC2 | 4 um by 1 um |
| Cascode bias | MNB, MN3, MPB | stacks of 0.42 um by 20 um, three devices for MNB and MN3 and two for MPB |
| Start-up | MNS, MPL, MNI | see Start-up |
| Dummies | dmn, dmp, drb | two units like MN1 on vss, two like MP1 on vdd, and a segment of RB at each side on vss |

The trim sets the segment length of RB and may change its segment count, so take the sizes that you build from the sizing file rather than from this table.

The cascode bias is the cell cascode_bias, which ptat_core places as the instance xbias. It is a chain of two branches at IP/2. MP3, half of MP1, drives the NMOS diode stack MNB, which gives nc. MN3, a copy of MNB, draws the same current through the PMOS diode stack MPB, which gives pc. The weak diodes need more length than the kit's models give one device, so each is a stack, and the sizing chooses the counts that leave the most saturation margin at 2.6 V (Sizing of the core, under Dimensioning and choices). A single series branch cannot hold both nc, which must follow vss, and pc, which must follow vdd, at a current copied from the loop, so the bias takes two. Driving the P side from MNB also breaks a deadlock at start-up, because pc then falls as soon as the injection pulls pg down, before MN1 conducts.

The start-up is static and has three devices, the sense device MNS, the leaker MPL and the injection device MNI. The section Start-up below describes it.

## Hand check of IP

The tool sizes RB for the share of IP that it chooses and then trims it from one ngspice run of the schematic (Sizing of the core, under Trim). The EKV model gives a check of the result. In that model, with the sources of both NMOS devices referred to the substrate, the pair and the mirror give

IP * RB = UT * (F(IP / Ispec) - F(IP / (K * Ispec))), with F(i) = 2 ln(exp(sqrt(i)) - 1)

which reduces to IP * RB = UT ln K in weak inversion. The slope factor cancels because MN2's body stays on vss, so the body effect of MN2 is already in the equation.

The hand values come from the kit's model of nfet_g5v0d10v5 in the bin for W 3 to 5 um and L 4 to 8 um, which holds MN1.

| Quantity | Value | Source |
|---|---|---|
| Cox | 2.98 fF/um2 | toxe = 11.6 nm |
| mobility | 447 cm2/Vs | u0 of the bin |
| slope factor n | 1.47 | 1 + k1 / (2 sqrt(0.88 V)), k1 = 0.883 |
| W/L of one unit | 1.03 | 4 um by 4 um, less wint and lint |
| Ispec | 270 nA | 2 n mobility Cox UT^2 W/L at 27 C |
| K | 8 | units of MN2 over those of MN1 |
| RB | 1495 kohm | 11 segments of 0.35 um by 18.46 um at 2000 ohm per square, with the model's width loss and head resistance |

With these values the equation gives IP = 40.5 nA, and the weak-inversion form alone gives UT ln 8 / RB = 36.0 nA. The bench core on the extracted netlist at tt gives 1.31 times the EKV value (see Measured figures). The test `test_running_core_meets_hand_calculation` in `tests/test_core_bench.py` computes the same hand value from the sizing file and compares it with the bench core on the tool's netlist at tt. It fails outside 0.75 to 1.33, so it catches a factor of two either way, and in `pytest -s -v tests/test_core_bench.py` it passes at the same ratio of 1.31.

The same runs check the temperature dependence. A current proportional to absolute temperature changes by -22.3 % at -40 C and by +32.7 % at 125 C against 27 C. At tt the extracted cell comes within 0.8 points of the first and 1.9 points of the second, and the tool's netlist within 0.8 and 2.8 points. The test `test_running_core_drifts_with_absolute_temperature` holds the tool's netlist within 5 points of these hand values.

## Headroom at 2.6 V

The table gives each device's drain-source voltage above saturation, |VDS| - |VDSAT|, and its source-body voltage, at ss, -40 C and 2.6 V with resistors high (ss_cold) and low (ss_cold_res_low). It comes from `signoff sim signoff/bias_ref.toml core_op --schematic --corner ss_cold` and the same with `--corner ss_cold_res_low`, which run the bench `benches/core_op.spice` on the schematic, because the extracted netlist renumbers the devices.

| Device | Branch | Margin ss_cold (V) | VSB ss_cold (V) | Margin ss_cold_res_low (V) | VSB ss_cold_res_low (V) |
|---|---|---|---|---|---|
| MP1 | 1 | 0.165 | 0 | 0.187 | 0 |
| MPC1 | 1 | 1.485 | 0.227 | 1.442 | 0.255 |
| MNC1 | 1 | 0.564 | 0.254 | 0.557 | 0.273 |
| MN1 | 1 | 0.216 | 0 | 0.234 | 0 |
| MP2 | 2 | 0.163 | 0 | 0.185 | 0 |
| MPC2 | 2 | 0.897 | 0.224 | 0.881 | 0.253 |
| MNC2 | 2 | 1.153 | 0.255 | 1.118 | 0.274 |
| MN2 | 2 | 0.162 | 0.062 | 0.181 | 0.062 |
| MP3 | nc bias | 1.389 | 0 | 1.344 | 0 |
| MNB1 | nc bias | 0.947 | 0.088 | 0.959 | 0.099 |
| MN31 | pc bias | 1.022 | 0.088 | 0.947 | 0.099 |
| MPB1 | pc bias | 1.116 | 0.078 | 1.128 | 0.089 |
| MNI | start-up | 1.413 | 0 | 1.398 | 0 |

MNB1, MN31 and MPB1 are the devices at the drain end of their stacks, on nc or pc. The other devices of the stacks (MNB2, MNB3, MN32, MN33 and MPB2) work in the linear region, as the source end of one long device does. MNS works at zero drain voltage and MPL is off, both by design. None of them is in the table. The smallest margin of a device that must be saturated is MN2's 0.162 V at ss_cold, against a saturation voltage of about four thermal voltages, 80 mV at -40 C.

The run `signoff sim signoff/bias_ref.toml core_op --schematic --at vdd=3.8` shows which margins follow the rail. From 2.6 V to 3.8 V the margins of MNC2, MPC1, MP3, MN31 and MNI grow by 1.18 to 1.20 V at both corners, and every other margin moves by less than 15 mV. The smallest margins, those of MN2, MP1 and MP2, are therefore set by the bias stacks and the loop, not by the rail.

At the fast, hot corners ng falls to 0.59 V, and the nc bias decides the margin of MNC1, whose source sits at nc less its VGS. The run `signoff sim signoff/bias_ref.toml core_op --schematic --corner ff_hot` gives MNC1 a margin of 0.087 V at VSB = 0.441 V. This is the smallest margin of any saturated device in any run of this section, and ff_hot_res_high gives 0.106 V. The sizing refuses a margin under 0.05 V (Sizing of the core, under Headroom).

## Start-up

The loop has a second state in which no current flows, with pg at vdd and ng at vss. The start-up makes that state no DC solution of the cell, at any corner and any supply from 2.6 V to 3.8 V, so the cell leaves it whether the rail is rising or steady.

### Circuit

| Device | Size | Connection | Job |
|---|---|---|---|
| MNS | nfet_g5v0d10v5, 0.42 um by 8 um | drain su, gate ng, source vss | senses IP as a copy of MN1 |
| MPL | pfet_g5v0d10v5, 4 um by 0.5 um | drain su, gate, source and body vdd | always-on current into su, its own off-state leakage |
| MNI | nfet_g5v0d10v5, 0.42 um by 1 um | drain pg, gate su, source vss | injects into pg while su is high |

In the zero state MNS has its gate at 0 V and carries less than MPL leaks, so su rises and MNI pulls pg down. That turns on the PMOS mirror and MP3, nc rises, MN3 pulls pc down, and the loop runs. Once ng has risen, MNS can carry far more than MPL leaks, so it pulls su to within a millivolt of vss and MNI turns off. MNS then works at zero drain voltage, and the start-up draws only the leakage of MPL and MNI. The sizing chooses the length of MNS for the best start-up margin over every corner (Sizing of the core, under Start-up). The first cell's start-up capacitor, MCS, is gone, because it coupled su to vdd only while the rail rose (review finding R10).

MPL is a ratio of leakages rather than a biased current source, because no bias near threshold exists before the loop runs. A pfet_g5v0d10v5 of 0.42 um by 20 um with its gate and drain on vss would draw 0.87 uA at ss_cold and 2.0 uA at ff_hot, up to a hundred times the 20 nA that the start-up may draw. Those figures come from a run outside the project's benches, one such device at each corner's own supply in ngspice with the kit's models. MPL is wide and short, so that its leakage outweighs that of MNS, which is narrow and long.

### Sense and always-on currents

The bench `benches/core_op.spice` holds replicas of MNS and MPL beside the cell, each with its drain at half the rail on a source of its own. The replica of MNS has its gate on ng in one copy and on vss in the other, which is MNS in operation and in the zero state. The test `test_replicas_have_the_sizes_of_the_cell` holds the replica sizes to the sizing file. The figures come from `signoff sim signoff/bias_ref.toml core_op --schematic`, at every locked corner at its own supply.

| Corner | Sense current in operation | Always-on current | Margin in operation | Sense current in the zero state | Margin in the zero state | Same, 1 fS floor |
|---|---|---|---|---|---|---|
| tt | 3.63 nA | 1.61 pA | 2250 | 1.61 pA | 1.00 | 1.32 |
| ss_cold | 1.86 nA | 1.31 pA | 1420 | 1.31 pA | 1.00 | 1.00 |
| ff_hot | 6.44 nA | 27.9 pA | 231 | 2.15 pA | 13.0 | 105 |
| ss_cold_res_low | 2.44 nA | 1.31 pA | 1860 | 1.31 pA | 1.00 | 1.00 |
| ff_hot_res_high | 4.82 nA | 20.8 pA | 231 | 1.54 pA | 13.5 | 79.6 |

Below 125 C both off-state currents lie under the conductance of 1 pS that ngspice puts across every junction (gmin), so the margin in the zero state reads 1. The last column repeats the off-state currents with that floor at 1 fS in the same run. At -40 C the two currents are still equal to four digits with that floor, so the simulator rather than the devices sets them. In ngspice su therefore rests at half the rail in the zero state at tt and when cold, which still turns MNI on, and at the full rail when hot. The release figures in Release, ramps and rail steps come from that behaviour. In silicon at -40 C the junctions of su decide, and the drain of MPL is about ten times as wide as that of MNS. This is an open finding.

### Static current and leakage

The start-up's static current is the leakage of MPL from vdd into su plus the leakage of MNI from pg. The run `signoff sim signoff/bias_ref.toml core_op --schematic --at vdd=3.8` gives it at 3.8 V, and the test `test_startup_static_current_at_3v8` holds it at 20 nA or less, and the leakage of MNI under 1 % of IP, at every locked corner.

| Corner | MPL (pA) | MNI (pA) | Static current (nA) | IP (nA) |
|---|---|---|---|---|
| tt | 0.012 | 0.198 | 0.0002 | 53.19 |
| ss_cold | 3.4e-7 | 2.5e-4 | 2.5e-7 | 36.34 |
| ff_hot | 59.4 | 49.1 | 0.109 | 81.09 |
| ss_cold_res_low | 3.4e-7 | 2.5e-4 | 2.5e-7 | 48.89 |
| ff_hot_res_high | 59.4 | 49.3 | 0.109 | 60.07 |

The leakage of MNI at ff_hot is 0.06 % of IP. With every RB segment shortened to 0.795 of its length, which is RB at 125 C with the documented coefficients and the sheet resistance of the low resistor corner, IP at ff_hot and 3.8 V rises to 102.0 nA and the static current stays at 0.108 nA (`test_startup_static_current_with_rb_at_125_c`). The start-up holds no resistor. The test `test_startup_currents_agree_with_ammeters` puts a zero-volt source in the source lead of MPL and of MNI at ff_hot and 3.8 V, and finds the same currents as the bench's device probes to four digits. The tests ran with `pytest -s -v tests/test_core_bench.py`, in which all 49 tests of the core benches pass.

### Release, ramps and rail steps

Three benches measure the start-up on the extracted netlist, and `signoff run` judges two of them.

| Bench | What it does | Row |
|---|---|---|
| core_release | holds pg at vdd and ng at vss through switches of 1 kohm at a steady rail, releases them at 1 us, and prints the time until IP stays above 90 % of its operating point | core_release, at most 50 us, at 2.6 V and 3.8 V |
| core_ramp | ramps the rail from an all-zero state in 1, 10, 100 or 1000 us and prints the time from the end of the ramp until IP stays above 90 % | core_startup, at most 10 us |
| core | steps the running cell's rail from 2.6 V to 3.8 V in 1 us and back, and prints the largest excursion of IP and the time until it is back within 2 % | reported only |

The figures below are those of the hand-sized cell for 100 nA. The section Start-up node, under Layout, gives those of the cell drawn from the tool's sizing. The release and ramp figures come from `signoff run signoff/bias_ref.toml` on the extracted netlist, in the clean-clone CI run of the commit that added the core's CTAT branch on the PNP. That commit also made the ramp bench start from a true zero state; the release figures are the same as in the runs before it. Held, IP is 2.0 to 4.3 pA at every corner.

| Corner | Release at 2.6 V (us) | Release at 3.8 V (us) | t90, 1 us ramp (us) | t90, 10 us ramp (us) | t90, 100 and 1000 us ramps (us) |
|---|---|---|---|---|---|
| tt | 1.70 | 2.54 | 1.72 | 0 | 0 |
| ss_cold | 2.39 | 5.11 | 2.28 | 0.22 | 0 |
| ff_hot | 1.72 | 2.22 | 1.61 | 0 | 0 |
| ss_cold_res_low | 1.81 | 2.95 | 1.74 | 0 | 0 |
| ff_hot_res_high | 2.02 | 2.75 | 1.77 | 0 | 0 |

A t90 of 0 means that IP was above 90 % before the ramp ended. The ramp benches run at the corner's own supply. With MNI taken out of the cell, IP stays held for the whole 100 us of the release bench at every corner, which the fault startup_removed shows through the row core_release.

The step figures of the new layout come from the same run, and those of the new schematic from `signoff sim signoff/bias_ref.toml core --schematic`. The old cell is the landed one with the capacitor MCS, run with `signoff sim signoff/bias_ref.toml core`, with and without `--schematic`, in a checkout of commit 151ec15 that held the new `benches/core.spice`. Each entry gives the excursion on the rising step, the excursion on the falling step, and the time until IP is back within 2 % of the rising step, counted from the start of the step.

| Corner | Old schematic | Old layout | New schematic | New layout |
|---|---|---|---|---|
| tt | +328 %, -6.2 %, 2.0 us | +89 %, -38 %, 2.4 us | +5.7 %, -6.2 %, 1.2 us | +13.7 %, -15.8 %, 1.3 us |
| ss_cold | +644 %, -9.9 %, 2.1 us | +80 %, -57 %, 2.6 us | +9.0 %, -9.8 %, 1.3 us | +22.2 %, -27.5 %, 2.6 us |
| ff_hot | +111 %, -4.0 %, 1.9 us | +70 %, -24 %, 2.1 us | +3.8 %, -4.0 %, 1.1 us | +8.7 %, -9.4 %, 1.2 us |
| ss_cold_res_low | +268 %, -7.3 %, 2.0 us | +42 %, -46 %, 2.1 us | +6.7 %, -7.3 %, 1.2 us | +16.7 %, -20.2 %, 2.1 us |
| ff_hot_res_high | +321 %, -5.3 %, 2.1 us | +210 %, -31 %, 2.4 us | +5.0 %, -5.2 %, 1.2 us | +11.4 %, -12.5 %, 1.4 us |

In the old cell the rising step coupled through MCS into su and fired MNI, which drove IP several times over its value (review finding R13). In the new cell MNS holds su at vss through the step, and the excursion is what the supply transfer of the loop gives. A capacitive path from the rail to IP, rising with frequency, moves IP by the 100 kHz transfer times 1.2 V/us divided by 2 pi times 100 kHz. That is 5.9 % at tt on the schematic against the 5.7 % measured, and 22.4 % at ss_cold on the layout against 22.2 %. The test `test_running_core_step_follows_the_supply_transfer` holds the schematic to this hand value within 25 %.

## Layout

`make layout` runs `layout/cascode_bias.tcl` and then `layout/ptat_core.tcl` in Magic. Both read the sizes from `build/sizing/bias_ref.json`. The first writes the cell `cascode_bias` to `build/mag` and `build/gds`, and the second places that cell as the instance xbias and writes `ptat_core`, so the GDS of the core holds the bias as a subcell. Both scripts place every device with the kit's generators and wire them on a fixed grid of tracks. They take the placement, the tracks, the guard rings and the writing of the views from `layout/common.tcl`, which every layout script sources, so a change there redraws every cell.

| Group | Arrangement |
|---|---|
| MN1 and MN2 | one row of eleven units, four MN2 on each side of MN1 and a dummy at each end, all with the same source-to-drain direction |
| PMOS mirror | one row of MP1, MP2, MP3, MP2, MP1 with a dummy at each end, gates facing down |
| RB | eleven equal segments in a serpentine with a dummy segment at each side, left of the spine |
| NMOS cascodes and start-up | one row of MNC2, MNI, MNC1 and MNS with their gates facing down |
| Cascode bias | the cell cascode_bias, right of the NMOS cascode row inside the p-tap ring of the core |
| PMOS cascodes and leaker | one row of MPC2, MPC1 and MPL |
| Wiring | metal1 at the devices, metal2 tracks in channels between the rows, one metal3 line per net in a spine beside RB with shield lines of vss and vdd, ng on metal3 straight down from MPC1, and su on metal3 from the NMOS cascode row up to MPL between lines of nc and vdd |

RB starts at the top of its first segment. With an even count of segments its far end lies at the top as well, and with an odd count, as in this sizing, at the bottom. The script ties the far end and the dummy segments to the ring on either side. The p-tap rings, the core's around the NMOS devices and RB and the cascode bias's around its NMOS column, are the only ties of the substrate, all to vss. An n-tap ring in the core's n-well holds the PMOS devices of the core, the cascode bias has its own n-well and n-tap ring, and both rings are tied to vdd. The core's n-well starts inside the spine, between its vss and vdd lines, so that the NMOS-side spine lines run over the substrate and the PMOS-side ones over the well. Dummies have gate, source and drain on their supply. Every port is labelled on metal. The start-up node carries the label su, so a bench can probe it under a layout fault. The other end of RB is vss.

### Cascode bias cell

The cell `cascode_bias` holds the three stacks of the bias. Each stack is a chain of series devices of 0.42 um by 20 um, three for MNB and MN3 and two for MPB in this sizing, and the script takes the counts from the sizing. The devices lie one above the other in two columns, with every gate contact on top. Each device is joined to the next around the end of its gate contact, at the right and the left end in turn.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | top side of the n-tap ring |
| vss | metal1 | top side of the p-tap ring |
| nc | metal3 | left end of a middle gate contact of the NMOS column |
| pc | metal3 | top of the pc line, at the drain of the diode MPB1 |

The NMOS column holds MNB1 to MNB3 from the diode up, and MN33 to MN31 above them, so that the pc drain of MN31 lies next to the PMOS column. A metal2 line joins the gate contacts of the NMOS column at their right end, and pc rises on metal3 at the left end. The PMOS column of MPB1 and MPB2 sits in its own n-well above. The rows stand 0.85 um apart, near the least spacing of their poly, and the devices 0.37 um inside the rings, so that Magic closes the thick-oxide marker over the whole column. In a first arrangement, rows with facing gate contacts left gaps in that marker, whose notches failed its spacing rule or made the GDS that Magic wrote for the cell disagree with that of its devices.

In the core, the vss track at the top of the channel above the NMOS cascode row runs over the top side of the bias's p-tap ring and is tied to it. A metal2 line ties the n-tap ring of the bias up to the n-tap ring of the core. nc comes on metal3 from its track above the pair row, and pc on metal3 from its track below the PMOS cascode row.

### Order of the tracks

No track of a PMOS-side net (pg, pc, a1, a2) runs beside a track of an NMOS-side net (ng, nc, rb, su, d1, d2) without a supply track between them. The supply beside a net is its own side's where the layout allows, vss beside an NMOS-side net and vdd beside a PMOS-side net, and NMOS-side wiring leaves the n-well by the shortest way. In the first layout, nc ran beside a2 in the mirror row, and pg beside su both in a channel and in the spine, which put 15.3 fF between the two sides and raised the supply transfer of IP at 100 kHz six times (review finding R11). The start-up node su is the one NMOS-side net with vdd beside it, for the reason that the section Start-up node gives. The tracks now run as follows, from the bottom up, and the spine and the start-up lines from left to right.

| Place | Order |
|---|---|
| Inside the pair row | vss, rb, d2, d1, and the ng gate bus above |
| Channel above the pair row | ng, a free track, nc |
| Channel above the NMOS cascode row | vdd, pg, vdd, d2, d1, ng, vss |
| Start-up lines, on metal3 from the channel above the pair row up to the drain of MPL | nc up to the channel above the NMOS cascode row and vdd from there up, su, nc |
| From the PMOS cascode row down | ng on metal3 from the drain of MPC1 to its track above the NMOS cascode row, between two vss lines |
| Channel below the PMOS cascode row | vdd, pc, a1, a2, pg |
| Channel above the PMOS cascode row | pc, vdd |
| Mirror row | vdd on metal1 and the pg gate bus below, a2, a1 and vdd inside the row |
| Above the n-well | vss, then nc, which rises from the drain of MP3 over the n-tap ring |
| Spine | rb, d1, d2, ng, nc, vss, vdd, pg, vdd, pc, a1, a2, vdd |

Inside the cascode bias, nc and pc meet only at MN31, whose gate is nc and whose drain is pc. Summed over the C lines of the netlist that `signoff run signoff/bias_ref.toml --only drc,lvs,pex` extracts, the signal nets of the two sides share 1.94 fF, and the signal nets of each side and the other side's supply 8.72 fF. The layout of commit 03ea088, before the shield lines, gave 2.35 fF and 16.79 fF, and that of commit f39c495, before su took its own lines, 2.01 fF and 8.40 fF. The largest pairs were nc to vdd at 8.25 fF, su to vdd at 2.76 fF and pg to vss at 1.87 fF at commit 03ea088, and are now su to vdd at 3.00 fF, pc to vss at 1.53 fF, nc to vdd at 1.41 fF and pg to vss at 1.21 fF.

#### Supply transfer

The supply transfer from vdd to IP at 100 kHz comes from the bench core. The table below is that of the hand-sized cell for 100 nA. The schematic figures are from `signoff sim signoff/bias_ref.toml core --schematic`, the new layout's from `signoff run signoff/bias_ref.toml`, and the old layout's from `signoff sim signoff/bias_ref.toml core` in the checkout of commit 151ec15 with the new bench.

| Corner | Schematic (%/V) | Old layout (%/V) | New layout (%/V) | New layout against schematic |
|---|---|---|---|---|
| tt | 3.08 | 18.57 | 7.01 | 2.28 |
| ss_cold | 5.07 | 28.63 | 11.74 | 2.32 |
| ff_hot | 1.96 | 11.93 | 4.30 | 2.19 |
| ss_cold_res_low | 3.70 | 21.13 | 8.44 | 2.28 |
| ff_hot_res_high | 2.78 | 16.25 | 6.11 | 2.20 |

For the tool's sizing, at about 53 nA, the figures come from `signoff sim signoff/bias_ref.toml core --corner CORNER`, with `--schematic` for the schematic. The layout of commit 03ea088 has the cascode bias as a subcell, that of commit f39c495 adds the shield lines that the next section lists, with su in the channels and the spine, and the layout now gives su its own lines. The figures of the schematic, of commit f39c495 and of the layout now come from runs at every locked corner without `--corner`.

| Corner | Schematic (%/V) | Commit 03ea088 (%/V) | Commit f39c495 (%/V) | Layout now (%/V) | Now against schematic |
|---|---|---|---|---|---|
| tt | 5.57 | 14.83 | 11.50 | 11.44 | 2.05 |
| ss_cold | 9.08 | 25.09 | 18.90 | 18.82 | 2.07 |
| ff_hot | 3.64 | 9.21 | 7.21 | 7.17 | 1.97 |
| ss_cold_res_low | 6.75 | not run | 14.08 | 14.02 | 2.08 |
| ff_hot_res_high | 5.06 | not run | 9.99 | 9.94 | 1.96 |

The aim is the extracted figure within twice the schematic's. The layout now meets it at ff_hot and misses it by 2.6 % at tt and 3.7 % at ss_cold. The same runs give IP of 53.07 nA at tt, 36.29 nA at ss_cold and 81.57 nA at ff_hot, against 53.07, 36.29 and 81.59 nA at commit 03ea088, and the largest 50 mV slope is unchanged at 0.136, 0.150 and 0.138 %/V. At 10 Hz the extracted and schematic figures agree within 1 %, so the DC row line cannot see the transfer.

#### Where the gap comes from

Runs outside the project's benches, with ngspice and the kit's models in the bench's circuit, found the cause. They took the coupling capacitors out of copies of the extracted netlist one at a time or in groups, and added one capacitor of 1 fF at a time to the schematic. pg is the sensitive node. At tt, 1 fF from pg to vss, su or nc raises the schematic's transfer by 1.7 %/V, 1 fF from ng to vdd by 0.50 %/V, and 1 fF from nc to vdd by only 0.07 %/V. 1 fF from d2 to vdd lowers it by 1.7 %/V. In the layout before this change the largest term was therefore pg to vss, whose 1.87 fF were worth 3.2 %/V, and not nc to vdd, whose 8.25 fF were worth 1.1 %/V. The capacitance from pg to vss came in about equal parts from the pg spine line, whose right side faced open field over the NMOS region, from the gate bus of the mirror, and from the drains of MNC2 and MNI. That from nc to vdd came mostly from its track over the mirror row inside the n-well, about 4.8 fF, and from its spine line beside the vdd line.

The layout now differs from the one before in these points.

- A vss line lies between nc and the vdd line of the spine, a vdd line on the other side of pg, and a vdd line beside a2 at the edge of the spine.
- The n-well starts between the vss and vdd lines of the spine, so that ng, su and nc rise over the substrate. su has since left the spine.
- nc leaves the drain of MP3 over the n-tap ring to a track above the well, with a vss track between it and the well.
- ng runs from the drain of MPC1 straight down on metal3 to its track above the NMOS cascode row, between two vss lines, and no longer along the channel in the well.
- A vdd line of metal1 runs under the gate bus of the mirror.

Magic assigns a share of the capacitance of wiring inside the n-well to the substrate, even far from the edge of the well, unless a line of the same layer runs on each side. In test cells extracted outside the project's benches, a metal3 line 10 um long in the middle of a large n-well put 31 % of its capacitance on the substrate and none with a line on each side, and one mirror unit alone in such a well put 0.17 fF of its gate on the substrate, against 2.44 fF on the well. The shield lines use this. The gate contacts of the mirror, which the kit's generator draws, keep their share.

Part of the gap is not wiring. The schematic's devices carry no junction areas, and the extracted netlist with every wiring capacitor taken out still gives 8.19 %/V at tt, 13.72 %/V at ss_cold and 5.03 %/V at ff_hot, 1.38 to 1.51 times the schematic. These junctions are physical and needed. The drain of MNC2 is pg on the substrate, 1.16 um2 with 8.58 um of edge, and its junction alone is worth 1.75 %/V at tt. The drain of MPC1, ng in the n-well, is worth 0.44 %/V, and that of MNI, pg again, 0.25 %/V. The wiring now adds 3.3 %/V at tt, against 6.6 %/V before. Of this, pg to vss is 1.17 fF worth 2.0 %/V. A Magic extraction outside the benches, with pg cut at its spine line, puts about 0.47 fF of it on the metal of the drains of MNC2 and MNI over the substrate, about 0.37 fF on the gate contacts of the mirror and about 0.15 fF on the pg spine line over the NMOS region. nc to pg is 0.45 fF worth 0.80 %/V, most of it between gate and drain metal inside MNC2, whose gate is nc and drain pg, and inside MP3, whose gate is pg and drain nc.

Two further steps were tried and not kept. A layout that took pg straight up from MNC2 and MNI on metal3, with no track in the channel and no spine line, shared only 7.3 fF between the two sides, signal and supply nets together, but gave 11.84 %/V at tt, because it also lost the 0.56 fF between d2 and the vdd track beside pg that lower the transfer. Taking su out of the well as well as ng lowered su to vdd from 2.76 to 1.44 fF, worth only about 0.05 %/V, and left the cell at zero for the whole 50 us after every ramp of the bench core_ramp at ss_cold. In the simulator at -40 C the leakages that should lift su lie under the floor of the simulator (see Open findings), so on a rising rail su rises only through its coupling to vdd. su therefore kept its track in the well, until it took the lines that the section Start-up node describes.

Drawing MNC2 as two fingers that share the pg drain would halve its drain junction. The extracted netlist with MNC2 as two devices of 2 um sharing a drain of 0.58 um2, in a run outside the benches, gave 10.51 %/V at tt, 17.39 %/V at ss_cold and 6.67 %/V at ff_hot, 1.84 to 1.92 times the schematic. A layout draws one device for each unit of the sizing, so this needs MNC2 as two units of 2 um in the sizing, and is left open.

#### Start-up node

su runs on metal3 from the channel above the pair row straight up to the drain of MPL. On the way a via stack joins it to the left strip of MNS, and a metal2 line from the gate of MNI, across the strips of MNC1, joins that strip. An nc line runs beside su on the right over its whole length, and on the left up to the channel above the NMOS cascode row. A vdd line runs on its left from there up. su has no track in a channel and no line in the spine.

On a rail that rises from zero, the loop and MNS are off. At -40 C the leakage of MPL lies under the floor of the simulator, so su rises only by the division of its capacitance between vdd and the nets that rest at zero. At commit f39c495 su ran in three channels and the spine beside ng, nc and a vss track, and its wiring put 3.14 fF on vdd against 11.47 fF on vss, ng and nc. su reached 0.85 V at the end of a 1 us ramp at ss_cold, against 1.78 V in the schematic, and MNI pulled pg down too slowly for the row core_startup. The lines now put 3.00 fF on vdd against 0.97 fF on vss and 0.26 fF on ng, and su reaches 1.66 V. These voltages come from a copy of the deck core_ramp with a probe of su, run outside the benches on the netlists of `signoff sim signoff/bias_ref.toml core_ramp --corner ss_cold`, with and without `--schematic`.

The nc lines serve the release of a held zero state. When the switches let go, nc jumps first, and its 3.65 fF to su lift su, so MNI drives harder. A first version of this layout, with vdd lines on both sides of su, no nc beside it and no free track between ng and nc, reached 90 % at most 1.3 us sooner after a ramp, but took 6.11 us and 19.16 us to release at ss_cold, 1.6 and 2.1 times the figures below. On a ramp nc rests at zero like ng, but with su clear of vss and ng its coupling to nc costs little.

The benches core_ramp and core_release ran on the extracted netlist with `signoff sim signoff/bias_ref.toml core_ramp` and `signoff sim signoff/bias_ref.toml core_release` at every locked corner, at commit f39c495 and now.

| Corner | Release at 2.6 / 3.8 V, f39c495 (us) | Release at 2.6 / 3.8 V, now (us) | t90 for ramps of 1, 10, 100, 1000 us, f39c495 (us) | Same, now (us) |
|---|---|---|---|---|
| tt | 3.00 / 5.80 | 3.08 / 5.96 | 4.10, 1.88, 0, 0 | 3.58, 0, 0, 0 |
| ss_cold | 3.83 / 8.62 | 3.83 / 9.13 | 18.30, 17.75, 12.72, 0 | 3.72, 1.30, 0, 0 |
| ff_hot | 3.11 / 4.34 | 3.12 / 4.40 | 4.00, 0, 0, 0 | 3.59, 0, 0, 0 |
| ss_cold_res_low | 3.06 / 6.20 | 3.10 / 6.42 | 16.50, 15.95, 10.74, 0 | 3.03, 0.63, 0, 0 |
| ff_hot_res_high | 3.70 / 5.67 | 3.74 / 5.74 | 3.73, 0.80, 0, 0 | 3.50, 0, 0, 0 |

Every ramp at every corner now reaches 90 % within 3.8 us of its end, against the 10 us of the row core_startup. The release is up to 6 % slower than at commit f39c495, 9.13 us against 8.62 us at ss_cold and 3.8 V, where the row allows 50 us. In runs outside the benches on copies of the extracted netlist, each femtofarad of coupling on su, ng or nc moved the release by a few percent either way, and no layout tried matched the release of commit f39c495 at every corner while keeping every ramp under 5 us.

In operation MNS holds su near vss, and on a rising step of the rail it has to carry the current that the coupling to vdd brings. On the rising step of the bench core, su now peaks at 332 mV at ss_cold, 200 mV at tt and 86 mV at ff_hot, against 229, 156 and 86 mV at commit f39c495. These peaks come from a copy of the deck core with a probe of su, run outside the benches on the netlists of `signoff sim signoff/bias_ref.toml core`. A DC sweep of MNI alone at ss_cold, with 2.6 V on its drain, finds its current under 1 pA above the floor of the simulator at 350 mV and first at 1 nA near 0.71 V, so MNI stays off. The excursions of IP on the step are those of commit f39c495 within 0.2 points, +30.1 % and -28.7 % at ss_cold against +30.1 % and -28.8 %.

#### Size

`signoff run signoff/bias_ref.toml --only drc,lvs,pex` passes drc (the kit's KLayout deck and Magic's full rules), lvs (with device sizes) and pex for both cells.

| Cell | Size | Area | Extracted wiring capacitance | LVS |
|---|---|---|---|---|
| ptat_core | 97.2 um by 42.7 um | 4153.3 um2 | 364.0 fF | 34 devices and 7 ports match |
| cascode_bias | 23.1 um by 13.9 um | 320.9 um2 | 52.3 fF | 8 devices and 4 ports match |

The same run gave 98.0 um by 43.3 um, 4242.0 um2 and 371.2 fF for ptat_core at commit f39c495, and 95.8 um by 42.3 um, 4058.1 um2 and 401.0 fF at commit 03ea088. The hand-sized cell for 100 nA, with shorter RB segments and the bias drawn inline, was 92.2 um by 37.2 um, 3434.3 um2, with 368.7 fF.

## Measured figures

These figures come from the bench `benches/core.spice` on the extracted netlist at every locked corner, in the run `signoff sim signoff/bias_ref.toml core`. Each corner runs at its own process, resistor corner and supply. The temperature columns keep the corner's process and supply and change only the temperature. The column against the prediction compares IP with the IP that the sizing file predicts at the same corner.

| Corner | IP (nA) | Against the prediction | Core current (nA) | IP at 2.6 / 3.2 / 3.8 V (nA) | Largest 50 mV slope (%/V) | IP at 27 C (nA) | -40 C against 27 C | 125 C against 27 C |
|---|---|---|---|---|---|---|---|---|
| tt | 53.10 | -0.01 % | 164.4 | 53.05 / 53.07 / 53.10 | 0.136 | 53.10 | -21.6 % | +30.7 % |
| ss_cold | 36.29 | -0.22 % | 112.2 | 36.29 / 36.31 / 36.34 | 0.150 | 46.23 | -21.5 % | +30.7 % |
| ff_hot | 81.57 | +0.77 % | 251.7 | 81.50 / 81.53 / 81.57 | 0.138 | 62.36 | -21.6 % | +30.9 % |
| ss_cold_res_low | 48.84 | -0.27 % | 150.4 | 48.84 / 48.87 / 48.89 | 0.123 | 62.31 | -21.6 % | +30.7 % |
| ff_hot_res_high | 60.46 | +0.93 % | 184.4 | 60.47 / 60.49 / 60.53 | 0.178 | 46.23 | -21.5 % | +30.8 % |

IP and the core current in the first columns are at the corner's own temperature and supply. The core current is the current into the cell's vdd pin. It carries IP in each branch of the loop and about IP/2 in each branch of the cascode bias, so it stays between 3.05 and 3.10 times IP.

The same bench on the schematic, `signoff sim signoff/bias_ref.toml core --schematic`, gives the same IP within 0.01 % at 27 C and -40 C, and 0.57 % to 0.80 % less at 125 C. The difference at 125 C is the leakage of the drain and source junctions, which the extraction adds and the schematic lacks. A run outside the project's benches solved the operating point of the bench core at tt on the extracted netlist of the run above, with and without the junction areas and perimeters of its devices. At 27 C both give 53.07 nA. At 125 C IP is 69.40 nA with the junctions and 68.94 nA without them, against 68.93 nA on the schematic.

The bench also prints the supply transfer at 10 Hz and 100 kHz, which Supply transfer under Layout compares with the schematic, and the excursions of IP on a rail step, which Release, ramps and rail steps gives.

The project's own rows in `signoff/bias_ref.toml` judge these benches on the extracted netlist. The worst figures of core_ip and core_line below are from the run above, and those of core_startup and core_release from `signoff sim signoff/bias_ref.toml core_ramp` and `signoff sim signoff/bias_ref.toml core_release` at the commit that sets pg and pc in the benches' nodesets, on the layout with su moved off the channels. That run gives the same IP as the run above to 0.01 %.

| Row | Figure | Limit | Result |
|---|---|---|---|
| core_ip | core.ip_error_pct at tt | -10 to 10 % | -0.006 %, met |
| core_line | core.slope_pct_per_v | -1 to 1 %/V | 0.178 %/V at ff_hot_res_high, met |
| core_startup | core_ramp.t90_us, ramps of 1, 10, 100 and 1000 us | at most 10 us | 3.72 us at ss_cold with the 1 us ramp, met |
| core_release | core_release.release_us at 2.6 V and 3.8 V | at most 50 us | 9.13 us at ss_cold and 3.8 V, met |

## How the benches measure

`pacebias schematics` writes the benches core, core_op, core_ramp and core_release from their templates in `pacebias/templates/` and the sizing. The sizing gives the sizes of the copy and of the replicas, the starting values of ng, nc, pg and pc and the IP predicted at tt, and the topology gives the devices whose margins core_op prints. To change a bench, you edit its template and run `make schematics`.

The bench core reads IP through a cascoded copy of MP1 and MPC1 into a load at 1 V. It prints ip_error_pct, IP against the IP that the sizing predicts at tt, at every corner. The row core_ip reads it at tt only, so at the other corners the figure shows the spread of IP over process and temperature and is not an error.

For the line figures the bench ramps the supply from 2.5 V to 3.85 V over 13.5 ms in a transient, and samples IP at each 50 mV from 2.6 V. A DC sweep of this loop is not used, because in the extracted netlist some sweep points converge to the zero-current state, or to a false state with pg below ground, after the resistor model of res_xhigh_po overflows during Newton steps. The ramp adds a small charging current that is the same at every sample, so it cancels in the slope. The supply transfer comes from AC analyses at 10 Hz and 100 kHz, relative to IP at the operating point. The test `test_supply_transfer_agrees_with_a_transient` ripples the rail by 10 mV at 100 kHz in a transient of the tool's netlist at tt, and finds 5.578 %/V against 5.573 %/V in the AC analysis.

The temperature points step gmin in a hundred steps, because with ngspice's default of ten the point at 27 C at ss_cold settles with pg below ground. A point with pg or ng more than 0.1 V outside the rails voids the run (`test_temperature_point_outside_the_rails_voids_the_run`).

The benches core, core_ramp and core_release void their run when IP at the operating point is under half the IP predicted at tt, so a loop that rests at zero there fails instead of passing. The line is the same at every corner, and IP at ss_cold, the lowest, is 1.37 times it. The tests `test_release_bench_voids_ip_just_under_half_the_prediction` and `test_release_bench_keeps_ip_just_over_half_the_prediction` hold the line with stand-ins for the cell just under and just over it. The ramp and release benches print the whole time that they follow IP, 50 us after the ramp or 100 us after the release, when IP never stays above 90 %, so a stuck cell fails on its figure.

The transients use Gear's method. With the trapezoidal rule, the load current of the copy rang from point to point in a test with an ideal stand-in for the cell, and the low points kept a settled current below the 90 % line. The ramp bench takes its time step as a 5000th of the transient, so that the 1 ms ramp runs in a few seconds. It starts the transient from the operating point at zero supply and not with `uic`, because under `uic` ngspice takes the bench's `.nodeset` values as the initial state, and the loop then seems to start without its injection device. From a true zero state, the tool's netlist without MNI stays at zero after a 1 us ramp at tt and 3.2 V (`test_core_without_injection_stays_stuck`), and with MNI it reaches 90 % before the end of ramps of 1 us and 1 ms at tt (`test_running_core_starts_within_the_ramp` and `test_running_core_starts_within_the_longest_ramp`).

## Open findings

- Below 125 C the zero state is decided by leakage under the simulator's floor. At tt the always-on leakage of MPL barely exceeds that of MNS with a floor of 1 fS, and at -40 C the two are equal at the floor, so ngspice rests su at half the rail (Sense and always-on currents). MNI still injects there at every corner. Whether su rises as far in silicon at -40 C depends on the junction leakage of su, which the kit's model puts below the simulator's floor.
- The supply transfer at 100 kHz of the extracted cell is 2.05 times the schematic's at tt, 2.07 times at ss_cold and 1.97 times at ff_hot (Measured figures), against an aim of twice. The drain junction of MNC2 on pg is the largest single term. Drawing MNC2 as two units that share the drain would bring the figure to 1.84 to 1.92 times, but needs a change of the sizing (see Order of the tracks).
- In the simulator at -40 C, su rises on a rising rail only through its coupling to vdd, so the start after a ramp hangs on the wiring of su (see Start-up node). The release of a held zero state at ss_cold and 3.8 V takes 9.13 us, 6 % longer than with the layout before su was moved.
- With the documented temperature coefficients applied, RB falls by about 20 % at 125 C, and IP at ff_hot and 3.8 V rises by about a quarter (Static current and leakage). This is case C1 of the review findings, and the note Sizing of the core gives the core current of the whole reference with these coefficients under Core current.
- The hand check of IP passes `test_running_core_meets_hand_calculation` at a ratio of 1.31, 1.5 % under the test's upper bound of 1.33. The runs do not show which part of the real device's current the EKV hand value leaves out, and a sizing with a slightly larger ratio would fail the test without a fault in the cell.
- In the layout that `make layout` draws from the current sizing, the left part of the n-well above RB holds no device, and neither does the NMOS region above the cascode bias, whose height RB sets. Size under Layout gives the area.
