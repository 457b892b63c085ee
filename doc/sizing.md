# Sizing of the core

`pacebias size` sizes the core of the bias reference from a specification. The core holds both self-biased loops, the cascode bias, a start-up for each loop, the summing stage, the diode MD of the distribution mirror and one cascoded copy of MD as its output. The tool solves the sizing equations on the gm/ID tables, chooses the share of IP, the stacks of the cascode bias and the length of the sense devices, checks headroom, start-up, leakage and core current at every corner, and writes the sizing with its predicted operating points. This note gives the circuit, the equations, the chosen share with both drifts, the checks, and how the prediction compares with ngspice.

The figures in this note come from `make size`, which runs `pacebias size design/bias_ref.toml` on the tables that `make tables` builds, unless a section names another run.

## Running the sizing

    make size                                    # tables, then build/sizing/bias_ref.json
    pacebias size design/bias_ref.toml           # the same, with --out and --tables to change the paths
    pacebias predict --corner ss_cold            # IP, IC, the output and the core current at a corner
    pacebias netlist build/sizing/bias_ref.json --out build/netlist/bias_core.spice

`pacebias size` prints one line for each pass of the share and for each choice it makes. When the share has no common window, it prints a line that names the two corners that close it and a line for each corner with its own window and both drifts. A summary line ends the run. It refuses a sizing that fails a check and names the device or loop, the corner and the figure. `pacebias predict` takes `--vdd` and `--temp` to leave the corner's own supply and temperature. The temperature must be one of the tables' -40, 27 and 125 C.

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
| icore_tt_na | 700 | core current at tt and vdd_max |

The reader refuses a missing or unknown key, a value of the wrong type, a corner that the limits file lacks (for example nokit), a kit other than sky130, a temperature range outside the tables, and a garbled file, and names the file and the key.

## Circuit

| Group | Devices | Job |
|---|---|---|
| PTAT pair and RB | MN1, MN2 (K = 8), RB | sets IP = delta VGS / RB |
| PMOS mirror | MP1, MP2, MP3 | forces equal currents; MP3 feeds the cascode bias with IP/2 |
| Loop cascodes | MNC1, MNC2, MPC1, MPC2 | low-voltage cascodes of both sides of the PTAT loop |
| Cascode bias | MNB, MN3, MPB | nc and pc, each a stack of 20 um devices whose count the sizing chooses |
| PTAT start-up | MNS, MPL, MNI | sense, always-on leaker and injector into pg |
| CTAT loop and RC | MN5, MN6, MP5, MP6, RC | sets IC = VGS5 / RC, uncascoded |
| CTAT start-up | MNSC, MPLC, MNIC | sense on rc, leaker, injector into cp |
| Summing stage | MPO, MPOC, MCO, MCOC | copies IP 1:1 and IC 2:1 through cascodes into MD |
| Output | MD, MDC, MO, MOC | MD with its cascode, and one cascoded copy as the output |

The sizing file gives every device as `w` (finger width), `l`, `units` (fingers in parallel) and `stack` (equal devices in series), and every resistor as segments of res_xhigh_po of width `w` and length `l` with two dummy segments. The netlist writer draws the core as the subcircuit `bias_core` with the ports vdd, vss and out, and names the top nets of RB and RC `rb` and `rc`.

The CTAT loop's own devices are not cascoded, as review finding R1 asks. MD is a wide-swing diode, so it and its copy see the same drain voltage. MD, MO and their cascodes are placeholders at 4 um by 40 um for the issue that sizes the distribution mirror.

## Sizing equations

### PTAT loop

For a current IP in RB the tool finds the gate voltage of MN1 from ID1(VGS) = I1 and solves

ID2(VGS - IP * RB, VDS = d2 - IP * RB, VSB = IP * RB) = IP

