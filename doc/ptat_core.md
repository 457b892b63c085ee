# PTAT core

The PTAT core is the first cell of the bias reference. It is the cascoded beta multiplier that sets the current IP, which rises with absolute temperature. The summing stage of the reference will copy a share of IP through the PMOS gate line and its cascode bias, so the cell brings both out. This note gives the circuit, the hand sizing for IP = 100 nA at tt and 27 C, the headroom at the slow, cold corners, the start-up, the layout, and the figures that the benches measured on the extracted netlist.

The sizes of every device are in `design/ptat_core.toml`. The schematic `schematic/ptat_core.spice` is written from that file by `pacebias netlist`, and the layout script `layout/ptat_core.tcl` reads the same file, so a size is changed in one place only.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | rectified rail, 2.6 V to 3.8 V |
| vss | supply | ground and the only substrate tie |
| pg | output | PMOS gate line, for copies of IP |
| pc | output | PMOS cascode bias, for the cascodes of those copies |
| nc | output | NMOS cascode bias |
| ng | output | NMOS gate line of MN1 |
| rb | probe | top of RB, for benches that probe the loop |

## Circuit

MN1 is a diode and MN2 is K = 8 units of the same device with RB in its source. The PMOS mirror MP1 and MP2 forces equal currents into the two branches, so RB carries the difference of the two gate-source voltages and IP follows the thermal voltage. Both sides are cascoded: MNC1 and MNC2 above the NMOS pair, MPC1 and MPC2 below the PMOS mirror. The diodes are wide-swing connections, so MN1 takes its gate from the drain of MNC1 and MP2 from the drain of MPC2. Every transistor is an nfet_g5v0d10v5 or pfet_g5v0d10v5, and RB is a res_xhigh_po.

The cascode bias is a chain of two branches at IP/2. MP3, one unit of the PMOS mirror, drives the NMOS diode MNB, which gives nc. MN3, a copy of MNB, draws the same current through the PMOS diode MPB, which gives pc. MNB, MN3 and MPB are each a stack of two devices of 20 um, because the weak diodes need 40 um of length and the kit's models stop at 20 um. The issue that asked for this cell named one bias branch. A single series branch cannot hold both nc, which must follow vss, and pc, which must follow vdd, at a current copied from the loop, so the bias takes two. Driving the P side from MNB also breaks a deadlock at start-up, because pc then falls as soon as the injection pulls pg down, before MN1 conducts.

The start-up is static and has three devices, the sense device MNS, the leaker MPL and the injection device MNI. The section Start-up below describes it.

## Hand sizing

IP is set by the pair and RB. In the EKV model, with the sources of both NMOS devices referred to the substrate, the pair and the mirror give

IP * RB = UT * (F(IP / Ispec) - F(IP / (K * Ispec))), with F(i) = 2 ln(exp(sqrt(i)) - 1)

which reduces to IP * RB = UT ln K in weak inversion. The slope factor cancels because MN2's body stays on vss, so the body effect of MN2 is already in the equation.

The hand values come from the kit's model of nfet_g5v0d10v5 in the bin for W 3 to 5 um and L 4 to 8 um.

| Quantity | Value | Source |
|---|---|---|
| Cox | 2.98 fF/um2 | toxe = 11.6 nm |
| mobility | 447 cm2/Vs | u0 of the bin |
| slope factor n | 1.47 | 1 + k1 / (2 sqrt(0.88 V)), k1 = 0.883 |
| W/L of one unit | 1.03 | 4 um by 4 um, less wint and lint |
| Ispec | 270 nA | 2 n mobility Cox UT^2 W/L at 27 C |
| RB | 786 kohm | eight segments of 0.35 um by 13.35 um at 2000 ohm per square, with the model's width loss and head resistance |

With these values the equation gives IP = 80.8 nA. The weak-inversion form alone gives UT ln 8 / RB = 68 nA. The segment length of RB was then set to 13.35 um from three schematic runs at tt, because the hand equation leaves out the moderate-inversion shape of the real device. The run `signoff sim signoff/bias_ref.toml core --corner tt` on the extracted netlist gives IP = 100.06 nA, which is 1.24 times the hand value. The test `test_running_core_meets_hand_calculation` in `tests/test_core_bench.py` repeats this comparison on the schematic and fails outside 0.75 to 1.33, so it catches a factor of two either way.

