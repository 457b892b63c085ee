# PTAT core

The PTAT core is the first cell of the bias reference. It is the cascoded beta multiplier that sets the current IP, which rises with absolute temperature. The summing stage of the reference will copy a share of IP through the PMOS gate line and its cascode bias, so the cell brings both out. This note gives the circuit, the hand sizing for IP = 100 nA at tt and 27 C, the headroom at the slow, cold corners, the start-up, the layout, and the figures that the bench core measured on the extracted netlist.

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

## Circuit

MN1 is a diode and MN2 is K = 8 units of the same device with RB in its source. The PMOS mirror MP1 and MP2 forces equal currents into the two branches, so RB carries the difference of the two gate-source voltages and IP follows the thermal voltage. Both sides are cascoded: MNC1 and MNC2 above the NMOS pair, MPC1 and MPC2 below the PMOS mirror. The diodes are wide-swing connections, so MN1 takes its gate from the drain of MNC1 and MP2 from the drain of MPC2. Every transistor is an nfet_g5v0d10v5 or pfet_g5v0d10v5, and RB is a res_xhigh_po.

The cascode bias is a chain of two branches at IP/2. MP3, one unit of the PMOS mirror, drives the NMOS diode MNB, which gives nc. MN3, a copy of MNB, draws the same current through the PMOS diode MPB, which gives pc. MNB, MN3 and MPB are each a stack of two devices of 20 um, because the weak diodes need 40 um of length and the kit's models stop at 20 um. The issue that asked for this cell named one bias branch. A single series branch cannot hold both nc, which must follow vss, and pc, which must follow vdd, at a current copied from the loop, so the bias takes two. Driving the P side from MNB also breaks a deadlock at start-up, because pc then falls as soon as the injection pulls pg down, before MN1 conducts.

The start-up has three devices. MCS is a pfet_g5v0d10v5 used as a capacitor from vdd to the node su. While the rail ramps, MCS pulls su up, and the injection device MNI pulls pg down, which turns on the PMOS mirror and starts the loop. Once ng rises, the sense device MNS pulls su to vss and MNI turns off. In operation MNS holds su at 0 V with no current flowing, so the start-up draws only the leakage of MNI.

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

The lower device of each bias stack (MNB2, MN32 and MPB2) works in the linear region, as the source end of one long device does, and MNS works at zero drain voltage by design, so they are not in the table. The smallest margin of a device that must be saturated is MN2's 0.159 V at ss_cold, against a saturation voltage of about four thermal voltages, 80 mV at -40 C. In the same run the loop needs VSG(MP2) + VSDSAT(MPC2) + VGS(MN1) + VDSSAT(MNC1) = 1.193 + 0.043 + 0.877 + 0.034 = 2.15 V, so 0.45 V of the 2.6 V rail is spare.

The nc bias also decides the margin of MNC1 at the fast, hot corners, where ng falls to 0.63 V. The run `signoff sim signoff/bias_ref.toml core_op --schematic --corner ff_hot` gives MNC1 a margin of 0.126 V, the smallest of any saturated device in any corner.

## Start-up and leakage

The loop has a second state in which no current flows. The bench core starts every transient from an all-zero state with a 1 us ramp, and IP reaches 90 % of its operating point within 1.4 us of the end of the ramp at every corner. The bench voids its run when IP at the operating point is under 30 nA, so a loop that rests at zero there fails instead of passing.

The off-state current of the start-up is the leakage of MNI with its gate at 0 V and its drain on pg. The run `signoff sim signoff/bias_ref.toml core_op --schematic --corner ff_hot` gives 48.4 pA at ff, 125 C and 3.8 V, and the same run at ff_hot_res_high gives 45.1 pA at 2.6 V. Against IP of 155 nA at ff_hot this is 0.03 %, well under the 1 % that the start-up may take.

## Layout

`make layout` runs `layout/ptat_core.tcl` in Magic and writes `build/mag/ptat_core.mag` and `build/gds/ptat_core.gds`. The script places every device with the kit's generators and wires them on a fixed grid of tracks.

| Group | Arrangement |
|---|---|
| MN1 and MN2 | one row of eleven units, four MN2 on each side of MN1 and a dummy at each end, all with the same source-to-drain direction |
| PMOS mirror | one row of MP1, MP2, MP3, MP2, MP1 with a dummy at each end |
| RB | eight equal segments in a serpentine with a dummy segment at each side, so both of its ends lie at the top |
| Cascodes, bias and start-up | one NMOS row with MN3 stacked over MNB, and one PMOS row |
| Wiring | metal1 at the devices, metal2 tracks in channels between the rows, and one metal3 line per net in a spine beside RB |