for IP by bisection in log IP, above 2 nA. I1 is MP1's current at MP2's VSG, so the small difference between the drains a1 and a2 of the two PMOS devices is kept. Each trial current updates the nodes of the loop and of the cascode bias six times: the VSG of MP2, the currents of MP1 and MP3, nc from the MNB stack at MP3's current, pc from the MPB stack at MN3's current, the sources a1 and a2 of the PMOS cascodes, and the drains d1 and d2 of the NMOS cascodes, each with its own VSB. VSB of MN2 is IP * RB, as review finding R7 asks.

### CTAT loop

For a current IC in RC the tool finds VSG of the diode MP6, the current I5 that MP5 gives at its own drain voltage, VGS5 at I5 with MN5's drain on cg, and VGS6 at IC with VSB = VGS5. It solves IC = VGS5(I5) / RC for IC by bisection.

### Summing stage and output

MPO copies pg and MCO copies cp, each through its cascode on pc. Their drain voltages come from the cascodes, so the copy ratios carry the channel-length modulation of each copy. MD takes the sum, and MO copies MD at its own drain voltage into the bench load, a diode-connected pfet_g5v0d10v5 of 2 um by 1 um to the rail. The core current is the sum of every branch from vdd: the two PTAT branches, both bias branches, both CTAT branches, the summed current in MD, and the static currents of both start-ups.

### Stacks, resistors and tables

A stack of equal devices carries the current of one of its devices divided by the stack count, with the drain voltage held to that device's saturation voltage. Only the top device of a saturated stack sees the drain voltage beyond saturation, so one device at the whole drain voltage would count its output conductance once for every device of the stack. The test `test_stack_current_against_ngspice` compares diode-connected stacks of two, three and four devices of 0.42 um by 20 um at tt and 27 C with ngspice:

| Stack | nfet at VGS = 1.05 V | pfet at VSG = 1.3 V |
|---|---|---|
| two devices | -1.26 % | +0.12 % |
| three devices | +2.26 % | +2.83 % |
| four devices | +4.20 % | +4.34 % |

The tool measures res_xhigh_po in ngspice at each process and resistor setting, at two lengths of each width, and takes the head resistance and the resistance per micrometre from them. Eight segments of 0.35 um by 13.35 um give 786 kohm at tt, as the PTAT core's design note has it. With the documented coefficients every res_xhigh_po is scaled by 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and the corner's sheet resistance rs (1700, 2000 or 2300 ohm per square).

The tables hold three temperatures. The drift over -40 to 125 C in 15 C steps is therefore the quadratic through the solutions at -40, 27 and 125 C, for each copy.

### Dimensioning and choices

For a share s of IP the tool sets the PTAT copy to s * 200 nA and the CTAT copy to (1 - s) * 200 nA at tt, 27 C and 3.2 V. It finds RB from the PTAT equation at that IP, and RC = VGS5 / IC, then scales both currents until the output is 200 nA. Each resistor is drawn as the fewest segments of at most 20 um, at a length rounded to 5 nm.

The sizing centres the share once with stacks of three devices in the cascode bias. At that share it tries two, three and four devices for nc (MNB and MN3) and for pc (MPB), and keeps the pair with the most saturation margin over every corner at 2.6 V. It then centres the share again. It also tries sense devices of 0.42 um width and 2 to 20 um length, and keeps the length with the best start-up margin, defined under Start-up. The sizing chose four devices for nc and four for pc, and sense devices of 0.42 um by 8 um.

## Share of IP

The tool solves the core at every corner, at 2.6 V and 3.8 V, with the kit's resistor as ngspice runs it and with the documented coefficients. It mixes the two copies at each share from 0 to 1 in steps of 0.001 and keeps the shares at which every drift stays within 15 %. A share in the common window is centred in it. Without a common window the tool takes the share with the least worst drift and prints each corner's own window and both drifts.

The sizing has no common window. The share is 0.183, and the worst drift is 15.36 %.