The same run also gives a check of the temperature dependence. A current proportional to absolute temperature changes by -22.3 % at -40 C and +32.7 % at 125 C against 27 C. The extracted netlist at tt gives -21.7 % and +31.4 %, and the test `test_running_core_drifts_with_absolute_temperature` holds the schematic within 5 points of these hand values.

## Headroom at 2.6 V

The table gives each device's drain-source voltage above saturation, |VDS| - |VDSAT|, and its source-body voltage at ss, -40 C and 2.6 V with resistors high (ss_cold) and low (ss_cold_res_low). It comes from `signoff sim signoff/bias_ref.toml core_op --schematic --corner ss_cold` and the same with `--corner ss_cold_res_low`, which run the bench `benches/core_op.spice` on the schematic, because device names in the extracted netlist are renumbered.

| Device | Branch | Margin ss_cold (V) | VSB ss_cold (V) | Margin ss_cold_res_low (V) | VSB ss_cold_res_low (V) |
|---|---|---|---|---|---|
| MP1 | 1 | 0.218 | 0 | 0.251 | 0 |
| MPC1 | 1 | 1.386 | 0.295 | 1.327 | 0.338 |
| MNC1 | 1 | 0.593 | 0.251 | 0.582 | 0.273 |
| MN1 | 1 | 0.208 | 0 | 0.227 | 0 |
| MP2 | 2 | 0.216 | 0 | 0.249 | 0 |
| MPC2 | 2 | 0.857 | 0.293 | 0.828 | 0.336 |
| MNC2 | 2 | 1.122 | 0.252 | 1.081 | 0.274 |
| MN2 | 2 | 0.159 | 0.062 | 0.180 | 0.061 |
| MP3 | nc bias | 1.351 | 0 | 1.299 | 0 |
| MNB1 | nc bias | 0.957 | 0.066 | 0.969 | 0.075 |
| MN31 | pc bias | 0.895 | 0.066 | 0.798 | 0.074 |
| MPB1 | pc bias | 1.143 | 0.104 | 1.157 | 0.119 |
| MNI | start-up | 1.380 | 0 | 1.363 | 0 |

The lower device of each bias stack (MNB2, MN32 and MPB2) works in the linear region, as the source end of one long device does. MNS works at zero drain voltage and MPL is off, both by design. None of them is in the table. The start-up change left every figure of the table as it was. The smallest margin of a device that must be saturated is MN2's 0.159 V at ss_cold, against a saturation voltage of about four thermal voltages, 80 mV at -40 C. In the same run the loop needs VSG(MP2) + VSDSAT(MPC2) + VGS(MN1) + VDSSAT(MNC1) = 1.193 + 0.043 + 0.877 + 0.034 = 2.15 V, so 0.45 V of the 2.6 V rail is spare.

The nc bias also decides the margin of MNC1 at the fast, hot corners, where ng falls to 0.63 V. The run `signoff sim signoff/bias_ref.toml core_op --schematic --corner ff_hot` gives MNC1 a margin of 0.126 V, the smallest of any saturated device in any corner.

## Start-up

The loop has a second state in which no current flows, with pg at vdd and ng at vss. The start-up makes that state no DC solution of the cell, at any corner and any supply from 2.6 V to 3.8 V, so the cell leaves it whether the rail is rising or steady.

### Circuit

| Device | Size | Connection | Job |
|---|---|---|---|
| MNS | nfet_g5v0d10v5, 0.42 um by 4 um | drain su, gate ng, source vss | senses IP as a copy of MN1 |
| MPL | pfet_g5v0d10v5, 4 um by 0.5 um | drain su, gate, source and body vdd | always-on current into su, its own off-state leakage |
| MNI | nfet_g5v0d10v5, 0.42 um by 1 um | drain pg, gate su, source vss | injects into pg while su is high |

