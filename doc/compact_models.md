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
| path_playback.sp | abric playback, for a case that names a clock driver | decks/path_playback.sp filled in with the same two models, each between the kit's clock driver and ICGx2 (section 6.1) |
| spine_LEN.spef | abric spef, abric run | the RC ladder at one length on net spine of clock_path.v (section 7) |
| clock_path.v | abric spef, abric run | the clock buffer driving the spine into the flip-flop's CLK pin |
| read_spef_LEN.tcl, read_spef_LEN.log | abric spef, abric run | sta/read_spef.tcl filled in for one SPEF, and OpenSTA's log of it |
| moments.sp | abric spef, abric run | decks/moments.sp filled in with the RC ladder, the case's lengths and their Elmore and D2M delays |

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

The step deck is the second signoff deck bench, acc_step. `abric playback CASE` fills decks/step_playback.sp with the RLC ladder exactly as `abric run` wrote it, and refuses a missing spine_rlc.sp or one whose netlist, from its .subckt line on, differs from what this case's foster.json and zloop.csv give. The ladder is set to the step length (1 mm by default, `--step-um`) by its instance parameter. The filament netlist of section 3 is chained over the same N segments, each l / N long with D0 = l / N, and each segment's C' l / 2N is placed between the signal node and the commoned return's node at both of its ends. The return's near end is the ground of the source. Both models are driven by the same ramp through 25 Ohm as the delay deck, with 5 fF across each far end, in one transient of 5,000 steps with .options klu. The deck ran in 17 to 19 s of one core in the runs of this section on commit 0fee482, about twice the 9 s of the budget in the Abric architecture (section 11), and the whole of make test in the CI run of section 8 took 222 s on two cores.