| Corner | Own window | Kit's resistor | Documented coefficients |
|---|---|---|---|
| tt | 0.167 to 0.219 | -14.1 % to +7.7 % | -9.5 % to +12.7 % |
| ss_cold | 0.163 to 0.177 | -13.9 % to +7.5 % | -10.5 % to +15.3 % |
| ff_hot | 0.169 to 0.257 | -14.2 % to +7.8 % | -8.6 % to +10.3 % |
| ss_cold_res_low | 0.142 to 0.238 | -12.9 % to +7.2 % | -9.1 % to +11.7 % |
| ff_hot_res_high | 0.190 to 0.201 | -15.4 % to +8.3 % | -9.8 % to +13.7 % |

Each drift is the lowest and highest over both supplies and every temperature. The window closes between ss_cold, which allows at most 0.177, and ff_hot_res_high, which needs at least 0.190. Both have the high resistor corner. At ss_cold the documented drift reaches +15.3 % at 125 C, and at ff_hot_res_high the kit's drift reaches -15.4 % at 125 C.

### Why the window closes

At 125 C with rs = 2300 ohm per square the documented coefficients lower every res_xhigh_po to 0.769 of its value at 27 C. If both currents scaled as 1/R, the documented output at 125 C would be 1.300 times the kit's, and a kit drift between -15 % and -11.5 % would keep both inside 15 %. The CTAT current scales faster than 1/R, because VGS5 rises by n UT, about 77 mV at 125 C, for each e-fold of IC, against a VGS5 of 0.50 to 0.53 V at 125 C (the node rc of the predictions at ff_hot_res_high and ff_hot in the sizing file). The drifts of ss_cold at 125 C, -13.9 % with the kit's resistor and +15.3 % with the documented coefficients, put the documented output at 1.339 times the kit's, which is the output moving as R to the power -1.11. That leaves a kit drift between -15 % and -14.1 %. The kit's drift at 125 C differs by 1.4 points between ss_cold and ff_hot_res_high at the same share, because VGS5 differs by about 0.1 V between them. No share fits both.

### Attempts

Three changes were tried, and none opens the window.

| Attempt | Run | Worst drift at the best share |
|---|---|---|
| MN5 of width 1 or 4 um, length 2 or 4 um and 1, 2 or 8 units, with the CTAT copy at 2 or 3 units | `doc/study/share_sizes.py`, output in `doc/study/share_sizes.out` | 15.36 % to 16.09 %, and four sizes refused |
| PTAT pair of eight sizes from 0.42 um by 1 um to 4 um by 4 um, with K of 4, 8 or 16 | the same run | 15.37 % to 16.05 % |
| A PMOS VSG/R loop in place of the NMOS one, with its follower in its own n-well | `doc/study/ctat_window.py`, output in `doc/study/ctat_window.out` | 15.03 % |

The chosen sizes, MN5 of two units of 4 um by 4 um and a PTAT pair of 4 um by 4 um with K = 8, give 15.40 % in that run, which keeps the first cascode bias and sense devices, within 0.04 points of the best of the first two attempts. A pair in moderate inversion raises IP's sensitivity to RB, and a steeper CTAT loop needs a larger share of IP and a smaller VGS5, so neither opens the window. The refused sizes of MN5 are too weak, so the share of IP falls to zero or IP to under 2 nA at a corner.

What closes the window is a CTAT current that scales as 1/R and moves little with process. The same study puts a vertical PNP of the kit, sky130_fd_pr__pnp_05v5_W0p68L0p68, in a VEB/R loop with an ideal amplifier, and finds a common window from 0.267 to 0.312 with a worst drift of 13.51 %. That loop needs the PNP, which the architecture does not allow yet, and an amplifier of 5 V devices in place of the ideal one. The kit's PNP model also gives the same current at ss and ff, so the study does not test its process spread. A CTAT resistor whose coefficients ngspice applies would make the two models agree on IC, but at the 84 nA of IC an n-well or diffusion resistor of 8.6 Mohm takes several millimetres of length, far over the area row. The review table holds this as finding R15.

## Headroom