In the zero state MNS has its gate at 0 V and carries less than MPL leaks, so su rises and MNI pulls pg down. That turns on the PMOS mirror and MP3, nc rises, MN3 pulls pc down, and the loop runs. Once ng has risen, MNS can carry about a tenth of IP, far more than MPL leaks, so it pulls su to within a millivolt of vss and MNI turns off. MNS then works at zero drain voltage, and the start-up draws only the leakage of MPL and MNI. The start-up capacitor of the first cell, MCS, is gone. It coupled su to vdd only while the rail rose, so a loop that lost its operating point at a steady rail stayed at 2 to 3.5 pA (review finding R10).

MPL is a ratio of leakages rather than a biased current source, because no bias near threshold exists before the loop runs. A pfet_g5v0d10v5 of 0.42 um by 20 um with its gate on vss would draw 0.87 uA at ss_cold and 2.0 uA at ff_hot, a hundred times the budget of the start-up. MPL is wide and short, so that its leakage outweighs that of MNS, which is narrow and long.

### Sense and always-on currents

The bench `benches/core_op.spice` holds replicas of MNS and MPL beside the cell, each with its drain at half the rail on a source of its own. The replica of MNS has its gate on ng in one copy and on vss in the other, which is MNS in operation and in the zero state. The test `test_replicas_have_the_sizes_of_the_cell` holds the replica sizes to the sizes file. The figures come from `signoff sim signoff/bias_ref.toml core_op --schematic`, at the corner's own supply.

| Corner | Sense current in operation | Always-on current | Margin in operation | Sense current in the zero state | Margin in the zero state | Same, 1 fS floor |
|---|---|---|---|---|---|---|
| tt | 12.7 nA | 1.61 pA | 7900 | 1.61 pA | 1.00 | 1.26 |
| ss_cold | 6.32 nA | 1.31 pA | 4800 | 1.31 pA | 1.00 | 1.00 |
| ff_hot | 23.7 nA | 27.9 pA | 850 | 3.27 pA | 8.5 | 19.0 |
| ss_cold_res_low | 8.38 nA | 1.31 pA | 6400 | 1.31 pA | 1.00 | 1.00 |
| ff_hot_res_high | 17.7 nA | 20.8 pA | 850 | 2.66 pA | 7.8 | 14.4 |

Below 125 C both off-state currents lie under the conductance of 1 pS that ngspice puts across every junction (gmin), so the margin in the zero state reads 1. The last column repeats the off-state currents with that floor at 1 fS in the same run. At -40 C both currents stay under even that floor. In ngspice su therefore rests at half the rail in the zero state at tt and when cold, which still turns MNI on, and at the full rail when hot. The release figures below come from that behaviour. In silicon at -40 C the junctions of su decide, and the drain of MPL is about ten times as wide as that of MNS. This is an open finding.

### Static current and leakage

The start-up's static current is the leakage of MPL from vdd into su plus the leakage of MNI from pg. The run `signoff sim signoff/bias_ref.toml core_op --schematic --at vdd=3.8` gives it at 3.8 V, and the test `test_startup_static_current_at_3v8` holds it at 20 nA or less at every locked corner.

| Corner | MPL (pA) | MNI (pA) | Static current (nA) | IP (nA) |
|---|---|---|---|---|
| tt | 0.012 | 0.197 | 0.0002 | 100.1 |
| ss_cold | 0.0000003 | 0.0002 | 0.0000002 | 68.3 |
| ff_hot | 59.4 | 48.6 | 0.108 | 154.6 |
| ss_cold_res_low | 0.0000003 | 0.0002 | 0.0000002 | 92.1 |
| ff_hot_res_high | 59.4 | 48.7 | 0.108 | 113.8 |

The leakage of MNI, 48.6 pA at ff_hot, is 0.03 % of IP, against the 1 % that the start-up may take. With every RB segment shortened to 0.795 of its length, which is RB at 125 C with the documented coefficients and the sheet resistance of the low resistor corner, IP at ff_hot and 3.8 V rises to 195.0 nA and the static current stays at 0.108 nA (`test_startup_static_current_with_rb_at_125_c`). The start-up holds no resistor. The test `test_startup_currents_agree_with_ammeters` puts a zero-volt source in the source lead of MPL and of MNI and finds the same currents as the bench's device probes.

