.. ----------------------------------------------------------------------------
.. design_review.rst : design review findings and what covers them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan went through a design review before design work, by reviewers who had no part in it, then through a second review of the plan, a review of the sweep and gating changes, a review of the release 3 plan (R4 rows), a review of the Liberty steps and the budget (R5 rows), a review of the path sessions' run record and two decks, which the CI time work of issue 28 added (R7 rows), and a lone-cycle run of ICGx2 at its written holds of a falling enable (R8 row). Each finding below gives the failing case, its severity, the fix taken and the test or run that covers it. A finding whose part does not exist yet is marked not built yet, with the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - DR-1
     - On a minimum-width M9 spine wL/R is 0.035 at 200 GHz, so an abs(Z) gate passes with every Foster section dropped. On the wider case the in-band dispersion is only about 1 % in R and L.
     - high
     - Default case is the 1.96 um M9 spine with 0.92 um shields at 1.0 um. L_inf is solved exactly from L alone. R and L are judged apart, and the fit also on the rise of R and fall of L.
     - report.md prints wL/R at 200 GHz with the DR-1 verdict (1.554 on the default case built from the LEF, run of the wire solver datasheet, section 6); unit tests wide_band_verdict_either_side_of_one and inductance_falls_toward_the_infinite_frequency_limit. The fit chooses its order on the dispersion (unit test order_threshold_just_met_and_just_missed), spec rows acc_ac_r_rise and acc_ac_l_fall judge it at 10 %, and the fault dropped_residue drove acc_ac.l_fall_error_pct to 92.5 % in CI on commit d34f86a (compact model datasheet, section 8).
   * - DR-2
     - The RC ladder and SPEF carried loop R, up to 6.7 times the signal's own R, which pushed sink slews nine times past the kit's index.
     - high
     - RC view takes the signal conductor's own R with an ideal ground; return R share is reported.
     - Unit test default_spine_resistance_by_hand holds the default spine's own R' to the M9 RESOVER value of the RCX rules scaled by width (181.5235 Ohm/mm), and m7_capacitance_by_hand holds M7's R' and C' to setRC.tcl. report.md prints the signal's own R_dc beside the loop R_dc and the return share. The SPEF writer refuses a ladder whose total R or C differs from R' x l or C' x l by more than 1e-9 (unit test ladder_off_its_totals_is_refused, which feeds it the loop R of this finding, and totals_by_hand, 250 um of the default spine against 45.380875 Ohm and 174.15495 fF by hand). The SPEF read back by a nom reader equals the written RC ladder resistor by resistor and node by node (spef_of_a_short_ladder_is_the_spice_ladder), and OpenSTA reports the SPEF's capacitance back on every run of abric run.
   * - DR-3
     - An ICG row "same as CLK" is unchanged when rise and fall are swapped, so the planted patch is a no-op.
     - high
     - Arc table holds explicit edge pairs; the fault pairs CLK rise with GCLK fall.
     - Fault swapped_icg (tests/faults/swapped_icg.patch) swaps the ICG rows of the arc table and must fail spec acc_paths_launch on its value in signoff's faults check (87.72 % in the clean-clone CI run of commit 243a51f). Test swapped_icg_rows_give_a_finite_launch_error_past_the_limit applies the swap to a copy of the arc table and runs ngspice and OpenSTA on the ICG path at TT and 250 um: launch errors -76.1 % and -75.7 %, clock arrival within 1.7 %. Test a_swapped_row_is_answered_by_the_single_path holds OpenSTA's answer to a swapped row to the path of the other edge, never a missing one.
   * - DR-4
     - The long-clock-inverter fault moves DFFHQNx2 clock-to-QN by 4 ps, under 5 % at 35 of 49 grid points.
     - high
     - Liberty committed in lib/ and held to the rebuilt one at 1 % or 0.5 ps.
     - The committed Liberty and the [[rebuilt]] entry that holds build/lib/ to lib/ hold DFFHQNx2's CLK to QN tables, which the CI sample writes afresh at three corners (Liberty datasheet, section 6). Fault long_clock_inverter (tests/faults/long_clock_inverter.patch) doubles L of M0, the NMOS of DFFHQNx2's clock inverter, in the prepared netlist, and its [[fault]] build writes the whole sample afresh, so it must fail rebuilt on values; see R2-3. Test the_long_clock_inverter_moves_clock_to_qn_past_the_rebuilt_bound applies the patch to a copy of the sources, builds it, and runs the product's deck on the patched and the clean netlist at TT, 20 ps and 1.44 fF: written 61.018 ps, clean 61.018 ps and patched 64.836 ps against a rebuilt bound of 0.610 ps.
   * - DR-5
     - OpenSTA's prima returned dmp_ceff_elmore's numbers with NLDM Liberty, with no warning.
     - medium
     - Gate calculator is arnoldi; prima is not used.
     - The SPEF stage and the path bench run arnoldi first and dmp_ceff_elmore beside it, and never prima. Test opensta_wire_delay_near_the_elmore_delay fails if the two give the same rising wire delay within 1e-3 ps on the 1 mm spine, and test calculators_part_on_the_spine_and_the_icg_rises fails if they give the same clock arrival within 1e-4 ps at any sink of the five paths on the 1 mm spine at TT (they part by at least 4.23 ps). The acc_paths rows take arnoldi, and paths.md gives dmp_ceff_elmore's launch beside it.
   * - DR-6
     - Signoff's header loads the kit card ahead of the merged card, so the SS pass runs TT transistors.
     - high
     - Path bench is a command bench with no_corners; merged model names differ from the kit's; corner-order figure.
     - The path bench is signoff's command bench paths with no_corners. It never loads signoff's header, and runs tt, ss and ff itself in one ngspice session a case, by alterparam corner on the merged card, whose model names carry the prefix abric_ (tests/card.rs, merged_card_gives_every_kit_value_back and merged_card_runs_as_the_kit_cards). Spec row paths_corner_order (min 1) holds the clock buffer's delay to SS > TT > FF at every length, wire model and arc, with unit test corner_order_on_unequal_delays_in_both_orders; see R2-1.
   * - DR-7
     - With ENA tied to 1, the ICG's rising CLK to GCLK arc is disabled and OpenSTA finds no path.
     - high
     - ENA, SE, SI and D come from input ports; "No paths found" is an error.
     - The path bench's netlist takes every side pin from an input port (src/paths/opensta.rs). Test calculators_part_on_the_spine_and_the_icg_rises finds the ICG's rising CLK to GCLK path in a live OpenSTA run, and captured_report_answers_every_arc in a captured log (tests/fixtures/opensta/). Unit test no_paths_found_fails and test captured_report_garbled_or_empty_fails stop on "No paths found.".
   * - DR-8
     - A library of the clock cells alone cannot be mapped by Yosys.
     - medium
     - INVx1 and NAND2xp5 are characterised into the same library.
     - `abric readers` maps tests/cases/comparator4.v and tests/cases/counter4.v onto each written Liberty alone (lib/ and the CI sample) and OpenSTA times the mapped netlists, the counter by its worst register-to-register setup path; any warning or error of either tool, a leftover Yosys cell, a cell foreign to the library or a library without a flip-flop fails it (make readers, run by make test). Tests comparator4_maps_onto_inverters_and_nands_of_the_written_liberty_and_times, counter4_maps_onto_the_flip_flops_and_times_its_register_paths on lib/, a_liberty_without_flip_flops_fails_the_counter on lib/ less its flip-flops, a_flip_flop_with_an_asynchronous_clear_fails_naming_the_yosys_cell, and the unit tests of src/sta/readers.rs. On lib/ the counter maps onto 4 DFFHQNx2, 16 INVx1 and 16 NAND2xp5 at each corner, and its worst register path is 202.5 ps at TT, 309.0 ps at SS and 145.0 ps at FF.
   * - DR-9
     - M8 and M9 have only a SPACINGTABLE, so shields land one track away and loop L comes out 36 % low.
     - medium
     - Reader takes the PARALLELRUNLENGTH table; a shield closer than the rule is an error.
     - Unit test default_spine_at_the_spacing_rule (a 1.96 um M9 spine with a shield at 0.04 um fails, at 1.0 um passes, and the automatic placement gives 1.0 um), test shield_closer_than_the_rule through the abric binary, and the SPACINGTABLE lookups just under and just over each row and column edge (spacing_table_just_under_and_over_each_edge, real_m9_table_just_under_and_over_its_widest_row).
   * - DR-10
     - At a 1 ps step a characterisation run took 3.0 to 5.5 s, breaking the budget.
     - high
     - Maximum step 10 ps under truncation-error control and .options klu.
     - Every Liberty run sets .options klu with gear, a 5 ps maximum step, chgtol 1e-16 and trtol 0.15 (Liberty datasheet, section 2). Tests step_at_the_inverter_table_extremes_at_ff, step_at_the_buffer_table_extremes_at_ss and step_at_the_gate_table_extremes_at_tt hold it to a 0.2 ps step within 0.25 ps or 0.1 % at the table's extreme points (worst 0.173 ps), and step_at_the_flip_flop_table_extremes_at_tt does the same on DFFHQNx2's CLK to QN decks (the fall transition at 5 ps and 1.44 fF parts by 0.258 ps against the 0.25 ps bound and stands as a listed miss, miss:flop_step_extremes; the other seven quantities lie within 0.14 ps).
   * - DR-11
     - The 48-filament, 16-segment filament netlist took 257 s in the default sparse solver.
     - high
     - Every playback deck sets .options klu; 10 ps ramp; N bounded to 16.
     - decks/ac_playback.sp and decks/step_playback.sp set .options klu. Test ac_deck_figures_against_a_second_computation finds "Using KLU as Direct Linear Solver" in the ngspice log of each AC deck that it runs on a two-strip case, and step_deck_figures_against_a_second_computation finds it in the log of the step deck of the playback case, 16 segments of 48 filaments, driven by the 10 ps ramp. The segment count is bounded to 16 (unit test segment_count_on_both_sides_of_each_bound).
   * - DR-12
     - The budget left out signoff's re-runs and the faults' copies; CI came to about 98 minutes.
     - high
     - Benches run only inside signoff; each fault has its own budget line.
     - .ci/run runs the benches only through signoff and prints each stage's time.
   * - DR-13
     - A flip-flop's DC operating point failed, and a RISE=1 measure caught QN rising during the supply ramp.
     - medium
     - Supply ramp from 0 with uic; measurements counted after the ramp.
     - decks/paths.sp ramps the supply from 0 in 100 ps and runs every transient with uic. A measurement that would start inside the ramp is refused when the deck is written (unit test measurement_inside_the_supply_ramp_is_refused), and a crossing read from the log before its start, or a measurement that did not trigger, fails the bench (missing_or_early_measurement_fails). In the Liberty runs a flip-flop starts from the DC state with its clock idle, and every measurement starts after a first capture has stored a known level: an arc point measures from the second and third capturing edges, and a search cycle from the capture after the first (unit tests a_flip_flop_point_measures_after_a_first_capture_with_its_data_settled and flip_flop_timelines_store_the_other_level_first_and_measure_from_the_right_edge). No flip-flop DC solution failed in the Liberty runs.
   * - R2-1
     - If the merged card's SS branch yields TT parameters, supply alone still orders the buffer delays SS > TT > FF, so paths.corner_order passes while every SS result comes from TT transistors. A probe on 2026-12-19 (three RVT inverters of 3 fins into 2 fF, 10 ps input edge, ngspice 45) gave 19.1, 16.0 and 14.1 ps with the TT card alone at the SS, TT and FF supplies and temperatures, and 22.9 ps with the SS card at 0.63 V and 100 C.
     - high
     - At SS and FF, one buffer delay is compared with a fresh ngspice run that loads the kit's own card at the same supply and temperature, within 1 %.
     - The path bench runs INVx1_ASAP7_75t_R, _L and _SL inside the looping session with the merged card, and each corner again in a fresh ngspice process with the kit's own card at the same supply and temperature. Spec row paths_corner_card holds the worst difference to 1 %; see R3-4 for the run.
   * - R2-2
     - Under SPEF x1000 every sink slew leaves the kit's index. If OpenSTA's slew decides eligibility, the arrival gate has no path left and passes as zero or fails as missing, not on a value.
     - high
     - Eligibility is decided from the RC ngspice slew and the ladder's own load, and the set of gated paths must equal a fixed expected list.
     - A path is gated when its RC ngspice sink slews and the ladder's C' l plus the sink pin lie inside the kit's index (path bench datasheet, section 5), with unit test gate_just_inside_and_just_outside_each_index. Spec row acc_paths_gated_set (max 0) holds the gated set to the lists in the case files, with unit tests listed_paths_against_one_more_and_one_fewer and gated_set_mismatch_counts_both_ways. Under fault spef_x1000 the gated set stays the list, and acc_paths_arrival fails on its value (70,174.84 % in the clean-clone CI run of commit 243a51f).
   * - R2-3
     - The long-inverter fault's build characterises DFFHQNx2 alone, so rebuilt fails on seven missing cells whatever the patch does.
     - high
     - The fault's build characterises all eight cells, so only DFFHQNx2 values can differ from lib/.
     - The fault's build was `cargo build --release --locked && target/release/abric liberty --sample`, which writes every sampled group of every cell afresh and takes every other group from lib/, so all seven cells are present and only DFFHQNx2's CLK to QN tables can part from lib/. Since step 3 it is `... abric liberty --sample --cell DFFHQNx2_ASAP7_75t_R --corner tt`, which writes DFFHQNx2's CLK to QN tables at TT alone and takes every other group of all nine cells from lib/, so the same holds at TT with the rest of the sample no longer run twice in CI. In signoff's faults check on the tree of commit 839569a, run on six cores outside CI, rebuilt failed under it on DFFHQNx2's values (first failing file lib/abric_asap7_ff.lib, two entries, cell_rise 40.5123 against 42.8247 ps and cell_fall 41.8149 against 44.3037 ps), and every other fault was caught as before. The clean-clone CI run of commit b6b1361 caught all five faults in 23 min 21 s and passed. The clean-clone CI run of commit 124d3e9, with the TT build, caught all five faults in 19 min 44 s and passed.
   * - R2-4
     - Timed paths through Abric's own Liberty have no limit, so a library 14 % off on a path could be committed with CI green.
     - high
     - acc_ rows hold OpenSTA with Abric's Liberty to 10 % of RC ngspice on the same paths at all three corners.
     - Spec rows acc_paths_own_arrival, acc_paths_own_launch and acc_paths_own_cq (max 10 %) hold OpenSTA with Abric's Liberty alone to RC ngspice on the gated paths at three corners (path bench datasheet, section 5). With DHLx1 and SDFHx1 in lib/, all five paths of both CI cases are timed with Abric's Liberty at every corner. In `abric bench paths` on the tree of commit 8b19e4c with the lib/ of commit e1424a1 the worst errors were 2.23 % (arrival), 3.17 % (launch) and 5.78 % (clock-to-Q), all on ICG paths, and the latch's and scan flip-flop's clock-to-Q came within 3.2 % of RC ngspice where the kit's tables give -3.5 to -9.5 % (path bench datasheet, section 6).
   * - R2-5
     - paths.bakoglu takes t_r at the sink pin, after the line has slowed the edge, so a 10 ps driven edge against 12.5 ps is reported as not inductive.
     - medium
     - t_r is taken at the spine's input, after the buffer, from the RC ngspice run, and one path's verdict is checked by hand calculation.
     - The verdict in paths.md takes t_r at the driver's output, the spine's input, from the RC run (src/paths/markdown.rs). Unit test bakoglu_of_one_path_by_hand checks the DFFHQNx2 path of the default case at TT and 250 um against a hand calculation, and bakoglu_by_hand checks each bound just inside and just past.

   * - R3-1
     - BUFx24's load index starts at 23.04 fF, and the M7 contrast ladders hold 3.7 to 14.7 fF, so no M7 path can be gated.
     - high
     - Each case names its driver so that the ladder plus the largest sink pin lies inside its load index, BUFx4_ASAP7_75t_R for M7 and BUFx24_ASAP7_75t_R for M9.
     - Each case file names its driver in [paths]. tests/driver.rs: every_case_with_a_driver_lies_in_its_load_index (the default, playback, M8 and M7 cases at every length, with the largest sink clock pin), a_length_just_past_the_greatest_load_fails and a_length_just_below_the_least_load_fails on BUFx4's index, and the_m7_case_under_bufx24_fails_below_its_least_load.
   * - R3-2
     - A cell left out of the own Liberty at one corner leaves its path with no arc, so acc_paths_own cannot run and fails CI.
     - high
     - lib/left_out.toml lists left-out cells and corners with their errors, and acc_paths_own covers only paths whose cells are all in the library.
     - lib/left_out.toml is read by the Liberty writer, the CI sample and the path bench (Liberty datasheet, section 5). Test every_left_out_cell_stands_in_pending_with_its_held_liberty_and_error holds it to signoff/pending's abric:liberty rows, and the unit tests of src/liberty/left_out.rs fail on a missing row, a row with no entry, a missing held Liberty and a stale error. The path bench's test icg_listed_at_ss_leaves_the_own_figures_and_is_named (tests/opensta.rs) lists ICGx2 at SS and sees the SS ICG path leave the acc_paths_own figures and be named with the cell's error. With all nine cells in lib/ and none listed, no path of the CI cases is left out.
   * - R3-3
     - The admittance poles -1 / lambda_k move with the reference length D0, and a D0 smaller than the cross-section gives a negative eigenvalue.
     - medium
     - The admittance poles are not printed, D0 is set from the case's extent, and a non-positive eigenvalue is an error.
     - The sweep takes one eigendecomposition per case with D0 from the case's extent (wire solver datasheet, section 1), and prints no admittance pole. Tests shield_one_metre_away_matches_the_lu (D0 = 10 m), reference_below_the_cross_section_is_an_error_naming_the_case, reference_is_ten_extents_above_one_millimetre and sweep_matches_the_lu_at_every_frequency (about 100 filaments of the default cross-section, 1e-9).
   * - R3-4
     - The corner-card check ran only the RVT buffer, and the FF card's pmos_lvt block is laid out differently.
     - medium
     - INVx1 in three flavours at three corners against fresh kit-card runs, and a unit test of every merged-card parameter.
     - Spec row paths_corner_card over the three flavours, three corners and both edges (path bench datasheet, section 6), and test merged_card_gives_every_kit_value_back, which evaluates the merged card at each corner against every parameter of every model of the kit's card, the FF card's extra qmtcencv entry included.
   * - R4-1
     - With trapezoidal integration and a 10 ps maximum step, 27 of 28 DFFHQNx2 points at FF and paths at FF, SS and TT stopped with "Timestep too small", and a one-point test at TT cannot see it.
     - high
     - Method and maximum step are set by a test over the three corners at the shortest and longest path length and at the table's extreme points; an aborted run is an error naming corner and point.
     - Tests step_on_paths_tt, step_on_paths_ss, step_on_paths_ff and step_on_table_extremes hold trapezoidal integration with a 3 ps maximum step to gear with a 1 ps step within 0.25 ps, worst 0.080 ps (path bench datasheet, section 4). Gear with a 5 ps step, the review's choice, missed that bound by 0.71 ps at DFFHQNx2's fastest table corner, and gear with 3 ps by 0.29 ps on the FF path at 250 um. Unit test aborted_run_names_its_point; the bench stops on any "Timestep too small" and names the corner and point.
   * - R4-2
     - The budget held delay runs only, and setup and hold by plain bisection would take 3.7 hours.
     - high
     - 3 x 3 constraint grid with several data offsets a transient; a fixed CI sample; path bench in CI without 2 mm.
     - The constraint searches run ten offsets and a reference cycle in one ngspice process, each cycle a transient of its own, and took 2.20 runs a point on ICGx2 over three corners, 2.00 on every setup table (Liberty datasheet, sections 4 and 7). The review's 3 x 3 grid was replaced by the kit's seven-point axes (R5-2). CI writes the fixed sample of R5-3. The path bench in CI runs the default case at 0.25 and 0.5 mm and the M7 case (path bench datasheet, section 7).
   * - R4-3
     - alterparam, option temp, then reset ran every corner at 27 C.
     - medium
     - alterparam, reset, then option temp; the bench reads every TEMP line and stops when one differs from its corner.
     - decks/paths.sp gives option temp after each reset. Unit tests wrong_temperature_stops_the_bench and analysis_count_is_one_a_point; the merged-card inverters of paths_corner_card run inside the looping session.
   * - R4-4
     - report_checks prints no line for the ICG's CLK pin.
     - medium
     - -fields {input_pins slew}; a missing sink-pin line is an error.
     - sta/paths.tcl asks with -fields {input_pins slew}. Test captured_report_without_the_icg_clock_line_fails removes the sink_icg/CLK lines from a captured log and fails naming the pin.
   * - R4-5
     - Asked by pins and source edge, OpenSTA returns only the worse flip-flop edge, and a swapped row can measure a negative delay that a maximum drops.
     - medium
     - -endpoint_path_count 2; pairing by output edge; errors divide by abs(ngspice) and a delay that is not positive fails.
     - sta/paths.tcl asks with -endpoint_path_count 2, and test captured_report_answers_every_arc pairs DFFHQNx2's two rows with OpenSTA's two output edges. A delay that is not positive in either tool leaves its figure with no value, so signoff fails the row (unit tests a_negative_ngspice_delay_fails_its_row, a_missing_error_is_never_dropped in three orders, and gated_figures_are_absolute_worsts_and_a_bad_row_leaves_no_value). See DR-3 for the swapped row.
   * - R4-6
     - The t_r check compared with the case file's 10 ps, so a 10 to 23 ps edge passed with too few segments.
     - medium
     - Each measured t_r is compared with 10 x l x sqrt(L_dc C') / N of the written ladder at that length.
     - The path bench checks every t_r at the spine's input and stops naming the case and length (src/paths/mod.rs); unit test transition_check_just_under_and_over (23.13 ps at 2 mm and 16 segments, 0.1 % either side).
   * - R5-1
     - A 10 % push-out rule finds the wrong side where the output must stand still: on ICGx2 at TT, GCLK stayed at 0 V with ENA falling 35 ps or more ahead of CLK and passed a whole pulse at 32 ps and less, while push-out was met at 25 ps.
     - high
     - The criterion follows what the output must do: push-out of the delay from the later input edge where it switches, a glitch under 10 % of the swing searched from the passing side where it must stand still.
     - Each ICGx2 table has its criterion in src/liberty/cells.rs (Liberty datasheet, section 4). Unit test a_disabling_enable_is_searched_by_the_still_output_and_lands_between_32_and_35_ps runs the search on the review's curve from three guesses, and push_out_on_the_same_curve_would_find_the_wrong_side shows push-out landing below 26 ps on it. Test enable_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short runs its own ngspice deck at TT, 20 ps and 20 ps, for both ENA edges, and signoff's arcs check found the cell working at every written setup and hold and disturbed 30 % short of it at all three corners (Liberty datasheet, section 7). A lone cycle at the written enabling setup gives 10.01 % push-out, 0.01 % past the criterion, which stands as a listed miss (miss:enable_setup_lone_cycle in signoff/pending). The flip-flops' D tables take capture within 10 % push-out, from the later edge for a setup and from the clock for a hold, with QN ending at the captured level (unit test a_capture_just_past_ten_percent_or_ending_off_its_rail_fails), and tests rising_flip_flop_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short and its three companions run their own decks at TT for both cells, setup and hold, both D edges. The latch's setup is searched by D to Q push-out from the D edge with Q ending at the new level, and its hold by Q staying within 10 % of the swing (Liberty datasheet, section 4). Unit test the_latch_setup_is_searched_by_data_to_q_where_clock_to_q_push_out_finds_the_wrong_side runs the search on the review's DHLx1 curve (clock to Q -177, -77, -27 and -7 ps at offsets of 200, 100, 50 and 30 ps, D to Q 22.8 ps), where push-out of clock to Q lands more than 100 ps from the boundary, and a_closed_latch_that_moves_just_past_ten_percent_fails_either_level holds the hold criterion. Tests latch_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short and latch_hold_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short run their own decks at TT, and signoff's arcs check found DHLx1 working at its written setup, hold and pulse width and disturbed 30 % short of them at all three corners (Liberty datasheet, section 7).
   * - R5-2
     - Interpolating the kit's 7 x 7 constraint tables from a 3 x 3 grid missed by up to 8.9 ps inside the paths' clock slews, and signoff works constraints at one grid point only.
     - high
     - Constraint and pulse-width tables on the kit's seven-point axes, and one point between grid points of every constraint table held to a fresh search within 5 % or 2 ps.
     - The constraint tables of ICGx2, the flip-flops, the latch and the scan flip-flop lie on the kit's axes of 5 to 320 ps. Test every_gate_constraint_table_between_grid_points_against_a_fresh_search runs the product's search at 60 ps and 30 ps of each of the eight ENA and SE tables at TT and holds the bilinear value to it within 5 % or 2 ps, and every_rising_flip_flop_constraint_table_between_grid_points_against_a_fresh_search does the same for DFFHQNx2's four D tables and, at 240 ps in the last interval, its two pulse-width tables (worst: the pulse-width tables at 240 ps, 1.37 ps from the search). Tests every_latch_constraint_table_between_grid_points_against_a_fresh_search and every_scan_flip_flop_constraint_table_between_grid_points_against_a_fresh_search do the same for DHLx1's four D tables and its pulse width and for SDFHx1's twelve D, SE and SI tables, each searched at every side state that its when allows, and its two pulse widths.
   * - R5-3
     - Multi-cycle constraint runs were left out of the budget, and a sample of three whole cells at three corners took about 28 minutes on 2 cores.
     - high
     - The CI sample is fixed by table: BUFx24 whole, ICGx2 CLK to GCLK and DFFHQNx2 CLK to QN at three corners, ICGx2's ENA setup at TT; the rest is taken from lib/.
     - `abric liberty --sample` writes BUFx24 whole, the CLK to GCLK tables of ICGx2 and the CLK to QN tables of DFFHQNx2 at three corners, and ICGx2's ENA setup rise_constraint at TT (src/liberty/mod.rs, CI_SAMPLE), each on the committed grid, and copies every other group from lib/. On eight cores at commit e1149d8 it took 155 s and 19.5 min of CPU time for 833 ngspice runs and wrote build/lib/ equal to lib/ line for line but the header. In the clean-clone CI run of commit b6b1361 it took 7 min 1 s on two cores, and the whole run passed in 51 min 52 s with five faults. The CI log prints each stage's time (Liberty datasheet, section 8). With the latch and scan flip-flop in step 3, the clean-clone CI run of commit 124d3e9 passed in 58 min 27 s on two cores, the sample taking 7 min 27 s. Its budget was planned again with no gate, fault or corner dropped: the Liberty tests run beside the other test binaries, and the long clock inverter fault writes DFFHQNx2's TT tables alone (Liberty datasheet, sections 6 and 8). After the two path faults came to read the clean run's transients again, the test binaries to run in three groups and the crate to build without its local ThinLTO pass, the clean-clone run of commit 3dc7584 passed in 36 min 37 s on two cores, against 56 min 32 s for commit d1d27c8 (Liberty datasheet, section 8).
   * - R5-4
     - A left-out cell is never measured again, so its listed error goes stale.
     - medium
     - `abric liberty` characterises a left-out cell into lib/held/ and judges it with signoff/held.toml outside CI; a test fails when a listed cell has no held Liberty or its error differs from the held report.
     - src/liberty/held.rs writes signoff/held.toml with every held cell at every corner, runs signoff's liberty, logic, arcs and reference checks on it, and writes lib/held/report.toml and the listed errors; a cell that passes returns to lib/. Test every_left_out_cell_stands_in_pending_with_its_held_liberty_and_error on the committed files, unit tests a_listed_cell_needs_its_held_liberty_and_the_held_reports_error and the_worst_error_of_a_cell_and_corner_and_its_verdict. The held run was made on a real miss: DFFHQNx2 at SS was left out when a hold search stopped under KLU in the run at commit eecd955, characterised again into lib/held/ at commit b461a37 with the sparse solver's second run, passed by the held signoff run (worst arcs error -0.87 %), and returned to lib/ (Liberty datasheet, section 7).
   * - R5-5
     - The lock holds the five release 3 path rows that signoff/abric.toml also defined, so signoff stopped on a repeated name.
     - high, easy
     - A row or corner held by the lock is never repeated in abric.toml; the lock is copied again and the five rows dropped.
     - The lock was copied again and the five rows dropped from signoff/abric.toml; `signoff lock` says LOCK PASS, and signoff's lock check passes in CI. signoff/abric.toml adds only each corner's lib to the lock's corners.
   * - R7-1
     - With a node taken out of the circuit and its measurement kept, a fresh session printed "Error during 'write': no writable vector found." at every point, the measurement deck loaded the waveforms of the earlier run still in the folder, the bench passed with every figure, and the new record vouched for those waveforms. A failed load leaves ngspice measuring the plot before it.
     - high
     - A fresh run first removes the record, every waveform of the deck and the measurement log. Any line by which ngspice says that a command failed (an error, a vector missing from a write, no data read, a missing file, an aborted load) fails the bench, naming the point; the kit cards' model warnings are not read as failures.
     - Unit test a_failed_write_or_load_or_an_error_names_its_point puts each such line into a good log and passes one with a model warning. Test an_unchanged_session_reads_its_log_again_and_a_changed_one_runs runs a session that ngspice refuses and finds the record, the earlier waveform and the earlier measurement log gone.
   * - R7-2
     - A bench whose transients were read again wrote "from one ngspice session ... in 4 s" in paths.md, and only a line on stderr said otherwise.
     - medium
     - paths.md names the record and the log's hash where the transients were read again, the bench prints a note for each such session, and its figure sessions_read_again counts them; signoff records it as the stretch row paths_sessions_read_again.
     - Unit test sessions_read_again_are_counted_named_and_said_in_paths_md, in both orders of a fresh and a read-again case; the stretch row in every signoff run (0 in the clean-clone CI run).
   * - R7-3
     - The record held only the release line of ngspice --version, so a build of the same release without KLU, or another spinit, would read a log of the KLU build again.
     - low
     - The record also holds a hash of the whole --version text, the ngspice binary on PATH, its share folder's spinit and the SPICE_SCRIPTS, SPICE_LIB_DIR and SPICE_ASCIIRAWFILE settings.
     - Unit test the_same_deck_in_another_folder_has_the_same_inputs reads both lines; a change of any of these changes the line by construction, which no test varies.
   * - R8-1
     - ICGx2's ENA and SE hold_rising fall_constraint asked only for a whole GCLK pulse, so the search landed where the latch stops resolving: at lib/'s value + 2 ps CLK to GCLK came 79 to 189 % late at TT, SS and FF.
     - high
     - The criterion also holds CLK to GCLK, from the CLK edge, to 10 % over its value at a wide offset; ICGx2 was characterised again at three corners, and only those two tables changed (Liberty datasheet, sections 4 and 7).
     - Tests enable_hold_fall_at_tt_plus_2_ps_keeps_clock_to_gclk_within_10_percent and its five companions run ENA and SE at TT, SS and FF in the test's own lone-cycle deck at lib/'s value + 2 ps: 2.3 % (FF) to 5.1 % (SS) late. Unit tests a_whole_pulse_just_past_ten_percent_late_from_the_clock_edge_fails and a_falling_enable_hold_is_searched_by_the_delay_from_clk_and_not_by_the_whole_pulse_alone.

2 Review of the technology readers and builder
==============================================

An independent review of the LEF, setRC.tcl and RCX readers and the cross-section builder, with no part in writing them, worked cases through a copy of the project with the real platform files and edited copies. Each finding below was shown with a failing case, and each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - T-1
     - With the ';' after M7's LEF58_EOLKEEPOUT property left out, the property swallowed the SPACINGTABLE and a 0.288 um M7 spine with shields at 0.032 um was built against the 0.072 um rule. Without the ';' after M1's SPACING, the rule was dropped.
     - high
     - A word that opens a later line and begins a statement ends the reader with "no ';'" at the statement's line, and PROPERTY takes names and values in pairs.
     - Unit test a_missing_semicolon_never_swallows_the_next_statement.
   * - T-2
     - SPACING -0.032, AREA with words for its value, a SAMENET rule with a stray word and a SPACINGTABLE whose spacings fall along a row were all accepted.
     - medium
     - Lengths must not be negative, statements read for form must have LEF's form, and table spacings must not fall as the width or run length rises.
     - Unit test values_that_lef_does_not_allow.
   * - T-3
     - An M1 case took setRC.tcl's M1 capacitance, 1e-10 fF/um, which the file's comment calls a fix-up, and printed it as read.
     - medium
     - A setRC.tcl value is refused unless it lies within a factor of 4 of the RCX rules' value for the layer.
     - Unit tests set_rc_placeholder_is_refused and set_rc_agreement_just_inside_and_past_the_factor.
   * - T-4
     - The M8 case's C' came from the RCX table with no metal above, 39 % below the table with M9 above, and the report did not mark the choice.
     - low
     - The RCX context is printed as assumed with no metal above.
     - Unit test rcx_capacitance_context_is_marked_assumed.
   * - T-5
     - A LEF58_WIDTHTABLE property whose first statement is WRONGDIRECTION gave an empty table, so every width passed.
     - low
     - Each WIDTHTABLE statement is read, and only the wrong-direction ones are skipped.
     - Unit test width_table_skips_only_wrong_direction_statements.
   * - T-6
     - A rule given twice was cited at the line of the other one.
     - low
     - Each SPACING and SPACING RANGE rule keeps its own line.
     - Unit test each_rule_cites_its_own_line.
   * - T-7
     - A spine of 2e14 tracks overflowed the width, which panicked in a debug build and came out negative in a release build.
     - low
     - Widths are computed with checked arithmetic and bounded to 1 mm.
     - Unit test bad_plans_fail_clearly.
   * - T-8
     - A spacing_um of 0 or -0.04 was reported as off the track grid, and a length finer than 1 pm as not positive.
     - low
     - Each gets its own message.
     - Unit test bad_plans_fail_clearly.

3 Review of the Foster fit and AC playback
==========================================

An independent review of the Foster fit, the netlist writers, the AC playback deck and the dropped-residue fault, with no part in writing them, worked cases through a copy of the project. It recomputed the deck's four figures from zloop.csv and foster.json (same values to six digits), ran the RC transform in ngspice, and found the fault caught on values. Each finding below was shown with a failing case, and each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - F-1
     - abric run on the two-wire cases, whose sweep ends at 1 MHz, failed in the fit with "no order up to 6 meets 2 %" and an L error of 275,000 % of an in-band change of 2.4e-10.
     - medium
     - A change of R or L over the fit points below 1e-6 of R_dc or of L is refused as no in-band dispersion, and the message names abric solve.
     - Unit test dispersion_just_past_the_floor, with R binding on one section and L on another.
   * - F-2
     - After a re-solve on a 64-filament mesh, playback paired the 48-filament fit with the new netlist, and the review's run passed with l_fall_error_pct at 3.14 % against 0.086 %.
     - medium
     - foster.json carries the stamp of the zloop.csv it was fitted to, and playback refuses a mismatch; a solve removes foster.json, fit.md and ac_playback.sp.
     - Test fit_then_playback_writes_the_deck through the abric binary.
   * - F-3
     - Exact six-pole data, one pole a decade from 1e7 to 1e12 rad/s, met no order; at order 6 the L error was 24 % of the fall, and in the review's probe 72 of 1,200 random sets failed, all with poles below about 1e9 rad/s.
     - low
     - Step 1 is repeated with each point's rows divided by abs(D(jw)) of the pass before (Sanathanan-Koerner), six passes; the first pass is the paper's fit. The default cases still fit at order 2.
     - Unit test six_poles_over_five_decades_are_fitted_back.
   * - F-4
     - A fit weighted on inductance instead of inductive reactance passed every test.
     - medium
     - Tests compare the first pass of step 1 and the residue fit with the normal equations of the reactance rows, on data where the two weightings differ by over 1 %.
     - Unit tests first_step_is_weighted_on_inductive_reactance and residues_are_weighted_on_inductive_reactance.
   * - F-5
     - A deck that played back at all 86 points, fit points included, passed every test.
     - low
     - The deck test reads back the deck's frequency list.
     - Test ac_deck_figures_against_a_second_computation checks that the list is the odd-indexed points.
   * - F-6
     - A figure printed as nan or -inf was read as a number.
     - low
     - The figure reader refuses a value that is not finite.
     - Unit test figures_are_read_or_refused.

4 Review of the ladders and step playback
=========================================

An independent review of the ladders, the delay deck, the step playback deck and their tests, with no part in writing them, worked cases through a copy of the project. It counted the written elements, reran the committed cases and the step deck, and repeated the probe that removes every inductor of the ladder. Each finding below was shown with a failing case, and each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - L-1
     - A case file edited to a 5-track spine under the same name, after the solve, gave an RC ladder of the new R' beside an RLC ladder of the old loop R, whose loop R then lay below the signal's own. The step deck was written from the same mix.
     - medium
     - The ladders and the playback solve the case file again for R_dc and L_inf and refuse a zloop.csv that differs by more than 1e-9.
     - Test run_writes_both_ladders_and_their_delays through the abric binary.
   * - L-2
     - After abric fit, report.md kept the Ladders section and ladder_delay.log of ladders that the fit had removed.
     - medium
     - A fit removes the ladder section of report.md and the delay log with the ladders.
     - Test fit_removes_the_ladders_and_their_report_section.
   * - L-3
     - abric playback with the output folder spelled ./build/CASE refused the ladder that abric run had just written, because the header names the folder.
     - low
     - Only the netlist, from its .subckt line on, is compared.
     - Test step_deck_refuses_a_ladder_of_another_fit plays back the same folder spelled another way.
   * - L-4
     - The deck's 5 % bound doubled, or an RC section's C written without its factor N, passed every test. The step test ran at 250 um, where the 2 ps bound applies, and the hand test used one segment.
     - medium
     - The deck's figure block is run on given delays and slews on both bounds and in both orders, and the totals test checks each RC section's C and the sections' L at 16 segments.
     - Tests step_figures_in_both_orders_and_on_both_bounds and totals_of_written_ladders_are_per_unit_length_times_length.
   * - L-5
     - The datasheet said that the step rows judge C' and the segment count, but both models take the same C' and N. With t_r of 1000 ps the count fell to 4 and both ratios still printed 0.
     - low
     - The compact model datasheet, section 6, says that the step rows judge the series branch only.
     - The datasheet text.
   * - L-6
     - The compact model datasheet gave no acc_step figures from a signoff run.
     - low
     - Section 7 gives them from the CI run named there.
     - The datasheet text.
   * - L-7
     - abric playback of a case on a kit before abric ladders failed with a bare "No such file or directory".
     - low
     - The message names the missing ladder and abric ladders.
     - Test run_writes_both_ladders_and_their_delays.

5 What held
===========

The reviewers found the following sound, and the solver's own runs agree where they reach. Square filaments inside two round wires gave 0.26 % at d / r = 4 with about 316 squares a wire (the two_wire figure in the wire solver datasheet, section 5), inside the 1 % limit. Noise between adjacent frequency points stayed below the 1e-9 monotonic threshold on the default case, whose counts were 0 and 0. The flipped-mutual fault fails two_wire by a large margin (337 %).

The review of the run record and the two decks (R7) found the measurements taken from stored waveforms equal to those taken inside the session: the 792 measurement lines of the default case and every table of paths.md of both CI cases against a fresh run of commit 5aecb2a. In patched copies with the clean run's build/, swapped_icg gave launch_error_max_pct = 87.72306 % and spef_x1000 arrival_error_max_pct = 70174.84 %, the values of the full reruns, in about 14 s each. A session killed in the middle left no record. The record covered the deck, its twelve included files, the merged and kit cards, .spiceinit and the OSDI model, and gave the same inputs in a copy at another path. Signoff's fault copies hold build/, including the records and waveforms, and the measurements, the SPEF and OpenSTA, which the two path faults touch, run afresh there.

The review of the ladders reran every committed case and got the segment counts and far-end delays of the compact model datasheet, section 5, to every printed digit. Its own run of the step deck gave the same delays and slews as section 8, and its probe with every inductor of the ladder removed gave the 0.09 ps and 2.0 ps of section 6. It found each segment's C/2 at both ends, every element an expression of len, and a measurement that does not trigger leaving no figure.
