# Abric compact models

## 1 Design

The wire solver gives the loop impedance of a cross-section per unit length at every sweep frequency. The fit reduces it to a Foster network, the exact DC resistance and L_inf in series with parallel sections.

    Z(s) = R_dc + s L_inf + sum over k of c_k s / (s + p_k)

A section with a positive residue c_k is a parallel RL of R = c_k and L = c_k / p_k, so R rises from R_dc and L falls toward L_inf as frequency rises. A section with a negative residue is rewritten as c_k - c_k p_k / (s + p_k), which is a parallel RC of R = -c_k and RC = 1 / p_k in series with the negative resistance c_k, and c_k is folded into R_dc (the 2-D loop inductance paper, section VI-C, equations 42 to 47). Every element of the written network is then positive, and a fit whose R_dc would turn negative fails.

The synthesis follows the 2-D loop inductance paper, section VI-B, in the five steps below. R_dc and L_inf are the solver's exact values, read from zloop.csv, and only the frequency-dependent part dZ = (R - R_dc) + j w (L - L_inf) is fitted.

| step | operation | paper |
|---|---|---|
| 1 | linear least squares of s N(s) - dZ (D(s) - s^n) = dZ s^n for the n coefficients of N and the n lower coefficients of the monic D, with the real and imaginary part of each point as two rows, repeated with each point's rows divided by abs(D(jw)) of the pass before, six passes in all | equations 34 to 38 |
| 2 | roots of D, as the eigenvalues of its companion matrix | equation 39 |
| 3 | roots in the right half plane or at the origin, and complex roots, are removed and named in fit.md; the real roots left are the poles | section VI-B |
| 4 | linear least squares of the residues c_k with the poles fixed, one row of R and one of inductive reactance a point | equations 40 and 41 |
| 5 | negative sections transformed to parallel RC and their negative resistance folded into R_dc | section VI-C |

Frequency is normalised to the geometric mean of the first and last fit point, and dZ to its largest magnitude. The imaginary rows keep their common factor w in both least-squares steps, so the residual is in inductive reactance, as the paper recommends for a small number of poles. Each column is scaled to unit length and the system is solved by singular value decomposition, with singular values below 1e-14 of the largest dropped.

The passes of step 1 after the first are not in the paper. Multiplying through by D weights each point by abs(D(jw)), which grows as w^n, so at orders 5 and 6 the rows below the band's middle were lost in rounding and exact six-pole data spread over five decades met no order. Dividing each point's rows by the last pass's abs(D(jw)) (the Sanathanan-Koerner iteration) removes that weight. The pass count is fixed at six, and the first pass is the paper's fit.

The sweep is split before any fitting. Even-indexed frequencies are fit points, and odd-indexed frequencies are unseen points that only the playback deck reads. The fit function is given the fit points alone. The order is the smallest from 1 to 6 whose worst error over the fit points is under 2 % of the in-band rise of R and under 2 % of the in-band fall of L, both taken as the span over the fit points. The threshold is set on the dispersion because on ASAP7's top metal R rises by only 4.7 % and L falls by only 1.2 % across the band (wire solver datasheet, section 6).

These conditions stop the fit with an error, and no model is written.

| condition | error |
|---|---|
| zloop.csv missing, or a line that does not parse | the file and line |
| R changes by less than 1e-6 of R_dc, or L by less than 1e-6 of L, over the fit points | no in-band dispersion to fit |
| no more fit points than the 2n unknowns of an order | more points than unknowns are needed |
| no order up to 6 meets the threshold | each order's errors as shares of the in-band change |
| R_dc after folding not positive | the folded resistance against R_dc |

An earlier foster.json and fit.md are removed before the fit starts, and a solve removes every model of the case, so a failed fit leaves no model behind. The release 1 two-wire cases end their sweep at 1 MHz, so `abric run` on them stops at the fit with the dispersion error, and `abric solve` is the command for them.

## 2 Files

Each stage reads and writes files under build/CASE/.