### Release, ramps and rail steps

Three benches measure the start-up on the extracted netlist, and `signoff run` judges two of them.

| Bench | What it does | Row |
|---|---|---|
| core_release | holds pg at vdd and ng at vss through switches of 1 kohm at a steady rail, releases them at 1 us, and prints the time until IP stays above 90 % of its operating point | core_release, at most 50 us, at 2.6 V and 3.8 V |
| core_ramp | ramps the rail from an all-zero state in 1, 10, 100 or 1000 us and prints the time from the end of the ramp until IP stays above 90 % | core_startup, at most 10 us |
| core | steps the running cell's rail from 2.6 V to 3.8 V in 1 us and back, and prints the largest excursion of IP and the time until it is back within 2 % | reported only |

The release and ramp figures come from `signoff run signoff/bias_ref.toml` on the extracted netlist, in the clean-clone CI run of the commit that added the core's CTAT branch on the PNP. That commit also made the ramp bench start from a true zero state; the release figures are the same as in the runs before it. Held, IP is 2.0 to 4.3 pA at every corner.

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
| Wiring | metal1 at the devices, metal2 tracks in channels between the rows, and one metal3 line per net in a spine beside RB |

RB starts at the top of its first segment. With an even count of segments its far end lies at the top as well, and with an odd count, as in this sizing, at the bottom. The script ties the far end and the dummy segments to the ring on either side. The p-tap rings, the core's around the NMOS devices and RB and the cascode bias's around its NMOS column, are the only ties of the substrate, all to vss. An n-tap ring in the core's n-well holds the PMOS devices of the core, the cascode bias has its own n-well and n-tap ring, and both rings are tied to vdd. Dummies have gate, source and drain on their supply. Every port is labelled on metal. The start-up node carries the label su, so a bench can probe it under a layout fault. The other end of RB is vss.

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

No track of a PMOS-side net (pg, pc, a1, a2) runs beside a track of an NMOS-side net (ng, nc, rb, su, d1, d2) without a supply track between them. In the first layout, nc ran beside a2 in the mirror row, and pg beside su both in a channel and in the spine, which put 15.3 fF between the two sides and raised the supply transfer of IP at 100 kHz six times (review finding R11). The tracks now run as follows, from the bottom up, and the spine from left to right.

| Place | Order |
|---|---|
| Inside the pair row | vss, rb, d2, d1, and the ng gate bus above |
| Channel above the pair row | ng, su, nc |
| Channel above the NMOS cascode row | vdd, pg, vdd, d2, d1, ng, su, vss |
| Channel below the PMOS cascode row | ng, su, vdd, pc, a1, a2, pg |
| Channel above the PMOS cascode row | pc, vdd |
| Mirror row | pg gate bus below, a2, a1 and vdd inside the row, nc above under the vdd ring |
| Spine | rb, d1, d2, ng, su, nc, vdd, pg, pc, a1, a2 |

Inside the cascode bias, nc and pc meet only at MN31, whose gate is nc and whose drain is pc. Summed over the C lines of the extracted netlist from `signoff run signoff/bias_ref.toml`, the capacitance between the two sides fell from 15.31 fF in the first layout to 2.60 fF in the layout with the bias drawn inline. The largest pairs left were nc to pg at 0.59 fF and ng to pc at 0.53 fF, against a2 to nc at 3.86 fF and pg to su at 3.46 fF before. In the layout of the tool's sizing with the cascode bias as a subcell, the run `signoff run signoff/bias_ref.toml --only drc,lvs,pex` gives 2.32 fF between the two sides, with nc to pg at 0.59 fF, d2 to pg at 0.36 fF and nc to pc at 0.26 fF.

The supply transfer from vdd to IP at 100 kHz comes from the bench core. The table below is that of the hand-sized cell for 100 nA. The schematic figures are from `signoff sim signoff/bias_ref.toml core --schematic`, the new layout's from `signoff run signoff/bias_ref.toml`, and the old layout's from `signoff sim signoff/bias_ref.toml core` in the checkout of commit 151ec15 with the new bench.

