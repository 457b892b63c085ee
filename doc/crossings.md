# Corner crossings

The specification of the bias reference covers a supply from 2.6 V to 3.8 V and a temperature from -40 C to 125 C, and the kit gives five process sections and a low and a high resistor corner besides the nominal one. The locked specification names five corners, and CI signs the block off at those. A crossing is a combination at the ends of these ranges that the locked corners leave out, such as a crossed process at the cold end with high resistors, or the typical process at a temperature end. This guide lists the crossings, tells you how to run them outside CI, and gives the figures of the last run against the rows of the specification.

## The crossings

Each crossing takes one process section of the kit, one end of the temperature range and one resistor corner, and runs at both ends of the supply. The resistor corner sets res and cap of sky130 both low or both high, and low lowers every res_xhigh_po, which raises IP and IC together.

| Temperature | Processes | Resistors | Supplies |
|---|---|---|---|
| -40 C | ss, sf, fs | low and high | 2.6 V and 3.8 V |
| 125 C | ff, sf, fs | low and high | 2.6 V and 3.8 V |
| -40 C and 125 C | tt | nominal | 2.6 V and 3.8 V |

The kit's labels of the crossed sections are the reverse of what they do to the 5 V devices (the guide gm/ID tables, section The kit's sf and fs sections). At 27 C the nfet's VTH falls from 0.802 V at tt to 0.751 V at sf, and the pfet's rises from 0.993 V to 1.074 V.

| Section | nfet_g5v0d10v5 | pfet_g5v0d10v5 |
|---|---|---|
| ss | slow | slow |
| ff | fast | fast |
| sf | fast | slow |
| fs | slow | fast |

Four of the fourteen crossings are locked corners, whose supply the run sets to each end. ss_cold is ss at -40 C with high resistors, ss_cold_res_low the same with low ones, ff_hot is ff at 125 C with low resistors, and ff_hot_res_high the same with high ones. The other ten take names in the same manner, such as sf_cold_res_high, and tt_cold and tt_hot for the typical process at the ends of the temperature range.

## Rows at a crossing

The bench dc prints every output and the core current, and two rows judge these at a crossing. The benches temp and temp_rtc sweep the temperature themselves, so the corner's temperature does not enter them, and each runs once at each of the four pairs of sf or fs with a resistor corner. The pairs of ss, ff and tt run in every sign-off at the locked corners already.

| Row | Bench | Where it holds |
|---|---|---|
| iout_spread (stretch) | dc | every output at every crossing and both supplies |
| icore | dc | the core current at every crossing at 3.8 V |
| tempco | temp | every output at sf and fs with both resistor corners and both supplies |
| tempco_rtc | temp_rtc | the same, with the documented coefficients of res_xhigh_po |

The row iout holds at tt and 27 C only, so no crossing bears on it. A figure is near a row when it lies within 2 % of the size of the limit.

## Running the crossings

You run all of them with one command from the project's root:

    make crossings

The target builds the tables, the sizing and the views as `make views` does, and then runs `doc/study/crossings.py`. The script writes `build/crossings/bias_ref.toml`, a copy of the sign-off configuration with a corner for each crossing that no locked corner gives. It then runs `signoff sim` on that configuration four times with 4 jobs, the bench dc at every crossing at 2.6 V and again at 3.8 V, and the benches temp and temp_rtc at the four crossed pairs at both supplies:

    signoff sim build/crossings/bias_ref.toml dc --corner ss_cold_res_low,ss_cold,...,tt_hot --at vdd=2.6 -j 4 --out build/crossings/dc_2.6

It reads every figure from `spec/values.csv` of each run, counts the values of each figure in the run's log, because `values.csv` keeps one line for values that are equal, and writes the tables below into `doc/study/crossings.out` with the commit that it ran on. The command fails with the reason when a run is voided, when signoff prints no line for a run, or when a figure is missing, not a number or not taken on the extracted netlist. It writes a voided run as failed in the output before it stops. A crossing that misses a row is written as missed, and the command still passes. Where one run of a row fails, signoff leaves the whole row out of `values.csv`, and the script then reads the other runs' figures from their logs. The configuration runs temp_rtc with `--limits` on itself, because the command takes a corner's resistor setting by its name and the locked limits file does not name the crossings.

signoff sim judges every row at every corner and supply that you give it, in place of the row's own corners and supplies. It therefore judges iout at every crossing and icore at 2.6 V as well, and ends with exit status 1. The script judges each row only where the specification holds it, takes exit status 1 as a missed row and not as a failed run, and copies signoff's own verdicts into the output as a check of its least and greatest figures.

The configuration under `build/` includes the locked limits file and keeps the name bias_ref. signoff sim printed no lock check in these runs.

## Figures

