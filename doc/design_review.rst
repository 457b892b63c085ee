Review findings
===============

This table follows the findings R1 to R9 of the design review of the bias reference, R10 to R13 of the review of the PTAT core after it landed, the cases of the second review of the plan that held, R14, found while the gm/ID tables were built, R15 and R16, found while the core was sized, R17 to R19 of the review of the CTAT change, and X1, found at the corner crossings, through the project. A finding stays open until the issue that covers it has landed and the named test or run passes. Each row says what fails without the fix, how serious that is, what the plan does about it, and what shows that it works.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - R1
     - With cascodes on its own devices, the CTAT loop needs VGS5 plus a body-affected VGS6 plus two PMOS saturation voltages, which does not fit in 2.6 V at ss and -40 C with low resistors.
     - serious
     - The CTAT branch's own devices are not cascoded apart from its amplifier, the copy of IC into MD is, and the tool checks headroom with each device's VSB at ss_cold and ss_cold_res_low. Since the branch holds VEB of the PNP across RC, the tool also refuses a branch with less than 0.2 V to spare at 2.6 V; it keeps 0.758 V at ss_cold_res_low. For the PTAT loop as the tool sizes it, the bench core_op on the schematic at both corners gives every saturated device at least 0.162 V of margin (MN2 at ss_cold), as the PTAT core design note records.
     - test_headroom_refused_at_ss_cold_res_low_for_a_sizing_that_fits_at_ss_cold and test_headroom_refused_at_ss_cold_for_a_sizing_that_fits_at_ss_cold_res_low, which refuse MLC2 and MCO by name; test_branch_spare_just_past_the_limit; rows line and tempco at ss_cold_res_low, met in make signoff at commit 48bfb25 with 0.46 %/V and -12.95 %; the headroom tables in the PTAT core and sizing design notes.
     - open
   * - R2
     - ngspice applies no temperature coefficient to res_xhigh_po, so a share of IP near one half looks flat while the same block drifts by about -17 % and +31 % in silicon.
     - serious
     - The row tempco_rtc holds the drift with the documented coefficients, and the tool treats both drifts as constraints at every corner. The sizing found no common window for the first VGS/R loop (finding R15). With the CTAT branch on the kit's PNP and the sized mirror, make size at commit 48bfb25 finds the window 0.208 to 0.246 and takes the share 0.227 with a worst drift of 13.88 %. The bench temp_rtc, the command pacebias drift, gives every res_xhigh_po of the extracted block the documented coefficients at each temperature. Both rows are met at every locked corner, and the crossing of sf with the high resistors misses tempco_rtc (finding X1).
     - test_documented_drift_of_one_resistor_at_125_c, which holds the tool's resistance at 125 C to R(25) * (1 + tc1 * 100 + tc2 * 100^2) and to ngspice; test_documented_drift_matches_ngspice_at_125_c; the share chooser's tests; test_rewritten_resistance_at_125_c_matches_the_hand_value, which holds a segment that the bench rewrites to the same hand value within 0.01 %; rows tempco and tempco_rtc, met in make signoff at commit 8ffeb4f with -12.95 % and +14.84 % at worst.
     - open
   * - R3
     - A shorted output cascode moves line and mismatch by too little for either row to fail.
     - serious
     - The row rout holds an output resistance of at least 10 Gohm, and the fault cascode_shorted aims at it. The cascodes of the mirror take their gate from pc, because on nc a cascode held 2.5 V at 3.8 V and its impact ionisation current held the output at 5.5 Gohm. They are 8 units of 4 um by 2 um, because 4 units of 1 um gave 4.6 Gohm on the extracted block at ss_cold_res_low and 2.6 V, where the sinks carry 253 nA with their drains near saturation.
     - The row rout, met on the extracted bias_ref in make signoff at commit 48bfb25 with 16.2 Gohm at worst, at ss_cold_res_low and 2.6 V; the tool's prediction there, 20.7 Gohm; the fault cascode_shorted, which straps MOC4 in the mirror's layout and is caught by the row rout with out4 at 1.40 to 2.96 Gohm in make signoff at commit 8ffeb4f. The top cell labels every net that a deck sets, because the first run of the fault stopped on the nodeset of nets that had lost their names.
     - closed
   * - R4
     - With the PTAT injection removed, the CTAT loop still starts, so a DC point at the CTAT share alone can become the reference and a start-up measurement passes a stuck block.
     - serious
     - The start-up bench anchors its DC point with nodesets from the tool's prediction, voids a run in which RB or RC holds less than half its predicted voltage at tt or lies above the rail, and prints the whole 60 us after the ramp as t90 when an output never stays above 90 %. The nets rb and rc are labelled in the top cell. The ramp benches start from the operating point at zero supply, because under uic ngspice takes the nodesets as the initial state. The CTAT branch of the core has no zero state of its own, so the core without MNI stays at zero.
     - test_startup_of_a_stuck_block_reads_the_whole_transient and test_startup_reads_the_crossing on a stand-in of the block; test_startup_voids_a_resistor_under_half_its_prediction and its case just over half; the fault startup_removed, caught by the row startup with 60 us at 36 of 40 runs in make signoff at commit 8ffeb4f; test_startup_of_a_block_that_rests_at_zero_is_timed_against_its_running_state, for the pull on pg that finds the target where the operating point falls to zero, as it did for the faulted block at ss_cold and 2.6 V; the row startup, met at every corner, ramp and supply with 10.18 us at worst (ff_hot_res_high, 1 us ramp, 2.6 V).
     - closed
   * - R5
     - With MD at 100 nA and wide sinks, the gate line of the distribution mirror charges in 82 us, which fails the start-up row.
     - serious
     - MD carries the full 200 nA 1:1 with the sinks, and the tool holds Cgg(line) * VGS(MD) / I(MD) under 20 us at ss and -40 C while it sizes the sinks, and again at every corner with the solved current in MD. The sinks are 3 units of 1 um by 20 um in stacks of two, whose gate line of 2.76 pF MD charges in 15.7 us at 200 nA and in 16.6 us at ss_cold.
     - test_startup_time_meets_hand_value, test_gate_line_meets_hand_value and the budget cases just under and just over the chosen sink in tests/test_mirror.py; the row startup at ss_cold with the 1 us ramp, 9.17 us at worst at 2.6 V.
     - closed
   * - R6
     - ss_cold and ss_cold_res_low differ only in the resistors, so one prediction for both misses one of them.
     - serious
     - The predict command reads the corner's resistor setting from the limits file and fails on a corner that the file does not name.
     - test_predict_bench_refuses_the_corner_nokit; test_prediction_takes_the_resistor_setting_by_name, which finds IC 1.37 times higher at ss_cold_res_low than at ss_cold; the row predict at both corners, met in make signoff at commit 48bfb25 with -1.52 % at worst, at ff_hot_res_high.
     - open
   * - R7
     - A prediction 5 % high passes its budget yet puts the output out of its window, and a prediction without VSB reads IP about 35 % high.
     - serious
     - The tables carry VSB from 0 to 1.2 V, the lookups interpolate in it, the tool trims RB and RC from one ngspice run at tt, and the budget is 2 % at tt. The trim in make size runs xschem's netlist of the schematic bias_core once at tt, where the untrimmed output is 200.346 nA, and trims RB from 11 x 18.445 um to 11 x 18.46 um and RC from 59 x 19.69 um to 59 x 19.73 um. The trimmed schematic gives 199.998 nA in ngspice.
     - test_stored_point_matches_direct_operating_point, which compares a table point at VSB = 0.3 V with a direct operating point of each device and passes within 0.02 % in ID and gm; the trim lines of make size; test_trim_brings_a_short_rb_back_in_a_second_run, where today's sizing with RB 5 % short gives 202.72 nA and its trimmed schematic 199.95 nA; test_prediction_matches_ngspice_on_the_netlist, within 0.31 % at every locked corner on the tool's netlist and on xschem's netlist of the schematic; rows iout and predict, met in make signoff at commit 48bfb25 with 200.52 nA and -1.52 % at worst.
     - open
   * - R8
     - The CI time had no run count behind it.
     - serious
     - The plan carries the run count, and make signoff prints the time of sign-off with its count of ngspice runs of decks and of bench commands. The start-up runs follow 60 us after the ramp in 750 steps at most, the mismatch samples settle for 40 us after their power-up, and the ripple runs 30 us. The planted fault resistor_halved redraws the views without sizing the block again, and the workers of the tools and tests follow the cores that the run may use.
     - The clean-clone run of .ci/run at commit 58181e9 held to two cores with taskset took 2216 s in all, of which the tests took 411 s and sign-off 1195 s for 208 ngspice runs of decks and 25 runs of bench commands, 52 of the deck runs for the three planted faults. A two-core run at commit 013f673, with the fault in the sizing, 1500 steps a start-up run and 100 us a mismatch sample, took 4584 s while other jobs loaded the machine's other cores.
     - closed
   * - R9
     - Sizing reads tables at -40 C and 125 C that CI did not build.
     - minor
     - CI builds the tables that sizing and prediction read, and a missing table is an error that names it. They are eighteen since the sizing checks the drift at every locked corner, which needs ss and ff at all three temperatures.
     - make tables in make check; test_missing_table_names_it, which asks for absent ss and 125 C tables and gets errors that name them.
     - closed
   * - C1
     - At ff, 125 C and 3.8 V the row icore passes on the resistor values of 27 C, while the documented coefficients lower every res_xhigh_po by about 20 % and raise the core current above 1 uA in silicon. A run of the PTAT core alone at ff_hot with RB shortened to its documented value at 125 C raised the core current from 472 nA to 595 nA, so the case holds for the plan.
     - serious
     - The bench temp_rtc also prints the core current from its rewritten netlist, the project's row icore_rtc holds it under 1000 nA at ff_hot and 3.8 V, and the tool's budget of the core current applies the same coefficients.
     - The row icore_rtc in the project's configuration, met in make signoff at commit 8ffeb4f with 896.3 nA at ff_hot and 3.8 V, where the row icore reads 713.5 nA.
     - closed
   * - R10
     - The start-up capacitor of the PTAT core couples su to vdd only while the rail rises. With pg held at vdd and ng at vss until 1 us at a steady rail and then released, IP stays near 2 pA for 100 us at every corner, with the injection device in place or taken out.
     - serious
     - A static start-up. The leaker MPL, a pfet_g5v0d10v5 with its gate on vdd, holds su high and the injection device MNI on while the sense device MNS, a copy of MN1, carries no current. Once the loop runs, MNS pulls su to vss. The capacitor is gone.
     - The row core_release at every corner with vdd at 2.6 V and 3.8 V; the fault startup_removed, caught by that row; the test test_core_without_injection_stays_in_its_zero_state.
     - closed
   * - R11
     - The supply transfer of IP at 100 kHz is 3.1 %/V in the schematic and 18.6 %/V in the extracted netlist at tt, because PMOS-side and NMOS-side tracks ran side by side with 15.3 fF between them.
     - moderate
     - The tracks and the metal3 spine are ordered so that a supply track lies between every PMOS-side net and every NMOS-side net. The coupling between the two sides fell from 15.3 fF to 2.6 fF, and the extracted transfer from 5.6 to 6.1 times the schematic's to 2.2 to 2.3 times, against an aim of twice. For the PTAT core drawn from the tool's sizing, the layout of commit 03ea088 gave 14.83, 25.09 and 9.21 %/V at tt, ss_cold and ff_hot, 2.53 to 2.76 times the schematic. The largest term was not nc to vdd (8.25 fF, worth 1.1 %/V at tt) but pg to vss (1.87 fF, worth 3.2 %/V), because pg is the sensitive node. 1 fF from pg to vss, su or nc adds 1.7 %/V to the schematic's transfer at tt, and 1 fF from nc to vdd adds 0.07 %/V. Shield lines of vss beside the NMOS-side and of vdd beside the PMOS-side spine lines, the n-well edge inside the spine, nc taken over the n-well and ng straight down out of it gave 11.51, 18.90 and 7.21 %/V, 2.06, 2.08 and 1.98 times. With su moved off the channels for the start-up after a ramp, the bench core gives 11.44, 18.82 and 7.17 %/V, 2.05, 2.07 and 1.97 times. The device junctions alone give 1.47 times at tt, and the drain junction of MNC2 on pg is the largest of them, worth 1.75 %/V. MNC2 as two units sharing that drain would give 1.84 to 1.92 times, which needs a change of the sizing.
     - The figure transfer_100khz_pct_per_v of the bench core at every corner, schematic against extracted, in the PTAT core design note.
     - open
   * - R12
     - With 200 mV of carrier ripple on the rail, the copy of IP ripples by 10 to 13 % peak to peak, against the 5 % of the stretch row ripple.
     - moderate
     - The gate line of MD or the summing stage filters the carrier by at least three times.
     - The stretch rows ripple and ripple_shift of the whole reference (not built yet).
     - open
   * - R13
     - The start-up capacitor fires on every fast rising step of the rail. At ss_cold a step from 2.6 V to 3.8 V in 1 us drives IP 80 % over its value.
     - moderate
     - The static start-up keeps MNI off while the loop runs, because MNS holds su at vss.
     - The figures step_up_pct and step_down_pct of the bench core, before and after the change, in the PTAT core design note.
     - closed
   * - R14
     - The kit labels its sf section slow N and fast P, but for the 5 V devices its parameters give a fast nfet and a slow pfet, and fs the reverse. A crossed corner chosen by its label tests the opposite crossing.
     - moderate
     - The tables keep the kit's section names, and the guide to the tables says what each section does. The crossings of the bias reference are chosen by the measured direction of each device, not by the label.
     - test_kit_sf_section_gives_fast_nfet_and_slow_pfet, which finds VTH at sf 0.051 V below tt for the nfet and 0.081 V above for the pfet; make crossings at commit 1376f86, which runs both sf and fs at each end of the temperature range with both resistor corners, so that the label does not choose the crossing.
     - closed
   * - R15
     - The CTAT loop held VGS5 across RC, so IC rose faster than 1/R when the documented coefficients lowered RC, and VGS5 moved with process. At 125 C with the high resistor corner the documented output was about 1.34 times the kit's, which left less room than the 1.4 points by which the kit's drift differed between ss and ff. No share of IP kept both drifts within 15 % at ss_cold and ff_hot_res_high.
     - serious
     - The CTAT branch holds VEB of the kit's vertical PNP across RC, through a folded amplifier of 5 V devices and an nfet_g5v0d10v5 follower. Sizes of MN5, the CTAT copy and the PTAT pair and a PMOS VSG/R loop had been tried first, with worst drifts of 15.03 % to 16.09 %. With the PNP the kit's drift at 125 C spreads over the corners by 0.13 points at one share.
     - make size at the commit that added the branch: common window 0.248 to 0.285, share 0.266, worst drift 13.85 %; doc/study/share_sizes.py and doc/study/ctat_window.py with their outputs for the attempts; rows tempco and tempco_rtc on the extracted reference (not run yet).
     - closed
   * - R16
     - The kit's res_xhigh_po turns into a negative resistance some hundreds of volts across a segment, and ngspice's fallbacks after a failed first solve can settle there. In separate operating points of the core at every 15 C, every locked corner and both supply ends, 5 of 130 settled with nodes inside RB or RC at hundreds or thousands of volts and the output at several microamperes, with no error, and 3 of 130 with the CTAT branch on the PNP. A temperature sweep in one run showed the same at tt, 2.6 V and -25 C as an output 18 times too high.
     - serious
     - The tool's benches refuse an operating point with any node outside the rails and repeat it with the next of four convergence settings, and fail when none settles inside. The loop bench and the start-up tests of the core keep the same guard. The decks of the whole reference, which signoff runs, void a run whose RB or RC holds less than half its predicted voltage or lies above the rail. That check is weaker than the rail guard. On the deck of temp_rtc at the crossing fs_cold_res_low and 3.8 V, a trial with 100 gmin steps settled at one temperature in a false state whose outputs lay 47 % low while RB and RC held over half their predicted voltages, and the check took it as running. The decks keep the default settings, under which no such point was seen.
     - test_operating_point_outside_the_rails_is_refused; the tests of the drift and the prediction against ngspice, which name the setting that each point used; doc/study/operating_points.py with its output; the bench tests of the whole reference, which void a stand-in just under half its predicted voltage on RB or RC.
     - open
   * - R17
     - A core budget of 700 nA at tt with most of it derived from IP passes a design that draws 1034 to 1183 nA at ff_hot with the documented coefficients, because IP grows about 1.9 times from tt to ff_hot there.
     - serious
     - The tool holds the core current to 1000 nA at 3.8 V at every corner with both resistor models, keeps 700 nA at tt as a tighter design target, and prints the corner that binds. The emitter copy of IP/2 and the amplifier biased at IP/2 keep the IP-derived part small.
     - make size: ff_hot with the documented coefficients binds at 806.6 nA, tt is 523.6 nA; test_sizing_holds_the_core_current_at_every_corner; test_binding_core_current_in_both_orders; rows icore and icore_rtc, met in make signoff at commit 8ffeb4f with 713.5 nA and 896.3 nA at ff_hot and 3.8 V.
     - closed
   * - R18
     - The kit's PNP model is the same at every process corner, so signoff cannot see its saturation current spread. A saturation current twice or half the model's moves the share window by about 0.023 and, with an ideal amplifier, leaves no share within 15 %.
     - serious
     - Inside the window of the kit's model, the tool takes the share with the least worst drift over the model's saturation current and twice and half of it, standing a halved or doubled emitter current for it, and prints that worst drift as a reported figure. A trim of RC would remove the risk in silicon and is not built.
     - make size: 14.88 % over the three saturation currents at the share 0.266, against 13.85 % with the model's; test_share_chooser_takes_the_least_worst_drift_over_the_saturation_currents in both orders; test_pnp_model_is_the_same_at_tt_ss_and_ff, 0.83 mV apart at most.
     - open
   * - R19
     - Each drift is taken against 27 C at the same process, so ten tables leave the sizing at ss and ff without their 27 C tables.
     - moderate
     - CI builds the eighteen tables of tt, ss and ff at -40, 27 and 125 C for both devices.
     - make tables in make check, and make size, which reads all eighteen.
     - closed
   * - X1
     - The crossing of sf with the high resistors drifts +15.04 % at 125 C and 3.8 V with the documented coefficients, past the 15 % of tempco_rtc, while ss_cold, the worst locked corner, reads +14.84 %. Every drift of the extracted block lies about 1.1 points higher at 125 C than on the schematic, because the junctions of the extracted transistors leak there, and the sizing does not count them. The sources of the follower MNF on rc are worth 0.83 points and the devices on rb 0.29 points.
     - moderate
     - None yet. The crossing stays open under pacebias:crossings and is no corner of the sign-off. Smaller source areas of MNF, or a sizing that counts the leakage of the follower's sources, would give the margin back.
     - make crossings at commit 1376f86, in the guide to the crossings; doc/study/junctions.py with its output, which takes the junctions out of the extracted netlist net by net.
     - open