| file | written by | contents |
|---|---|---|
| zloop.csv | abric solve, abric run | `# r_dc_ohm_per_m = VALUE`, `# l_inf_h_per_m = VALUE`, then f_hz, r_ohm_per_m, l_h_per_m at every sweep frequency |
| foster.json | abric fit, abric run | generator, case, source, the stamp of the zloop.csv it was fitted to (R_dc, L_inf, first and last frequency, point count), the network (r_dc_ohm_per_m after folding, l_inf_h_per_m, sections), poles_rad_per_s and residues_ohm_per_m |
| fit.md | abric fit, abric run | the result, poles and sections with each one's share of the in-band fall of L, removed roots, transforms, and every order tried |
| spine_rlc.sp, spine_rc.sp | abric ladders, abric run | the RLC and RC ladders of a case on a kit (section 5) |
| ladder_delay.sp | abric ladders, abric run | decks/ladder_delay.sp filled in for the case's lengths; its far-end delays go into report.md |
| ac_playback.sp | abric playback | decks/ac_playback.sp filled in with both netlists of one segment and the unseen frequencies |
| step_playback.sp | abric playback | decks/step_playback.sp filled in with the written RLC ladder and the filament netlist chained over the same segments |

A section of foster.json is one of the two kinds below, per unit length. The capacitance of an RC section is stored as C times length, so that a segment of length l takes R = R' l and C = value / l and keeps RC = 1 / p.

| kind | keys | units |
|---|---|---|
| rl | resistance_ohm_per_m, inductance_h_per_m | Ohm/m, H/m |
| rc | resistance_ohm_per_m, capacitance_f_m | Ohm/m, F m |

foster.json is read back with unknown keys refused and every value required to be positive and finite. The playback refuses a foster.json whose stamp differs from the zloop.csv beside it, because L_inf depends on the mesh (wire solver datasheet, section 7) and a fit is valid only for the mesh it was fitted on.

## 3 Netlists of one segment

Both netlists are SPICE subcircuits of one segment of length l, written with twelve significant digits.

| subcircuit | ports | contents |
|---|---|---|
| abric_filament_segment | signal_near signal_far return_near return_far | every filament as R in series with L from its conductor's near port to its far port, and a K element for every pair of filaments |
| abric_foster_segment | near far | R_dc l, L_inf l and each section scaled to l, in series |

In the filament netlist all inductors point from the near end to the far end, so the return current flows against their sense and every coupling coefficient is positive. The partial inductances use D0 = l, which keeps every coefficient under 1 once l is several times the cross-section. The writer checks that the partial inductance matrix is positive definite and that every coefficient lies under 1, and fails otherwise. The VSS and VDD shields share the return ports, as they share the return in the solver.

## 4 AC playback

The playback deck is a signoff deck bench. `abric playback CASE` fills decks/ac_playback.sp with both netlists of one segment and the unseen frequencies of build/CASE/zloop.csv. Each netlist is driven by 1 A at its near end, with the return's near end at ground and the far end shorted, so the node voltage is the segment's loop impedance. The deck runs an operating point for each netlist's DC resistance, an AC point at the first and the last sweep frequency, and an AC point at every unseen frequency, and prints the four figures below. It sets .options klu, because the default sparse solver fills in the K-coupled matrix (design review finding DR-11).

| figure | definition | limit |
|---|---|---|
| acc_ac.r_error_max_pct | worst over unseen frequencies of abs(R_foster - R_filament) / R_filament | 5 % |
| acc_ac.l_error_max_pct | the same for L = Im(Z) / w | 5 % |
| acc_ac.r_rise_error_pct | worst over unseen frequencies of abs((R_foster(f) - R_foster,dc) - (R_filament(f) - R_filament,dc)), as a share of the filament netlist's rise of R from the first to the last sweep frequency | 10 % |
| acc_ac.l_fall_error_pct | worst over unseen frequencies of abs((L_foster(f_first) - L_foster(f)) - (L_filament(f_first) - L_filament(f))), as a share of the filament netlist's fall of L over the band | 10 % |

The first two limits are the specification's. The other two are the design's own, because on this kit the whole in-band dispersion is a few percent and a network with a section missing can still meet 5 % on R and L. The deck prints no figure if the filament netlist's R does not rise or its L does not fall, and signoff then fails the rows.