Every figure below comes from one run of `make crossings` at commit 1376f86, with signoff 1.6c on the extracted netlist of bias_ref, held to six cores. The dc runs took 20 s at 2.6 V and 20 s at 3.8 V, the temp runs 46 s and the temp_rtc runs 56 s. The run ended with an error, because one run of temp_rtc failed, as the last section says. The dc and temp figures are those of the earlier run at commit decdffc to the hundredth.

### Outputs and core current

| Crossing | Supply | Least output | Greatest output | iout_spread | Core current | icore |
|---|---|---|---|---|---|---|
| ss_cold_res_low | 2.6 V | 252.71 nA | 252.71 nA | met | 622.0 nA | no row |
| ss_cold_res_low | 3.8 V | 253.62 nA | 253.62 nA | met | 633.8 nA | met |
| ss_cold | 2.6 V | 186.09 nA | 186.09 nA | met | 461.5 nA | no row |
| ss_cold | 3.8 V | 186.91 nA | 186.91 nA | met | 471.2 nA | met |
| sf_cold_res_low | 2.6 V | 251.35 nA | 251.35 nA | met | 626.5 nA | no row |
| sf_cold_res_low | 3.8 V | 252.44 nA | 252.44 nA | met | 638.4 nA | met |
| sf_cold_res_high | 2.6 V | 185.03 nA | 185.03 nA | met | 464.8 nA | no row |
| sf_cold_res_high | 3.8 V | 186.00 nA | 186.00 nA | met | 474.7 nA | met |
| fs_cold_res_low | 2.6 V | 253.96 nA | 253.96 nA | met | 621.7 nA | no row |
| fs_cold_res_low | 3.8 V | 254.85 nA | 254.85 nA | near | 633.8 nA | met |
| fs_cold_res_high | 2.6 V | 187.18 nA | 187.18 nA | met | 461.4 nA | no row |
| fs_cold_res_high | 3.8 V | 187.97 nA | 187.97 nA | met | 471.3 nA | met |
| ff_hot | 2.6 V | 204.74 nA | 204.74 nA | met | 702.3 nA | no row |
| ff_hot | 3.8 V | 205.80 nA | 205.80 nA | met | 713.5 nA | met |
| ff_hot_res_high | 2.6 V | 151.90 nA | 151.90 nA | met | 522.7 nA | no row |
| ff_hot_res_high | 3.8 V | 152.81 nA | 152.81 nA | met | 532.0 nA | met |
| sf_hot_res_low | 2.6 V | 204.10 nA | 204.10 nA | met | 703.2 nA | no row |
| sf_hot_res_low | 3.8 V | 205.11 nA | 205.11 nA | met | 714.1 nA | met |
| sf_hot_res_high | 2.6 V | 151.39 nA | 151.39 nA | met | 523.5 nA | no row |
| sf_hot_res_high | 3.8 V | 152.27 nA | 152.27 nA | met | 532.5 nA | met |
| fs_hot_res_low | 2.6 V | 205.11 nA | 205.11 nA | met | 696.2 nA | no row |
| fs_hot_res_low | 3.8 V | 206.06 nA | 206.06 nA | met | 707.4 nA | met |
| fs_hot_res_high | 2.6 V | 152.16 nA | 152.16 nA | met | 518.0 nA | no row |
| fs_hot_res_high | 3.8 V | 152.99 nA | 152.99 nA | met | 527.3 nA | met |
| tt_cold | 2.6 V | 214.53 nA | 214.53 nA | met | 531.7 nA | no row |
| tt_cold | 3.8 V | 215.45 nA | 215.45 nA | met | 542.5 nA | met |
| tt_hot | 2.6 V | 174.25 nA | 174.25 nA | met | 596.6 nA | no row |
| tt_hot | 3.8 V | 175.15 nA | 175.15 nA | met | 606.5 nA | met |

The eight outputs of each run agree within 0.01 nA, so the least and the greatest are equal to the hundredth. Over all the crossings the outputs lie from 151.39 nA, at sf_hot_res_high and 2.6 V, to 254.85 nA, at fs_cold_res_low and 3.8 V, and the core current at 3.8 V reaches 714.1 nA, at sf_hot_res_low. signoff's own verdicts in the run give the same extremes.

### Drift over temperature

| Crossing | Supply | Least drift | Greatest drift | tempco |
|---|---|---|---|---|
| sf_cold_res_low | 2.6 V | -12.81 % | +7.37 % | met |
| sf_cold_res_low | 3.8 V | -12.73 % | +7.41 % | met |
| sf_cold_res_high | 2.6 V | -12.38 % | +7.09 % | met |
| sf_cold_res_high | 3.8 V | -12.29 % | +7.14 % | met |
| fs_cold_res_low | 2.6 V | -13.01 % | +7.70 % | met |
| fs_cold_res_low | 3.8 V | -12.93 % | +7.69 % | met |
| fs_cold_res_high | 2.6 V | -12.62 % | +7.49 % | met |
| fs_cold_res_high | 3.8 V | -12.53 % | +7.47 % | met |