| Corner | Schematic (%/V) | Old layout (%/V) | New layout (%/V) | New layout against schematic |
|---|---|---|---|---|
| tt | 3.08 | 18.57 | 7.01 | 2.28 |
| ss_cold | 5.07 | 28.63 | 11.74 | 2.32 |
| ff_hot | 1.96 | 11.93 | 4.30 | 2.19 |
| ss_cold_res_low | 3.70 | 21.13 | 8.44 | 2.28 |
| ff_hot_res_high | 2.78 | 16.25 | 6.11 | 2.20 |

For the tool's sizing, at about 53 nA, only tt was run. `signoff sim signoff/bias_ref.toml core --schematic --corner tt` gives 5.57 %/V and `signoff sim signoff/bias_ref.toml core --corner tt` on the layout with the cascode bias as a subcell gives 14.82 %/V, 2.66 times the schematic. The first layout of commit a84b76d, with the bias cell outside the rings of the core, gave 14.78 %/V in the same bench, so the place of the cell does not decide the figure.

The aim was the extracted figure within twice the schematic's, and the layout of the hand-sized cell missed it by 10 to 16 %. Part of the gap is not wiring. The schematic's devices carry no junction areas, and the extracted netlist at tt with every wiring capacitor taken out still gives 4.48 %/V, against 4.50 %/V for the old layout. That leaves 1.7 %/V for the wiring, which now adds 2.5 %/V. Removing each remaining capacitor in turn, in runs outside the project's benches on a layout one step before this one (7.04 %/V), showed pg to vss (1.0 fF, partly the mirror gates near the edge of the n-well) worth 0.93 %/V, nc to pg worth 0.56 %/V, mostly inside MNC2 and MP3, and ng and nc to vdd worth 0.37 and 0.28 %/V, from the drains of MPC1 and MP3 in the n-well. A gate capacitor of about 48 fF from pg to vdd and another from ng to vss, added to the extracted netlist in a run outside the benches, lowered the figure only from 7.01 to 6.97 %/V. At 10 Hz the extracted and schematic figures agree within 1 %, so the DC row line cannot see this.

`signoff run signoff/bias_ref.toml --only drc,lvs,pex` passes drc (the kit's KLayout deck and Magic's full rules), lvs (with device sizes) and pex for both cells.

| Cell | Size | Area | Extracted wiring capacitance | LVS |
|---|---|---|---|---|
| ptat_core | 95.8 um by 42.3 um | 4056.6 um2 | 401.0 fF | 34 devices and 7 ports match |
| cascode_bias | 23.1 um by 14.7 um | 320.9 um2 | 52.3 fF | 8 devices and 4 ports match |

The hand-sized cell for 100 nA, with shorter RB segments and the bias drawn inline, was 92.2 um by 37.2 um, 3434.3 um2, with 368.7 fF.

## Measured figures

These figures come from the bench `benches/core.spice` on the extracted netlist at every locked corner, in the run `signoff run signoff/bias_ref.toml`. Each corner runs at its own process, resistor corner and supply. The temperature columns keep the corner's process and supply and change only the temperature.

| Corner | IP (nA) | Core current (nA) | IP at 2.6 / 3.2 / 3.8 V (nA) | Largest 50 mV slope (%/V) | IP at 27 C (nA) | -40 C against 27 C | 125 C against 27 C |
|---|---|---|---|---|---|---|---|
| tt | 100.06 | 307.2 | 100.03 / 100.07 / 100.11 | 0.110 | 100.06 | -21.7 % | +31.4 % |
| ss_cold | 68.20 | 209.2 | 68.20 / 68.24 / 68.28 | 0.124 | 87.08 | -21.7 % | +31.2 % |
| ff_hot | 154.85 | 474.0 | 154.65 / 154.69 / 154.74 | 0.102 | 117.71 | -21.8 % | +31.5 % |
| ss_cold_res_low | 92.02 | 281.2 | 92.02 / 92.06 / 92.11 | 0.098 | 117.68 | -21.8 % | +31.5 % |
| ff_hot_res_high | 114.22 | 346.6 | 114.22 / 114.26 / 114.31 | 0.138 | 87.05 | -21.7 % | +31.2 % |