The tool checks every device that must stay saturated at every corner at 2.6 V and 3.8 V, with each device's VSB. It refuses a device whose |VDS| - |VDSAT| is under 0.05 V, or whose voltages lie outside the tables, and names the device and the corner. The least margin at 2.6 V:

| Corner | Device | Margin (V) | VSB (V) |
|---|---|---|---|
| tt | MD | 0.131 | 0 |
| ss_cold | MD | 0.088 | 0 |
| ff_hot | MNC1 | 0.070 | 0.432 |
| ss_cold_res_low | MD | 0.082 | 0 |
| ff_hot_res_high | MNC1 | 0.082 | 0.400 |

MD has the least margin at the slow, cold corners, and less with the low resistors, which carry more current. The margins come from the solved node voltages, and the test `test_node_voltages_match_ngspice` holds every node of the core within 20 mV of ngspice at ss_cold_res_low and ff_hot. The largest differences are 3.8 mV at nc and 15.3 mV at pc, both in the stacks of the cascode bias. MCO, the CTAT copy, has less margin with the high resistors, because the lower IP lowers pc. The tests change one size of each, starting from the first cascode bias, and find a sizing refused at ss_cold_res_low that fits at ss_cold, and the reverse.

## Start-up

Each loop has a sense device on its gate voltage (MNS on ng, MNSC on rc), an always-on leaker (MPL, MPLC, with the gate on vdd) and an injector into its PMOS gate line (MNI into pg, MNIC into cp). In the zero state the sense gate is at 0 V, and the tool takes both currents with the drain at half the rail. The threshold is the sense gate voltage at which the sense device carries the leaker's current. It must lie above the zero state, so the leaker must outweigh the sense device at 0 V, and in operation the sense device must carry at least ten times the leaker's current with its drain at 50 mV, so that su stays under 50 mV and the injector lets go. The start-up margin of a sense length is the smaller of the leaker's excess at 0 V and the operating ratio over ten, at every corner and both supplies. The chosen 8 um gives 2.6, set by the CTAT loop at ff_hot_res_high and 3.8 V.

| Corner | Threshold (V) | Sense gate in operation, PTAT and CTAT (V) | Leaker over sense at 0 V | Sense over leaker in operation, PTAT and CTAT |
|---|---|---|---|---|
| tt | 0.118 | 0.717, 0.722 | 38.2 | 2.9e5, 3.1e5 |
| ss_cold | 0.063 | 0.834, 0.855 | 12.3 | 5.9e9, 9.0e9 |
| ff_hot | 0.203 | 0.560, 0.529 | 83.3 | 85, 57 |
| ss_cold_res_low | 0.063 | 0.847, 0.868 | 12.3 | 7.7e9, 1.2e10 |
| ff_hot_res_high | 0.203 | 0.538, 0.504 | 83.3 | 65, 42 |

The figures are at 2.6 V. When cold, both currents lie far under the 1 pS that ngspice puts across every junction, and the PTAT core's design note describes how su then rests at half the rail in ngspice.

The injectors leak with their gates at 50 mV. At 3.8 V their leakage is 0.181 nA at ff_hot and at ff_hot_res_high, which is 0.09 % of the output against the 1 % that the start-up may take.

## Core current

The core current at 3.8 V, with the kit's resistor and with the documented coefficients at the corner's temperature, as review case C1 asks:

| Corner | Kit's resistor (nA) | Documented coefficients (nA) | Bound (nA) |
|---|---|---|---|
| tt | 486.4 | 488.9 | 700 |
| ss_cold | 445.7 | 374.9 | 1000 |
| ff_hot | 519.9 | 665.3 | 1000 |
| ss_cold_res_low | 609.4 | 521.6 | 1000 |
| ff_hot_res_high | 375.4 | 501.1 | 1000 |

IP takes 110 nA of the 486 nA at tt, with both bias branches, and the copy of IP a further 37 nA in MD.

## Prediction against ngspice