No point of these sweeps missed the running state, so none needed the bench's power-up.

### Drift with the documented resistor coefficients

| Crossing | Supply | Least drift | Greatest drift | tempco_rtc |
|---|---|---|---|---|
| sf_cold_res_low | 2.6 V | -8.53 % | +10.13 % | met |
| sf_cold_res_low | 3.8 V | -8.46 % | +10.16 % | met |
| sf_cold_res_high | 2.6 V | -10.40 % | +15.01 % | missed |
| sf_cold_res_high | 3.8 V | -10.31 % | +15.04 % | missed |
| fs_cold_res_low | 2.6 V | -8.19 % | +9.87 % | met |
| fs_cold_res_low | 3.8 V | run failed | | not measured |
| fs_cold_res_high | 2.6 V | -10.01 % | +14.68 % | met |
| fs_cold_res_high | 3.8 V | -9.98 % | +14.71 % | near |

## What the crossings show

The crossing of sf with the high resistors misses the row tempco_rtc, by 0.01 points at 2.6 V and 0.04 points at 3.8 V. sf makes the nfet fast and the pfet slow, and its outputs drift 0.2 points more at 125 C than those of ss_cold, the worst locked corner with +14.84 % at 3.8 V. The locked corners leave the row 0.16 points of margin, and the sizing predicts +13.68 % at ss_cold and 3.8 V on the schematic. The difference lies in the junctions of the extracted transistors, which the schematic's netlist and the tool's tables leave out. At 125 C their leakage adds to IC and IP. `doc/study/junctions.py` (output in `doc/study/junctions.out`) takes the drain and source areas out of the extracted netlist net by net and runs `pacebias drift` at ss_cold and 3.8 V. Without any junction the extracted block gives +13.68 %, as the schematic does. The follower MNF, whose 16 sources sit on rc, is worth 0.83 points, and the devices on rb 0.29 points. The miss stays open in `signoff/pending` under pacebias:crossings, and the crossing is not a corner of the sign-off. Smaller source areas of MNF, or a sizing that counts the leakage of the follower's sources, would give the margin back.

At fs_cold_res_low and 3.8 V the run of temp_rtc failed. At 20 C the first solution of the operating point overflowed in the voltage coefficient of a res_xhigh_po body, where ngspice printed "Error: -2.94825e+156, 2 out of range for ^" before its true gmin stepping found the point. The command takes any error that ngspice prints as a failed run, as signoff does for a deck, so that crossing has no figure. The deck printed +9.90 % at worst before the command refused it, in line with the other low-resistor crossings. Two other convergence settings were tried on the deck of this run outside the study. With 100 gmin steps, and with source stepping alone, one point settled in a false state whose outputs lay 47 % low, while RB and RC held more than half their predicted voltages, so that the deck's check took it as running. Neither setting therefore replaces the default.

No crossing misses any other row. One figure comes within 2 % of its row. The outputs at fs_cold_res_low and 3.8 V, 254.85 nA, lie 1.98 % under the 260 nA of the stretch row iout_spread.

The resistor corner and the temperature set the outputs, and the process of the MOS devices barely moves them. At one temperature, resistor corner and supply, the three processes lie within 1.2 % of each other, while the high resistors give about 26 % less output than the low ones. IP is set by RB and the thermal voltage, and IC by VEB of the PNP across RC, whose model is the same at every process (review finding R18). The crossed processes do not widen the spread of the locked corners by much. fs_cold_res_low reaches 1.2 nA higher than ss_cold_res_low, sf_hot_res_high 0.5 nA lower than ff_hot_res_high, and sf_hot_res_low 0.6 nA more core current than ff_hot.

The worst drift, -13.01 % at fs_cold_res_low and 2.6 V, lies 0.06 points beyond the worst of the locked corners, -12.95 % at ss_cold_res_low and 2.6 V (the guide Cells of the bias reference, section Sign-off), and 1.99 points inside the row.

The locked corners in these runs give the figures of the sign-off run in that section, 253.62 nA at ss_cold_res_low and 3.8 V against 253.6 nA there, and 713.5 nA of core current at ff_hot and 3.8 V against 713.5 nA.

## What was not run

The crossings run only the benches dc, temp and temp_rtc. line, startup, mc, rout, ripple, predict and ctat_loop did not run at any crossing that is not a locked corner, so their rows are not known there. The row icore_rtc holds at ff_hot alone, and the crossings do not judge it. The benches temp and temp_rtc did not run at the pairs of ss, ff and tt, which sign-off runs at the locked corners.