A p-tap ring on metal1 holds the NMOS devices and RB and is the only tie of the substrate, to vss. An n-tap ring in one n-well holds all PMOS devices and is tied to vdd. Dummies have gate, source and drain on their supply. Every port is labelled on metal, and the top net of RB carries the label rb, so a bench can probe it under a layout fault. The other end of RB is vss.

`signoff run signoff/bias_ref.toml` passes drc (the kit's KLayout deck and Magic's full rules), lvs (29 devices and 6 ports match, with device sizes) and pex for ptat_core. The cell is 3374.8 um2, with 354 fF of extracted wiring capacitance.

## Measured figures

All figures come from `signoff sim signoff/bias_ref.toml core`, which runs `benches/core.spice` on the extracted netlist at every locked corner. Each corner runs at its own process, resistor corner and supply. The temperature columns keep the corner's process and supply and change only the temperature.

| Corner | IP (nA) | Core current (nA) | IP at 2.6 / 3.2 / 3.8 V (nA) | Largest 50 mV slope (%/V) | IP at 27 C (nA) | -40 C against 27 C | 125 C against 27 C | t90 after the ramp (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 100.06 | 307.2 | 100.03 / 100.07 / 100.11 | 0.110 | 100.06 | -21.7 % | +31.4 % | 0 |
| ss_cold | 68.20 | 209.2 | 68.20 / 68.24 / 68.28 | 0.124 | 87.08 | -21.7 % | +31.2 % | 1.36 |
| ff_hot | 154.85 | 473.9 | 154.65 / 154.69 / 154.74 | 0.102 | 117.69 | -21.8 % | +31.5 % | 1.07 |
| ss_cold_res_low | 92.02 | 281.2 | 92.03 / 92.07 / 92.11 | 0.098 | 117.68 | -21.8 % | +31.5 % | 0 |
| ff_hot_res_high | 114.22 | 346.5 | 114.22 / 114.26 / 114.31 | 0.138 | 87.05 | -21.7 % | +31.2 % | 1.09 |

IP and the core current in the first columns are at the corner's own temperature and supply. The core current is the current into the cell's vdd pin, which carries IP twice and the bias at IP/2 twice, so it stays near 3.07 times IP. A t90 of 0 means that IP was above 90 % before the ramp ended.

The project's own rows core_ip, core_line and core_startup in `signoff/bias_ref.toml` hold IP at tt within 90 to 110 nA, the slope within 1 %/V and t90 under 10 us, so `signoff run` judges this bench on every run.

## How the bench measures

The bench ramps the supply from 2.5 V to 3.85 V over 13.5 ms in a transient for the line figures, and samples IP at each 50 mV from 2.6 V. A DC sweep of this loop is not used, because in the extracted netlist some sweep points converge to the zero-current state, or to a false state with pg below ground, after the resistor model of res_xhigh_po overflows during Newton steps. The ramp adds a charging current of about 0.07 % of IP that is the same at every sample, so it cancels in the slope. The transients use Gear's method. With the trapezoidal rule, the load current of the copy rang from point to point in a test with an ideal stand-in for the cell, and the low points kept a settled current below the 90 % line.

## Open findings

- The loop starts without its injection device. With MNI taken out of the schematic, IP still reaches 90 % within 0.6 us of the 1 us ramp at tt. In runs of the bench deck on that schematic with the ramp lengthened to 10 us, 100 us and 1 ms, which are not committed, IP reached 90 % before each ramp ended. The likely cause is that the gate capacitance of the PMOS mirror holds pg below the rising rail, which was not simulated on its own. The bench core therefore cannot show that the start-up works, and the planned fault that removes the start-up device will not be caught by a ramp from zero alone. The test `test_core_without_injection_stays_stuck` keeps this case as a listed miss.
- With the documented temperature coefficients applied, RB falls by about 20 % at 125 C. An ngspice run of the schematic at ff_hot with every RB segment shortened to 0.795 of its length raised IP from 154.4 nA to 195.0 nA and the core current from 472 nA to 595 nA. This was run once outside the project's benches and is recorded in `doc/design_review.rst` as case C1.
- The cell is 92 um by 37 um, and the left part of the n-well above RB holds no device.