`pacebias predict --bench` is the command of the bench predict. It takes the corner from SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP and the resistor setting from the limits file by the corner's name, and refuses a name that the file lacks. It simulates $SIGNOFF_NETLIST with $SIGNOFF_HEADER, loads each output with the bench load, and measures IP and IC with rulers: each ruler is a copy of RB or RC, as sized, driven by the voltage of the net rb or rc. It prints `error_pct` for IP, IC, the output and the core current.

The test `test_prediction_matches_ngspice_on_the_netlist` runs it on the netlist that `pacebias netlist` writes from the sizing, at every locked corner, with the models loaded as signoff loads them:

| Corner | IP | IC | Output | Core current |
|---|---|---|---|---|
| tt | +0.07 % | -0.02 % | -0.20 % | -0.04 % |
| ss_cold | +0.22 % | -0.03 % | -0.16 % | -0.04 % |
| ff_hot | -0.09 % | -0.06 % | -0.27 % | -0.18 % |
| ss_cold_res_low | +0.27 % | -0.03 % | -0.08 % | +0.02 % |
| ff_hot_res_high | -0.06 % | -0.06 % | -0.36 % | -0.15 % |

The predicted output is 200.00 nA at tt, and ngspice gives 200.39 nA. The row predict itself is judged on the extracted block once it is drawn.

## Checks of the equations

| Check | Test | Result |
|---|---|---|
| IP of a weak-inversion beta multiplier (MN1 eight units, K = 8, RB = 2 Mohm) against n UT ln K / (RB (1 + eta)), with n from gm/ID and eta from VTH at two VSB | `test_weak_inversion_beta_multiplier_against_hand_value` | 40.36 nA against 42.14 nA (n = 2.190, eta = 0.398), ratio 0.958 |
| The tool's drift with the kit's resistor, against ngspice on the netlist at tt and 2.6 V, at every 15 C | `test_kit_drift_matches_ngspice_at_tt` | within 0.06 points, the largest at 110 and 125 C |
| The tool's drift with the documented coefficients at 125 C, against ngspice on the netlist with every segment of RB and RC rewritten to its documented length | `test_documented_drift_matches_ngspice_at_125_c` | +12.65 % against +12.71 % |
| One resistor at 125 C against R(25) (1 + tc1 100 + tc2 100^2), and against ngspice applying tc1 and tc2 to a plain resistor | `test_documented_drift_of_one_resistor_at_125_c` | equal |

## Operating points in ngspice

The kit's res_xhigh_po holds a voltage coefficient that turns its resistance negative some hundreds of volts across a segment. When the first Newton solve of an operating point fails, the fallbacks of ngspice can settle there, with the nodes inside RB or RC at hundreds or thousands of volts and the output several microamperes. The study `doc/study/operating_points.py` (output in `doc/study/operating_points.out`) solves the core in separate runs at every 15 C from -40 to 125 C, at every locked corner and at 2.6 V and 3.8 V. With the default settings 5 of the 130 points settled outside the rails, for example tt at 2.6 V and -25 C. The other three settings left 3, 7 and 17 points outside, and every point had a setting that settled inside.

The benches of the tool therefore check every node of an operating point against the rails, with 0.5 V to spare, and repeat the run with the next of four convergence settings when a node lies outside: the default, source stepping alone (`noopiter gminsteps=0`), 100 gmin steps, and 500 Newton iterations. A run in which ngspice reports an error also moves on to the next setting, and a run with no setting inside the rails fails. Each bench names the setting that it used. A line that ngspice skips with a warning, such as a resistor without a value, counts as an error. Review finding R16 holds this for the benches of the whole reference.

## Open items

The window of the share stays closed by 0.4 points of drift, so the rows tempco and tempco_rtc are expected to miss at ss_cold and ff_hot_res_high until the CTAT loop changes. The trim of RB and RC from one ngspice run of the schematic comes with the schematics. The sizes of MD, MO and their cascodes are placeholders until the distribution mirror is sized.