IP and the core current in the first columns are at the corner's own temperature and supply. The core current is the current into the cell's vdd pin, which carries IP twice and the bias at IP/2 twice, so it stays near 3.07 times IP.

The project's own rows in `signoff/bias_ref.toml` judge these benches on every run. The worst figures below are from the same CI run.

| Row | Figure | Limit | Worst in the run |
|---|---|---|---|
| core_ip | core.ip_na at tt | 90 to 110 nA | 100.06 nA |
| core_line | core.slope_pct_per_v | -1 to 1 %/V | 0.138 %/V at ff_hot_res_high |
| core_startup | core_ramp.t90_us, ramps of 1, 10, 100 and 1000 us | at most 10 us | 2.28 us at ss_cold, 1 us ramp |
| core_release | core_release.release_us at 2.6 V and 3.8 V | at most 50 us | 5.11 us at ss_cold, 3.8 V |

## How the benches measure

The bench core ramps the supply from 2.5 V to 3.85 V over 13.5 ms in a transient for the line figures, and samples IP at each 50 mV from 2.6 V. A DC sweep of this loop is not used, because in the extracted netlist some sweep points converge to the zero-current state, or to a false state with pg below ground, after the resistor model of res_xhigh_po overflows during Newton steps. The ramp adds a charging current of about 0.07 % of IP that is the same at every sample, so it cancels in the slope. The supply transfer comes from AC analyses at 10 Hz and 100 kHz, relative to IP at the operating point. The test `test_supply_transfer_agrees_with_a_transient` ripples the rail by 10 mV at 100 kHz in a transient of the schematic and finds the same 3.08 %/V.

Every bench voids its run when IP at the operating point is under 30 nA, so a loop that rests at zero there fails instead of passing. The ramp and release benches print the whole time that they follow IP, 50 us after the ramp or 100 us after the release, when IP never stays above 90 %, so a stuck cell fails on its figure. The transients use Gear's method. With the trapezoidal rule, the load current of the copy rang from point to point in a test with an ideal stand-in for the cell, and the low points kept a settled current below the 90 % line. The ramp bench takes its time step as a 5000th of the transient, so that the 1 ms ramp runs in a few seconds. It starts the transient from the operating point at zero supply and not with `uic`, because under `uic` ngspice takes the bench's `.nodeset` values as the initial state. Until the sizing of the core's CTAT branch found this, the bench started from ng at 0.8 V and nc at 1.05 V, and the loop seemed to start without its injection device on every ramp. From a true zero state, the cell without MNI stays at zero after a 1 us ramp at tt and 3.2 V (`test_core_without_injection_stays_stuck`), and the cell with it reaches 90 % before the end of ramps of 1 us and 1 ms at tt.

## Open findings

- Below 125 C the zero state is decided by leakage under the simulator's floor. At tt the always-on leakage of MPL is 1.26 times that of MNS with a floor of 1 fS, and at -40 C the two are equal at the floor, so ngspice rests su at half the rail. MNI still injects there at every corner. Whether su rises as far in silicon at -40 C depends on the junction leakage of su, which the kit's model puts below the simulator's floor.
- The supply transfer at 100 kHz of the layout is 2.66 times the schematic's at tt for the tool's sizing, and was 2.2 to 2.3 times for the hand-sized cell, against an aim of twice (see Order of the tracks).
- With the documented temperature coefficients applied, RB falls by about 20 % at 125 C. A run of the bench core_op on the schematic at ff_hot and 3.8 V with every RB segment shortened to 0.795 of its length raises IP from 154.6 nA to 195.0 nA (`test_startup_static_current_with_rb_at_125_c`). An earlier run outside the project's benches raised the core current from 472 nA to 595 nA. This is case C1 in `doc/design_review.rst`.
- The cell is 96 um by 42 um. The left part of the n-well above RB holds no device, and neither does the NMOS region above the cascode bias, whose height RB sets.