The playback case, tests/cases/shielded_playback.toml, is the default cross-section on 48 filaments (12 x 2 cells in the spine and 6 x 2 in each shield, graded at 2.0). Its segment is the longest case length over the largest segment count, 2000 um / 16 = 125 um. The rows run at corner tt alone, because a wire model has no transistor and wire R is the platform's single setting at every corner.

## 5 Ladders

`abric run` writes two ladders of every case on a kit after the fit, build/CASE/spine_rlc.sp and spine_rc.sp, and `abric ladders CASE` writes them again from the case's zloop.csv and foster.json. Each is an ngspice subcircuit with the ports near and far over the global ground, made of N pi segments with half of a segment's capacitance C' l / N at each of its ends. The RLC ladder's series branch in each segment is the Foster network of foster.json scaled to the segment (R_dc, L_inf and each section), so its return is folded into the series branch. The RC ladder's series branch is the signal conductor's own DC resistance R' with an ideal ground, as design review finding DR-2 requires. C' and R' are the signal conductor's values of the case (wire solver datasheet, section 2).

Every element is written as its per-unit-length value times len / N, where len is a subcircuit parameter that defaults to the case's longest length. One netlist therefore serves every length of the case, either by an instance parameter (`xspine in out spine_rlc len=0.5e-3`) or by `alterparam spine_rlc len=0.5e-3` followed by `reset`. The segment count is set once per case by the rule below, which applies Bakoglu's rule as the 2-D loop inductance paper uses it (section III) to the segments, and is written into the subcircuit's header comment with the values that set it.

    N = ceil(10 x l x sqrt(L_dc x C') / t_r), bounded to 4 to 16

Here l is the case's longest length, L_dc the loop L at the first sweep frequency (1 MHz), and t_r the 10-90 % transition at the spine's input, which each case file gives as section.transition_ps. Every case gives 10 ps until the path bench of release 3 measures the clock buffer's own output. The counts of the committed cases, from `abric run` on each with the code of commit 0fee482, are listed below.

| case | l (um) | L_dc (nH/mm) | C' (fF/um) | t_r (ps) | raw count | N |
|---|---:|---:|---:|---:|---:|---:|
| shielded | 2000 | 0.49139 | 0.6966 | 10 | 37.003 | 16 |
| shielded_playback | 2000 | 0.49139 | 0.6966 | 10 | 37.003 | 16 |
| m8_shielded | 1000 | 0.48766 | 0.3503 | 10 | 13.070 | 14 |
| m7_minimum | 100 | 0.27929 | 0.1470 | 10 | 0.641 | 4 |

After writing the ladders, abric fills decks/ladder_delay.sp, which runs both ladders at each length of the case through alterparam on the one netlist. Each is driven by a 0 to 1 V ramp of 10 ps through 25 Ohm and loaded with 5 fF at its far end, and the far-end 50 % delay is taken from the source's 50 % point. report.md gains a section with N and both delays at each length. The default case gave the delays below in the same runs.

| length (um) | RLC delay (ps) | RC delay (ps) | RLC minus RC (ps) |
|---:|---:|---:|---:|
| 250 | 10.259 | 6.926 | 3.333 |
| 500 | 32.200 | 18.981 | 13.219 |
| 1000 | 113.602 | 61.669 | 51.933 |
| 2000 | 424.906 | 219.160 | 205.746 |

The RLC ladder is the slower because its series branch carries the loop R, the signal's own R plus that of the commoned shields, which is 2.07 times the signal's alone on the default case (wire solver datasheet, section 6). The difference is the subject of release 3 and is not judged here.

These conditions stop the ladders with an error, and no ladder is left behind.

| condition | error |
|---|---|
| the case is not on a kit | it has no C', lengths or t_r |
| foster.json missing, garbled, with an element that is not positive, of another case, or fitted to another zloop.csv | the file and the fault |
| zloop.csv whose R_dc or L_inf differs by more than 1e-9 from the case file solved again, because the file was edited since the solve | both values, and `abric run` to be run again |
| section.transition_ps missing, not above 0 or above 1000 ps | the case file's key |
| a length, L_dc, C' or t_r that is not positive | the value |

A fit removes the ladders, their delay deck and log, and the ladder section of report.md, so no ladder outlives the fit it came from. The ladders are written before ngspice runs. A failed ngspice run, or a delay that does not trigger, stops `abric run` with an error, leaves report.md without its ladder section, and leaves the ladders in place, because they do not depend on the run.

## 6 Step playback

The step deck is the second signoff deck bench, acc_step. `abric playback CASE` fills decks/step_playback.sp with the RLC ladder exactly as `abric run` wrote it, and refuses a missing spine_rlc.sp or one whose netlist, from its .subckt line on, differs from what this case's foster.json and zloop.csv give. The ladder is set to the step length (1 mm by default, `--step-um`) by its instance parameter. The filament netlist of section 3 is chained over the same N segments, each l / N long with D0 = l / N, and each segment's C' l / 2N is placed between the signal node and the commoned return's node at both of its ends. The return's near end is the ground of the source. Both models are driven by the same ramp through 25 Ohm as the delay deck, with 5 fF across each far end, in one transient of 5,000 steps with .options klu. The deck ran in 17 to 19 s of one core in the runs of this section on commit 0fee482, about twice the 9 s of the budget in the Abric architecture (section 11), and the whole of make test in the CI run of section 7 took 222 s on two cores.

| figure | definition | limit |
|---|---|---|
| acc_step.delay_bound_ratio | abs(far-end 50 % delay of the ladder - that of the filament netlist) / max(5 % of the filament netlist's delay, 2 ps), delay from the source's 50 % point | 1 |
| acc_step.slew_bound_ratio | the same for the far-end 20-80 % slew | 1 |
| acc_step.delay_ladder_ps, delay_filament_ps, slew_ladder_ps, slew_filament_ps | the raw delays and slews of both models | reported |

The far end of the filament netlist is the voltage from its signal node to its return node. Each measurement starts from -1, so a measurement that does not trigger leaves -1, the deck prints no figure, and signoff fails both rows. Note that ngspice keeps a measurement made in a control block to seven significant digits, so a difference of delays is resolved to about 1e-4 ps at 100 ps.

Both models take the same C' and the same N, so the step rows judge the ladder's series branch (R_dc, L_inf and the Foster sections) against the filament netlist, and not C' or the segment count. On the default cross-section at 1 mm the line is resistive (R l = 375 Ohm against 2 Z0 of about 53 Ohm), so they see little of the inductance. In a probe on the deck of commit 0fee482, every inductor of the RLC ladder set to 1e-18 H/m moved the delay by 0.09 ps (ratio 0.016) and the slew by 2.0 ps (ratio 0.23), both well inside the limits. The inductive part of the model is judged by the AC rows of section 4.

## 7 Release 2 figures

The values below were printed by `signoff run signoff/abric.toml` in .ci/run on a clean clone of commit 8e5c4bb on 2026-12-19, held to two cores, and read from its report.json and the step deck's log in signoff's run folder. The AC values are the same to every printed digit as in the same run on commits d34f86a, 51e3429 and 22a0358. The rows hold on the playback case at corner tt, the step rows at 1 mm in 16 segments.

| figure | limit | value |
|---|---|---|
| acc_ac.r_error_max_pct | 5 % | 0.00176 % |
| acc_ac.l_error_max_pct | 5 % | 0.00073 % |
| acc_ac.r_rise_error_pct | 10 % | 0.0408 % |
| acc_ac.l_fall_error_pct | 10 % | 0.0839 % |
| acc_step.delay_bound_ratio | 1 | 0 |
| acc_step.slew_bound_ratio | 1 | 1.19e-5 |

The step deck printed the raw values below in the same run. The two delays agree to all seven digits that a measurement keeps, so the delay ratio is printed as exactly 0.

| model | far-end delay (ps) | far-end slew, 20-80 % (ps) |
|---|---:|---:|
| RLC ladder | 113.6016 | 168.3492 |
| filament netlist | 113.6016 | 168.3491 |

In the same run the planted fault dropped residue, which zeroes the residue of the section that gives most of the in-band fall of L, drove acc_ac.l_fall_error_pct to 92.5 %, so signoff's faults check caught it on the value. In the review entered in section 3 of the design review table, the same fault left acc_ac.l_error_max_pct at 5.06 %, just past its 5 % limit, which shows why design review finding DR-1 asked for the dispersion rows.

## 8 Fits of the default cross-section

Both fits below are from `abric run` with the code of commit c051dae. The full fit report of the default case is doc/fit_shielded.md.

| case | filaments | order | pole 1, p / 2 pi | pole 2, p / 2 pi | share of the in-band fall of L, pole 1 | worst fit-point error, R and L |
|---|---:|---:|---:|---:|---:|---|
| shielded | 480 | 2 | 388.3 GHz | 2423 GHz | 96.2 % | 0.017 % of the rise, 0.147 % of the fall |
| shielded_playback | 48 | 2 | 389.7 GHz | 1594 GHz | 92.8 % | 0.009 % of the rise, 0.081 % of the fall |

Both poles lie above the band, so the in-band dispersion is the low-frequency side of two sections, as the FastHenry run of the Abric architecture (section 4.1) led it to expect, with the bulk of the fall of L above 300 GHz. No root was removed and no section was transformed in either fit. The two cases differ in L_inf (429.83 and 439.51 pH/mm), which is why a fit is played back only against the mesh it was fitted on.

## 9 Tests against second computations

Each kind of figure that signoff does not simulate again is compared with a second computation in a test.

| figure | second computation | bound | test |
|---|---|---|---|
| impedance of the Foster branch netlist | ngspice AC of one RL section of the default case's fit, 100 um, 100 GHz, against the network's own impedance | 1e-6 of the section's R and reactance | foster_section_against_ngspice |
| impedance of the filament netlist | the solver's loop R and L of a two-strip case at 100 MHz and 50 GHz, against ngspice AC of its 100 um netlist | 1e-7 | filament_netlist_against_the_solver |
| the four deck figures | the same figures computed from the solver's points and the network's impedance, on the fitted network and on one with its dominant section 10 % high and R_dc 1 % high | 0.1 % of the figure | ac_deck_figures_against_a_second_computation |
| fit-point errors of fit.md | R and L of one section at w = p by hand, R_dc + c / 2 and L_inf + c / (2 p) | 1e-12 | section_values_by_hand |
| the transform | a synthetic impedance with a falling R gives one RC section, and R_dc drops by exactly its resistance | 1e-6 | falling_resistance_gives_rc_section_and_lowers_dc_resistance |
| the fit | three known RL sections fitted back to their poles and residues, and six sections one a decade from 1e7 to 1e12 rad/s | 1e-6 | three_rl_sections_are_fitted_back, six_poles_over_five_decades_are_fitted_back |
| series R, L and shunt C of a written ladder | R' l, R_dc l, L_inf l, each section's R l and C' l, from the written expressions at two lengths | 1e-9 | totals_of_written_ladders_are_per_unit_length_times_length |
| input impedance of a pi segment | ngspice AC of a one-segment RLC ladder (R_dc, L_inf, one RL and one RC section), 100 um, far end open, 50 GHz, against a hand calculation of (Z_series + Z_C/2) parallel Z_C/2 | 1e-6 | one_pi_segment_against_a_hand_calculation |
| far-end delay under alterparam | the RC ladder written for 0.5 mm, against the one written for 2 mm after alterparam len and reset, and against decks/ladder_delay.sp on both | 0.1 ps | one_netlist_serves_every_length_under_alterparam |
| the step deck's ratios | the ratios computed again from the deck's printed delays and slews at 250 um, where the 2 ps bound applies, and the ladder's delay against the delay deck's at the same length | 1e-6, 0.01 ps | step_deck_figures_against_a_second_computation |
| the segment count | raw values 2.5, 4.1, 15.9 and 16.1 give 4, 5, 16 and 16, and the rule at one point by hand | exact | segment_count_on_both_sides_of_each_bound, segment_count_from_the_rule |
| the weighting | the first pass of step 1 at order 1 and the residue fit of one pole, against the normal equations with the reactance rows, on data that one pole cannot match, where weighting on inductance differs by over 1 % | 1e-9 | first_step_is_weighted_on_inductive_reactance, residues_are_weighted_on_inductive_reactance |