| figure | definition | limit |
|---|---|---|
| acc_step.delay_bound_ratio | abs(far-end 50 % delay of the ladder - that of the filament netlist) / max(5 % of the filament netlist's delay, 2 ps), delay from the source's 50 % point | 1 |
| acc_step.slew_bound_ratio | the same for the far-end 20-80 % slew | 1 |
| acc_step.delay_ladder_ps, delay_filament_ps, slew_ladder_ps, slew_filament_ps | the raw delays and slews of both models | reported |

The far end of the filament netlist is the voltage from its signal node to its return node. Each measurement starts from -1, so a measurement that does not trigger leaves -1, the deck prints no figure, and signoff fails both rows. Note that ngspice keeps a measurement made in a control block to seven significant digits, so a difference of delays is resolved to about 1e-4 ps at 100 ps.

Both models take the same C' and the same N, so the step rows judge the ladder's series branch (R_dc, L_inf and the Foster sections) against the filament netlist, and not C' or the segment count. On the default cross-section at 1 mm the line is resistive (R l = 375 Ohm against 2 Z0 of about 53 Ohm), so they see little of the inductance. In a probe on the deck of commit 0fee482, every inductor of the RLC ladder set to 1e-18 H/m moved the delay by 0.09 ps (ratio 0.016) and the slew by 2.0 ps (ratio 0.23), both well inside the limits. The inductive part of the model is judged by the AC rows of section 4.

### 6.1 Path playback

Neither OpenSTA nor Yosys reads a ladder, so the written RLC ladder is also played back between the transistor netlists of the kit's cells, against the filament netlist between the same cells. This is the third signoff deck bench, acc_path_step. For a case that names a clock driver, `abric playback CASE` fills decks/path_playback.sp with the ladder set to the path length (500 um by default, `--path-um`, the longest length of the path bench in CI) and the filament netlist chained over the same N segments as in the step deck. Each model has its own copy of the case's clock driver at the near end and its own ICGx2_ASAP7_75t_R at the far end, with ENA tied high, SE tied low and 2.88 fF on GCLK, as in the path bench. The deck instantiates the cells by name and takes their ports in the order of each cell's .subckt line in the kit netlist. Signoff supplies the kit's cell netlists, the card of the corner and the supply.

The ladder's series branch carries the return's resistance, so its far-end voltage stands for the sink pin against the sink's own rails. The filament netlist's sink therefore has its VSS on the return's far node and its VDD from a second supply ramp on that node, and its CLK and GCLK are read against that node. In a probe on the deck of commit de281cc, run with the kit's TT card and the prepared kit netlists and with that sink moved to the near-end ground, the filament netlist's arrival came out 17 ps early and the arrival ratio rose to 3.5, so the rails must follow the return for the two models to be compared.

The stimulus is the path bench's: a supply ramp of 100 ps, transients with uic, and an ideal 20 ps clock ramp whose first rising edge is at 400 ps. The half period is 150 ps plus the step deck's stop time for the line at that length (620.3 ps at 500 um), and one transient holds the rising and the falling edge. The deck uses the path bench's trapezoidal integration with a 3 ps maximum step and .options klu.

| figure | definition | limit |
|---|---|---|
| acc_path_step.arrival_bound_ratio | worst over both clock edges of abs(arrival at the CLK pin through the ladder - through the filament netlist) / max(5 % of the latter, 2 ps), arrival from the source's 50 % point | 1 |
| acc_path_step.slew_bound_ratio | the same for the 10-90 % slew at the CLK pin | 1 |
| acc_path_step.launch_error_pct | worst over both clock edges of abs(source to GCLK through the ladder - through the filament netlist) / the latter | 10 % |
| acc_path_step.QUANTITY_EDGE_MODEL_ps | the raw arrival, slew and source-to-GCLK delay of each edge and model | reported |

The first two limits are the specification's bound against direct transistor-level runs on a point, and the third is its bound over a whole timed path. The slew is taken from 10 to 90 % because the sink's tables and the path bench index the clock transition that way. A measurement that does not trigger or is not positive, or a CLK pin or GCLK that has not come within 10 % of its rail by the next clock edge, leaves the deck without figures, and signoff then fails all three rows. The rows run at corner tt alone, because the bound is on the wire model, whose R and C are the platform's single setting at every corner, and the path bench runs the same ladder at every corner.

The values below were printed by `signoff sim signoff/abric.toml acc_path_step --corner tt` on the tree of commit de281cc, after `abric run` and `abric playback` on tests/cases/shielded_playback.toml. The run took 9 s on one core.

| edge | model | arrival (ps) | slew, 10-90 % (ps) | source to GCLK (ps) |
|---|---|---:|---:|---:|
| rise | RLC ladder | 122.5612 | 241.7774 | 166.9546 |
| rise | filament netlist | 122.5612 | 241.7774 | 166.9546 |
| fall | RLC ladder | 115.4158 | 215.1781 | 163.8485 |
| fall | filament netlist | 115.4158 | 215.1781 | 163.8485 |

The two models agree to all seven digits that a measurement keeps, so the three figures were printed as exactly 0. The line is resistive at 500 um (R l = 187 Ohm), and in a probe on the same deck and netlists with every inductor of the ladder scaled by 1e-12 the ladder's arrival moved by 0.09 ps (ratio 0.016), its slew by 1.03 ps (ratio 0.096) and its source-to-GCLK delay by 0.09 %. These rows therefore judge the ladder's series branch and its folded return between real cells, and they see little of its inductance, which the AC rows of section 4 judge.

## 7 SPEF and moments

`abric run` writes the SPEF of every length of a case on a kit after the ladders, and `abric spef CASE` writes it again. Each length has its own file, build/CASE/spine_LEN.spef (IEEE 1481, LEN as in 250um), with one *D_NET for the net spine of the generated netlist clock_path.v. In that netlist BUFx24_ASAP7_75t_R drives the spine into the CLK pin of DFFHQNx2_ASAP7_75t_R, and D comes from a port. The net holds the RC ladder of section 5 at that length, with the same N segments, the signal conductor's own resistance R' l / N in each, and the capacitance to ground summed at each node (C' l / 2N at the two ends, C' l / N between). Node 0 is the buffer's Y pin and node N the CLK pin. Values are written with ten significant digits in the units of the kit's Liberty, which abric reads from its time_unit, capacitive_load_unit and pulling_resistance_unit (1 ps, 1 fF and 1 kOhm on ASAP7). The writer refuses a ladder whose total R or C differs from R' l or C' l by more than 1e-9, as design review finding DR-2 requires.

OpenSTA reads every SPEF that the run writes. abric fills sta/read_spef.tcl for each file. The script reads the kit's NLDM Liberty of the two cells' flavour at TT (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz and asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib), links the netlist and reads the SPEF. It then sets a 10 ps transition on the clock port and reports the units, the parasitic annotation, the net, and the net's wire delay from Y to CLK under arnoldi and under dmp_ceff_elmore. prima is not run (design review finding DR-5). The stage stops with an error on any of the conditions below, and leaves no SPEF behind, but keeps the script and its log.

| condition | error |
|---|---|
| sta is missing or exits with an error | the command and its status |
| a line of OpenSTA's log is a warning or an error | the line, for example "net spine_renamed not found" for a net that the netlist lacks, "pin sink:CK not found" for a pin, or "unknown units KOHMS" for a garbled *R_UNIT line |
| OpenSTA's time, capacitance or resistance unit differs from the one that abric read from the Liberty | the unit |
| the net's driver has no parasitics, or a driver is partly annotated | the driver |
| the wire capacitance that OpenSTA reports for the net differs from the SPEF's total by more than 1e-6 of it | both values |
| a section of the log is missing or given twice, a line does not have its section's form, or a wire delay is not positive | the line |
| the RC ladder is missing, or its netlist differs from what the case's file and fit give | spine_rc.sp, and `abric ladders` to be run again |

The Elmore delay (the first moment m1) and D2M (ln 2 x m1^2 / sqrt(m2)) are computed in abric on the RC ladder of each length, in two set-ups. With the 25 Ohm driver and 5 fF load of the delay deck, they are compared with ngspice's 50 % delay of the same ladder under the same 10 ps ramp. With no driver resistance and the CLK pin's capacitance from the kit's Liberty (0.474859 fF) as the load, they are set beside OpenSTA's wire delay of the net. decks/moments.sp, filled into build/CASE/moments.sp, embeds the RC ladder as it was written, runs it at every length through alterparam with the delay deck's drive and time step, and prints five figures a length.

| figure | definition |
|---|---|
| moments.length_LEN_elmore_error_pct | (Elmore - ngspice) / ngspice, far-end 50 % delay from the source's 50 % point |
| moments.length_LEN_d2m_error_pct | (D2M - ngspice) / ngspice |
| moments.length_LEN_elmore_ps, d2m_ps, ngspice_ps | the three delays |

The deck is the signoff deck bench moments. Its error figures are reported and not gated, so each is a stretch row of signoff/abric.toml, and two goals with no bound record the worst absolute Elmore and D2M errors over the lengths. A measurement that does not trigger, or a delay that is not positive, prints no figure of its length, and abric refuses a deck whose printed Elmore or D2M differs from what it wrote in. The default case gave the values below from `abric run` with the code of commit 476356d. In .ci/run on a clean clone of commit c7c622f on 2026-12-20, held to two cores, signoff's run of the deck printed the same three delays and the same eight error figures to the digits shown (report.json and the deck's log in signoff's run folder), and the two goals recorded a worst Elmore error of 32.44 % and a worst D2M error of 7.54 %.

| length (um) | Elmore (ps) | D2M (ps) | ngspice (ps) | Elmore error | D2M error | OpenSTA, arnoldi, rise (ps) |
|---:|---:|---:|---:|---:|---:|---:|
| 250 | 8.657 | 6.404 | 6.926 | +25.00 % | -7.54 % | 3.942 |
| 500 | 25.093 | 18.819 | 18.981 | +32.20 % | -0.85 % | 15.680 |
| 1000 | 81.675 | 61.720 | 61.669 | +32.44 % | +0.08 % | 65.230 |
| 2000 | 289.677 | 219.575 | 219.160 | +32.18 % | +0.19 % | 272.397 |

Elmore bounds the 50 % delay of an RC ladder's step response from above, and here runs 25 to 32 % above ngspice. D2M lies within 1 % of ngspice from 500 um up and 7.5 % below it at 250 um, where the 10 ps ramp is longer than the delay itself. No run here separates the ramp's share of that error.

OpenSTA's wire delays of the same net are given below beside the pin-to-pin moments, from the same run. The two calculators agree with each other and with the Elmore delay within 1.5 % up to 500 um. At 1 mm arnoldi reads 3.0 % above Elmore and dmp_ceff_elmore 4.2 % below it, and at 2 mm the two read 7.6 % above and 11.2 % below. OpenSTA's figures include the shaping of the buffer's output ramp, which the moments do not, so neither calculator is judged here. The OpenSTA side of release 3 judges them against ngspice on whole paths.

| length (um) | Elmore, pin to pin (ps) | D2M, pin to pin (ps) | arnoldi rise (ps) | arnoldi fall (ps) | dmp_ceff_elmore rise (ps) | dmp_ceff_elmore fall (ps) | wire C read by OpenSTA (fF) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 250 | 3.973 | 3.016 | 3.942 | 3.936 | 3.953 | 3.949 | 174.155 |
| 500 | 15.850 | 12.030 | 15.680 | 15.608 | 15.632 | 15.580 | 348.310 |
| 1000 | 63.313 | 48.055 | 65.230 | 64.884 | 60.644 | 59.888 | 696.620 |
| 2000 | 253.078 | 192.088 | 272.397 | 268.124 | 224.626 | 222.301 | 1393.240 |

## 8 Release 2 figures

The values below were printed by `signoff run signoff/abric.toml` in .ci/run on a clean clone of commit 8e5c4bb on 2026-12-19, held to two cores, and read from its report.json and the step deck's log in signoff's run folder. The AC values are the same to every printed digit as in the same run on commits d34f86a, 51e3429 and 22a0358, and every value of the table is the same to the digits shown in the run on commit c7c622f of section 7. The rows hold on the playback case at corner tt, the step rows at 1 mm in 16 segments.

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

## 9 Fits of the default cross-section

Both fits below are from `abric run` with the code of commit c051dae. The full fit report of the default case is doc/fit_shielded.md.

| case | filaments | order | pole 1, p / 2 pi | pole 2, p / 2 pi | share of the in-band fall of L, pole 1 | worst fit-point error, R and L |
|---|---:|---:|---:|---:|---:|---|
| shielded | 480 | 2 | 388.3 GHz | 2423 GHz | 96.2 % | 0.017 % of the rise, 0.147 % of the fall |
| shielded_playback | 48 | 2 | 389.7 GHz | 1594 GHz | 92.8 % | 0.009 % of the rise, 0.081 % of the fall |

Both poles lie above the band, so the in-band dispersion is the low-frequency side of two sections, as the FastHenry run of the Abric architecture (section 4.1) led it to expect, with the bulk of the fall of L above 300 GHz. No root was removed and no section was transformed in either fit. The two cases differ in L_inf (429.83 and 439.51 pH/mm), which is why a fit is played back only against the mesh it was fitted on.

## 10 Tests against second computations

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
| the path deck's figures | the three figures computed again from the deck's printed values at 500 um, with the kit's TT card and the prepared kit netlists; the ladder's arrival and source-to-GCLK delay at both edges against the path bench's own session of the same ladder, driver and ICG with the kit's TT card and the deck's half period, which measures the second clock cycle where the deck measures the first | 1e-6, 0.25 ps | path_deck_against_the_path_bench_session |
| the path deck's figure lines | made-up measurements just past each bound on either side of the filament netlist's value (2 ps floor on 30 ps, 5 % of 100 ps, 10 % of 100 ps) and one just inside, the worse edge first and second, and a missing, zero, untriggered or unsettled value, which must print no figure | 1e-5 | path_figures_just_past_each_limit_and_the_worst_edge, path_figures_missing_unsettled_or_garbled_print_nothing |
| the step deck's ratios | the ratios computed again from the deck's printed delays and slews at 250 um, where the 2 ps bound applies, and the ladder's delay against the delay deck's at the same length | 1e-6, 0.01 ps | step_deck_figures_against_a_second_computation |
| SPEF totals | 250 um of the default spine, 45.380875 Ohm and 174.15495 fF by hand, and the loop R of DR-2 in place of the signal's own; a ladder 2e-9 off either total fails and 5e-10 off passes | 1e-9 | totals_by_hand, ladder_off_its_totals_is_refused |
| SPEF elements | the SPEF of a 4-segment, 250 um ladder read back by a nom reader in the test, against every element of the written RC ladder at len = 250 um, resistor by resistor and node by node | 1e-9 | spef_of_a_short_ladder_is_the_spice_ladder |
| Elmore delay and m2 | a two-segment ladder with 25 Ohm and 5 fF by hand (6.125 ps, 32.515625e-24 s^2, D2M 4.560281 ps); a lumped RC gives D2M = ln 2 RC; 16 pi segments give RC / 2 and 5 (RC)^2 / 24 of a distributed line | 1e-12, 1e-6, 1e-3 | two_segments_with_driver_and_load_by_hand, one_lumped_pole_gives_ln2_tau, distributed_line_tends_to_rc_over_two |
| Elmore delay of the moments deck | 25 Ohm x 179.15495 fF + 45.380875 Ohm x (174.15495 / 2 + 5) fF at 250 um, by hand | 1e-9 | elmore_of_the_deck_by_hand |
| ngspice delay of the moments deck | the RC delay of decks/ladder_delay.sp at the four lengths, a second simulation of the same ladder and drive; Elmore above and D2M below Elmore at every length | 1e-6 | moments_deck_against_the_delay_deck |
| OpenSTA's wire delay | the Elmore delay of the same 1 mm ladder into the CLK pin, by hand as R C / 2 + R C_pin, against dmp_ceff_elmore; the SPEF with R or with C doubled falls outside the bound | 30 % | opensta_wire_delay_near_the_elmore_delay |
| OpenSTA's wire capacitance | the SPEF's total, on every run; values 1e-6 inside and just past the bound, and 1000 times the total | 1e-6 | capacitance_just_inside_and_just_past_the_tolerance, opensta_passes_the_written_spef_and_fails_damaged_ones |
| the segment count | raw values 2.5, 4.1, 15.9 and 16.1 give 4, 5, 16 and 16, and the rule at one point by hand | exact | segment_count_on_both_sides_of_each_bound, segment_count_from_the_rule |
| the weighting | the first pass of step 1 at order 1 and the residue fit of one pole, against the normal equations with the reactance rows, on data that one pole cannot match, where weighting on inductance differs by over 1 % | 1e-9 | first_step_is_weighted_on_inductive_reactance, residues_are_weighted_on_inductive_reactance |
