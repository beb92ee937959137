# Abric clock-cell Liberty

## 1 Design

Abric characterises the clock cells of its paths in ngspice and writes one Liberty a kit corner, lib/abric_asap7_tt.lib, lib/abric_asap7_ss.lib and lib/abric_asap7_ff.lib. Every value comes from Abric's own runs of the kit's cell netlists (the .sp files, with their parasitic children) and the kit's own model card of the corner at the corner's supply and temperature. The kit's Liberty supplies only the index grids, and the kit's values serve as the first guess of a constraint search and as the estimate of how long a transient must settle. No table value is copied from it.

The library holds the cells below, every cell of the clock paths and the two buffers that drive them.

| cell | group | arcs | constraints |
|---|---|---|---|
| BUFx24_ASAP7_75t_R, BUFx4_ASAP7_75t_R | function A | A to Y, positive_unate | none |
| INVx1_ASAP7_75t_R | function !A | A to Y, negative_unate | none |
| NAND2xp5_ASAP7_75t_R | function !(A * B) | A to Y with B = 1, B to Y with A = 1 | none |
| ICGx2_ASAP7_75t_R | clock_gating_integrated_cell latch_posedge_precontrol, statetable, state_function CLK & IQ | CLK to GCLK, rise and fall, when ENA + SE, at the slowest of the three enabling states | ENA and SE setup_rising and hold_rising, rise_constraint and fall_constraint; CLK min_pulse_width, high and low |
| DFFHQNx2_ASAP7_75t_R | ff (IQN,IQNN), clocked_on CLK, next_state !D; function of QN IQN | CLK to QN, rising_edge, non_unate, both QN edges | D setup_rising and hold_rising, rise_constraint and fall_constraint; CLK min_pulse_width, high and low |
| DFFLQNx3_ASAP7_75t_R | ff (IQN,IQNN), clocked_on !CLK, next_state !D; function of QN IQN | CLK to QN, falling_edge, non_unate, both QN edges | D setup_falling and hold_falling, rise_constraint and fall_constraint; CLK min_pulse_width, high and low |
| DHLx1_ASAP7_75t_L | latch (IQ,IQN), enable CLK, data_in D; function of Q IQ | CLK to Q, rising_edge, non_unate, both Q edges; D to Q, combinational, positive_unate, with CLK high | D setup_falling and hold_falling, rise_constraint and fall_constraint; CLK min_pulse_width, high |
| SDFHx1_ASAP7_75t_SL | ff (IQN,IQNN), clocked_on CLK, next_state (!D * !SE) + (!D * !SI) + (SE * !SI); function of QN IQN | CLK to QN, rising_edge, non_unate, both QN edges, at the slowest of four side states | D (when !SE), SE (when (D * !SI) + (!D * SI)) and SI (when SE) setup_rising and hold_rising, rise_constraint and fall_constraint; CLK min_pulse_width, high and low |

`abric liberty` characterises every cell at every corner of signoff/abric.limits.toml on all cores and writes lib/. `abric liberty --cell NAME` characterises one cell and keeps the others as lib/ holds them. `abric liberty --sample` writes the CI sample of section 6 into build/lib/, and `abric liberty --prepare` writes the prepared netlists into build/liberty/cells/ and runs nothing. Each run prints a progress line per cell, corner and table, with the ngspice runs each table took, and a line as each cell and corner finishes with the count of those finished.

The library carries the kit's units (ps, fF, V, mA, kOhm, pW), delays at 50 % of the supply and transitions from 10 % to 90 %, the corner's voltage and temperature as nom_voltage, nom_temperature and operating_conditions, and a header that names the generator, the command and the commit. Cell areas are the SIZE of each MACRO in the kit's cell LEF.

## 2 Runs

Every run is one ngspice process in the folder of the rayon worker that runs it, build/runs/liberty/WORKER/, with a .spiceinit that sets one thread and loads the kit's OSDI model. The deck template is decks/liberty_arc.sp. Each deck names its corner's temperature, and the log reader stops on any "Doing analysis at TEMP" line that differs from it.

| setting | value | reason |
|---|---|---|
| solver | .options klu | as every deck of the project |
| integration | gear, 5 ps maximum step | the path bench's trapezoidal 3 ps step stopped with "Timestep too small" on NAND2xp5 at FF (5.6 ps, 0.405 fF) |
| chgtol, trtol | 1e-16 C, 0.15 | the parasitic nodes of the kit's netlists hold charges far below the default chgtol of 1e-14 C; with it, gear at 1 ps and trapezoidal integration at 2 ps stopped with "Timestep too small" in ICGx2's enable setup searches near the boundary at all three corners |
| abstol | 1 nA | the DC operating point of BUFx4 at TT failed at the default 1 pA; 1 nA moved no BUFx4 delay at SS by more than 0.03 ps |
| input | straight ramp, full duration = transition / 0.8 | the 10-90 % transition of the table's index |
| settling | 2 x the kit's delay plus transition at the point, at least 100 ps | a window too short makes a measurement miss, which fails the run |
| a run stopped on "Timestep too small" | run once more as NAME_sparse with ngspice's own sparse solver in place of KLU | KLU stopped at the start of a clock ramp in DFFHQNx2's hold search at SS (D falling at 40 ps, CLK at 20 ps); the sparse solver ran through with the same crossings within 0.01 ps, and so did KLU at a 2 ps or 2.5 ps maximum step, though not at 1 ps |

A run that aborts on the sparse solver too, or a measurement that does not trigger, leaves no value. The cell and corner are then left out of lib/, listed in lib/left_out.toml with the reason, and no table of it is written.

Three tests run the product's decks at the extreme points of INVx1's table at FF, BUFx24's at SS and ICGx2's CLK to GCLK table at TT, once at the product's settings and once with a 0.2 ps step, and hold every delay and transition within 0.25 ps or 0.1 %. The worst difference was 0.173 ps, on BUFx24's fall transition at 5 ps and 23.04 fF. In a comparison run on two of BUFx24's decks at TT (the 5 ps and 320 ps rows, seven loads each), these settings took 4.5 s and 10.3 s, against 13.6 s and 35.0 s for gear at 1 ps with trtol left at its default.

## 3 Delay and transition tables

An arc is run on the kit's index grid of that arc, read from the kit's Liberty of the corner. Each run drives the related input up and then down and measures cell_rise, cell_fall, rise_transition and fall_transition on the one transient. An arc with several side states allowed by its when (the ICG's ENA and SE) is run at each, and every value is the largest over the states, which is the slowest state at that point.

signoff's arcs check compares one point between grid points of each table with a fresh run, so points are added where bilinear interpolation misses. The centre of every cell of the grid is run and compared with the bilinear interpolation of the four corners, for all four tables. Where the worst miss exceeds 2 % of the run (or 0.8 ps, where that is larger), the mid-points of both of the cell's intervals are added to the index, the new grid points are run, and the new cells are checked in turn, for at most three rounds. The 0.8 ps floor stands to signoff's 2 ps as 2 % stands to its 5 %, and it keeps the small-load, fast-input corner of a table, where a 2 % miss is a tenth of a picosecond, from adding rows that no bound needs.

A flip-flop's arc is run from its capturing clock edge. Each point is one transient of three capturing edges a period apart, each held for the settling time and released for as long, with D moving by a 20 ps edge halfway between a release and the next capture. D starts at the level that takes QN low, so the first edge stores it from whatever state the DC solution gave, the second stores the other level and QN rises, and the third stores the first level again and QN falls. cell_rise and rise_transition are measured from the second edge, cell_fall and fall_transition from the third, each measurement starting after the release before its edge. DFFLQNx3 runs the same points with the clock turned over, so its edges are falling. D's edge ends at least 40 ps ahead of the 50 % point of every capture (at the 5 ps clock transition, where the settling time is at its least of 100 ps), more than any setup of the written tables at a 20 ps D transition.

The latch's CLK to Q arc is run the same way, the latch opening on each rising edge with D moved while CLK was low. Its D to Q arc is a combinational run with CLK held high. SDFHx1's CLK to QN arc is run at four side states, D captured with SE low and SI at either level, and SI captured with SE high and D at either level, and each value is the largest over the four. The data pin of each state is the one input that the state leaves free.

Pin capacitance is the charge that the input's source delivers over a 20 ps edge and the settling after it, divided by the supply, with the output on the smallest load of its table. The rising edge gives rise_capacitance, the falling edge fall_capacitance, and capacitance is the larger. A flip-flop's CLK is measured with D low, and its D with CLK at its idle level (low for DFFHQNx2, high for DFFLQNx3), where D reaches the open master latch. SDFHx1's D, SE and SI are measured in the first side state of their checks with CLK low, and the latch's D with CLK high, where the latch is open.

## 4 Constraints and pulse widths

Setup, hold and pulse-width tables lie on the kit's seven-point axes (5 to 320 ps of constrained and related pin transition). The criterion follows what GCLK must do. Every search loads the cell's output with the smallest load of the kit's delay table of that output (1.44 fF on GCLK).

| table | data edge | GCLK must | criterion |
|---|---|---|---|
| ENA or SE setup_rising, rise_constraint | rising ahead of CLK | pulse | the least offset at which CLK to GCLK, from the later of the two input edges, is at most 10 % slower than at a wide offset |
| ENA or SE setup_rising, fall_constraint | falling ahead of CLK | stay low | the least offset at which GCLK stays below 10 % of the supply through the clock pulse |
| ENA or SE hold_rising, rise_constraint | rising after CLK | stay low | as above, the offset after the clock edge |
| ENA or SE hold_rising, fall_constraint | falling after CLK | keep its whole pulse | the least offset at which CLK to GCLK, from the CLK edge, is at most 10 % slower than at a wide offset, and GCLK crosses 90 % rising before CLK falls and does not fall back through 90 % before CLK's falling ramp |
| CLK min_pulse_width, rise_constraint | high pulse | pulse | the least high pulse at which GCLK reaches 90 % of the supply |
| CLK min_pulse_width, fall_constraint | low pulse after ENA changed while CLK was high | follow the new ENA | the least low pulse after which GCLK reaches 90 % of the supply on the next high phase (ENA rising) or stays below 10 % through it (ENA falling), the larger of the two |

ENA is characterised with SE low (when !SE) and SE with ENA low (when !ENA), the only states in which each decides GCLK. The delay of a hold of a falling enable runs from the CLK edge, because GCLK follows CLK whichever edge comes later. The high pulse width is taken with ENA high and SE low, and the low one with SE low. The low pulse was first searched as the least pulse at which GCLK returned low with ENA held high, and signoff's arcs check found the cell still failing 2 ps above that value at all three corners, starting from CLK high, ENA high and GCLK low. It now asks, as signoff does, that the latch take the new level during the low pulse. The high pulse width holds at that load alone. With 2.88 fF on GCLK it fails this criterion with 20 ps edges at every corner.

The flip-flops' D tables and pulse widths take the criteria below, drawn here for DFFHQNx2. DFFLQNx3 runs the same cycles with the clock turned over.

| table | data edge | QN must | criterion |
|---|---|---|---|
| D setup, rise_constraint and fall_constraint | D takes the new level ahead of the capturing edge | take the inverse of the new level | the least offset at which QN crosses 50 % toward that level at most 10 % later than at a wide offset, measured from the later of the two input edges, and ends the window within 10 % of the swing from that rail |
| D hold, rise_constraint and fall_constraint | D leaves the captured level after the capturing edge (before it, for a negative hold) | take the inverse of the captured level | as above, with the delay measured from the capturing clock edge |
| CLK min_pulse_width, rise_constraint | a high pulse after D took its new level | store the new level | the least pulse after which QN ends the window within 10 % of the swing from the rail of the stored level, the larger over D rising and D falling |
| CLK min_pulse_width, fall_constraint | a low pulse after D took its new level while CLK was high | store the new level | as above |

Each flip-flop cycle first stores the level that its capture must change, so that QN switches at the measured edge. A hold's delay runs from the clock edge and not from the later edge, because QN follows the clock whichever edge comes later: with D leaving 10 ps after the clock, a delay measured from D would be 10 ps shorter than the clock's and pass however far QN was pushed out. Where the hold is negative the clock is the later edge, and the two readings agree.

The scan flip-flop's D, SE and SI tables take the flip-flop criteria above. QN's level follows from the kit's next_state at each side state, so SE rising takes QN high with D high and SI low, and low with D low and SI high. Each check's when names the states in which its pin decides the next state: D with SE low, SI with SE high, and SE with D and SI unequal. A unit test runs every state of the other inputs through the function and fails when a when allows a state in which the pin cannot change the next state, or leaves one out. Each of these checks has two side states. Both are searched at three probe points of the table's diagonal (the first, middle and last points), and the whole table is run at the state that is the slowest at all three, where a state within the search's 1 ps of the slowest counts as the slowest. Where no state is, every state is run over the whole table and each value is the largest. The high and low pulse widths store D with SE and SI low.

The latch is open while CLK is high, so its D tables are taken to the falling clock edge, where it closes. Its criteria follow what Q must do.

| table | data edge | Q must | criterion |
|---|---|---|---|
| D setup_falling, rise_constraint and fall_constraint | D takes the new level ahead of the closing edge | follow D and keep the new level | the least offset at which Q crosses 50 % toward the new level at most 10 % later than at a wide offset, measured from the D edge, and ends the window within 10 % of the swing from that rail |
| D hold_falling, rise_constraint and fall_constraint | D leaves the stored level after the closing edge (before it, for a negative hold) | keep the stored level | the least offset at which Q stays within 10 % of the swing from the stored rail through the window |
| CLK min_pulse_width, rise_constraint | a high pulse after D took its new level while CLK was low | take the new level | the least pulse after which Q ends the window within 10 % of the swing from the rail of the new level, the larger over D rising and D falling |

Each latch cycle first opens the latch on the old level of D. A setup's delay runs from the D edge, because Q follows D while the latch is open. Measured from the clock, the delay is negative and tracks the D edge (the review's probe gave -177 ps to -7 ps at offsets of 200 ps to 30 ps, with D to Q at 22.8 ps), so a push-out of clock to Q would be met at any offset. A unit test holds the search to that curve. The kit writes the pulse width in two groups, when D and when !D, and Abric writes one, the larger over both levels.

One ngspice process runs a reference cycle at a wide offset and ten cycles at ten offsets, each as a transient of its own from the DC state, with the clock low and the data pin at its first level. The cycles were first run back to back in one transient, each ending with a restore edge that put the data pin back before the next. That carried history from cycle to cycle: on ICGx2 at TT (20 ps, 20 ps, 1.44 fF) an enable restored about 130 ps before the next data edge moved the disabling setup from 34.7 ps in a cycle of its own to 33.6 ps, and the enabling setup from 44.6 ps to 44.0 ps, on the optimistic side both times. The first run spans the kit's value plus and minus a quarter of both ramps (at least 15 ps and at most 45 ps). A run where every offset passes or none does moves the span down or up and doubles it. Once the boundary lies between two offsets, the next run puts ten offsets between them, and the search stops when the passing and failing offsets are within 1 ps. The written value is the passing one. A boundary inside the first span takes two runs.

## 5 Left-out cells

A cell and corner that misses is left out of lib/ and listed by name in lib/left_out.toml with its measured error and the run that measured it. signoff/pending lists each as abric:liberty:CELL/CORNER/present, and a test holds the two lists to each other. `abric liberty` still characterises a listed cell, into lib/held/, writes signoff/held.toml (outside CI) for the held cells at every corner, runs signoff's liberty, logic, arcs and reference checks on it, and writes each cell's worst arcs error to lib/held/report.toml and lib/left_out.toml. A cell that passes returns to lib/, and once nothing is listed lib/held/ and signoff/held.toml are removed. A test fails when a listed cell has no held Liberty or its listed error differs from the held report. The CI sample and the path bench read the same list.

## 6 CI sample

CI writes a fixed sample afresh with `abric liberty --sample` into build/lib/: every group of BUFx24_ASAP7_75t_R, the CLK to GCLK tables of ICGx2_ASAP7_75t_R and the CLK to QN tables of DFFHQNx2_ASAP7_75t_R at the three corners, and ICGx2's ENA setup_rising rise_constraint at TT. Each sampled arc runs on the grid of the committed table, added points included, and checks no mid-point, so the sample judges the values and not the choice of points, which the unit tests of the rule cover. Every other group is read from lib/ and written again unchanged, which each file's header states. The reader refuses a library that holds a cell, a pin of a cell, a timing group of the same related pin, timing type and when, or a table of a timing group twice, naming the file and both lines, because OpenSTA and Yosys read such a file without a word, and the writer refuses to write one, so a duplicate in lib/ stops the sample before any run. signoff's [[rebuilt]] entry holds build/lib/ to lib/ at 1 % or 0.5 ps, so it judges the sample, while signoff's liberty, logic, arcs and reference checks judge every cell of lib/.

The planted fault long_clock_inverter (tests/faults/long_clock_inverter.patch) doubles the gate length of M0 in DFFHQNx2's prepared netlist. In the kit's netlist M0 is the NMOS of the clock inverter: its gate is on CLK, beside the gate of the PMOS M13, and its other terminal drives the inverted clock net with M13's. signoff's [[fault]] entry applies the patch to a copy of the project, writes DFFHQNx2's sampled CLK to QN tables at TT afresh there with `abric liberty --sample --cell DFFHQNx2_ASAP7_75t_R --corner tt`, which takes every other group from lib/, and must fail the rebuilt check, on DFFHQNx2's CLK to QN values at TT alone. The fault's build wrote the whole sample until the latch and scan flip-flop tests took CI near its 60 minutes. The groups that it no longer writes are written by clean code in CI's own sample, and the patch cannot move them. On a copy of the tree of commit e0360fa with the patch applied, that command ran 49 ngspice runs in 20 s on six cores and wrote 28 lines of DFFHQNx2's TT tables that differ from lib/, and none at SS or FF. In signoff's faults check on the tree of commit 839569a (six cores, outside CI) it did, first on lib/abric_asap7_ff.lib, where DFFHQNx2's cell_rise and cell_fall at one entry went from 40.5123 to 42.8247 ps and from 41.8149 to 44.3037 ps. Test the_long_clock_inverter_moves_clock_to_qn_past_the_rebuilt_bound gives the same at TT, 20 ps and 1.44 fF: 61.018 ps in lib/ and in the clean netlist, 64.836 ps in the patched one, against a bound of 0.610 ps.

## 7 Results

lib/ holds five runs. BUFx24, BUFx4, INVx1 and NAND2xp5 were written by `abric liberty` on the tree of commit 3be3e2b, whose file headers say that the tree had changes not committed when they were written; those were this datasheet and a rewrite of the deck writer's repeated lines that leaves every deck as it was, made while the run went on. DFFHQNx2 and DFFLQNx3 were written by `abric liberty --cell DFFHQNx2_ASAP7_75t_R --cell DFFLQNx3_ASAP7_75t_R` at commit eecd955, the run that section 8 times, and every other cell was taken unchanged from lib/. In that run one hold search of DFFHQNx2 at SS stopped on "Timestep too small" under KLU (D falling at 40 ps, CLK at 20 ps), so DFFHQNx2 at SS was left out and listed, as section 5 says. A run that stops so is now run once more on ngspice's own sparse solver (section 2), and `abric liberty --cell DFFHQNx2_ASAP7_75t_R --corner ss` at commit b461a37 characterised it again into lib/held/. The held signoff run passed it (worst arcs error -0.87 %), so it returned to lib/abric_asap7_ss.lib, lib/left_out.toml lists no cell, and lib/held/ was removed. In that run the same search point stopped under KLU again and ran through on the sparse solver. No arc table gained points except those of INVx1 and NAND2xp5, where the mid-points of the smallest loads and fastest inputs missed by more than 2 % and 0.8 ps. DHLx1_ASAP7_75t_L was written by `abric liberty --cell DHLx1_ASAP7_75t_L` at commit 8d1cf1b (1,803 ngspice runs in 1,135 s of wall time on eight cores), and SDFHx1_ASAP7_75t_SL by `abric liberty --cell SDFHx1_ASAP7_75t_SL` at commit fba95aa (5,568 runs in 5,259 s), each taking every other cell unchanged from the file it replaced. The code of the two commits differs only in the rule that picks a check's side state (section 4), which the latch, with one side state a check, does not use. Both ran while other jobs shared the eight cores, so their times are long. Neither left a cell out, and no table of either gained points. ICGx2_ASAP7_75t_R was written by `abric liberty --cell ICGx2_ASAP7_75t_R` at commit f4e9701 (3,404 ngspice runs in 951 s of wall time on eight cores), taking every other cell unchanged from the file it replaced. Against the files it replaced, its ENA and SE hold_rising fall_constraint tables changed at the three corners, and every other table of the cell came out the same to every printed digit.

signoff's liberty, logic, arcs and reference checks judged the lib/ of commit e1424a1, which holds all nine cells, in `signoff run signoff/abric.toml --only liberty,logic,arcs,reference` in the worktree of the SDFHx1 run, and every item passed: 93 liberty, 27 logic, 438 arcs and 3 reference items. The table below gives, per cell and corner, the arcs items of delay and slew that it printed (a grid point and a point between grid points of each table), the worst of their errors (table against ngspice, signed, against the slowest side state that ngspice gave), and the median error of the delay and slew tables against the kit's tables of that corner, from signoff's models/reference.CORNER.csv. The ICG's median covers the 98 entries that signoff matched to the kit's unconditional arc. The rows of the seven cells of steps 1 and 2 are those of the run on commit e1149d8 to every printed digit.

| cell | corner | arcs items | worst arcs error | at | kit median |
|---|---|---|---|---|---|
| BUFx24_ASAP7_75t_R | tt | 8 | +0.97 % | slew/A-Y/rise/between | 1.79 % |
| BUFx24_ASAP7_75t_R | ss | 8 | -0.88 % | delay/A-Y/fall/between | 3.63 % |
| BUFx24_ASAP7_75t_R | ff | 8 | +1.13 % | slew/A-Y/rise/between | 0.81 % |
| BUFx4_ASAP7_75t_R | tt | 8 | -0.73 % | slew/A-Y/rise | 2.92 % |
| BUFx4_ASAP7_75t_R | ss | 8 | +0.36 % | slew/A-Y/fall | 4.29 % |
| BUFx4_ASAP7_75t_R | ff | 8 | -0.64 % | delay/A-Y/fall/between | 1.82 % |
| INVx1_ASAP7_75t_R | tt | 8 | +0.21 % | slew/A-Y/rise | 2.77 % |
| INVx1_ASAP7_75t_R | ss | 8 | -1.33 % | slew/A-Y/rise/between | 3.59 % |
| INVx1_ASAP7_75t_R | ff | 8 | +0.25 % | slew/A-Y/rise/between | 2.44 % |
| NAND2xp5_ASAP7_75t_R | tt | 16 | -0.45 % | slew/B-Y/fall | 3.02 % |
| NAND2xp5_ASAP7_75t_R | ss | 16 | -0.76 % | delay/A-Y/rise/between | 3.54 % |
| NAND2xp5_ASAP7_75t_R | ff | 16 | -1.71 % | delay/A-Y/rise/between | 2.48 % |
| ICGx2_ASAP7_75t_R | tt | 8 | -0.80 % | delay/CLK-GCLK@ENA+SE/rise/between | 3.66 % |
| ICGx2_ASAP7_75t_R | ss | 8 | -0.43 % | delay/CLK-GCLK@ENA+SE/rise/between | 6.32 % |
| ICGx2_ASAP7_75t_R | ff | 8 | -1.11 % | delay/CLK-GCLK@ENA+SE/fall/between | 2.19 % |
| DFFHQNx2_ASAP7_75t_R | tt | 8 | -0.80 % | delay/CLK-QN/fall/between | 4.18 % |
| DFFHQNx2_ASAP7_75t_R | ss | 8 | -0.87 % | slew/CLK-QN/rise/between | 6.47 % |
| DFFHQNx2_ASAP7_75t_R | ff | 8 | -0.77 % | delay/CLK-QN/fall/between | 2.72 % |
| DFFLQNx3_ASAP7_75t_R | tt | 8 | -1.01 % | delay/CLK-QN/rise/between | 4.08 % |
| DFFLQNx3_ASAP7_75t_R | ss | 8 | -0.79 % | slew/CLK-QN/rise | 6.29 % |
| DFFLQNx3_ASAP7_75t_R | ff | 8 | -0.94 % | delay/CLK-QN/fall/between | 2.64 % |
| DHLx1_ASAP7_75t_L | tt | 16 | -1.08 % | delay/CLK-Q/fall/between | 2.80 % |
| DHLx1_ASAP7_75t_L | ss | 16 | -0.75 % | delay/CLK-Q/rise/between | 4.53 % |
| DHLx1_ASAP7_75t_L | ff | 16 | -1.65 % | delay/D-Q/rise/between | 1.61 % |
| SDFHx1_ASAP7_75t_SL | tt | 8 | -0.78 % | delay/CLK-QN/fall/between | 2.69 % |
| SDFHx1_ASAP7_75t_SL | ss | 8 | -0.72 % | delay/CLK-QN/fall/between | 4.10 % |
| SDFHx1_ASAP7_75t_SL | ff | 8 | -0.94 % | delay/CLK-QN/fall/between | 1.73 % |

signoff's medians over every delay and slew of a corner were 2.98 % at TT, 4.23 % at SS and 2.15 % at FF, against the bound of 25 % for plain netlists. Its notes put the constraints 14.6 % (TT), 12.8 % (SS) and 16.6 % (FF) from the kit's at the median, which it does not judge, and say that it could not simulate ICGx2's high pulse width, because no allowed input sequence shows it. It simulated every setup, hold and pulse width of the two flip-flops, the latch and the scan flip-flop at one grid point, each scan check under its when, found the cell working at each and disturbed 30 % short of it, and measured their pin capacitances within its factor. The worst arcs error of any cell is -1.71 %, on NAND2xp5's A to Y delay between grid points at FF, and of the latch and scan flip-flop -1.65 %, on DHLx1's D to Q rise delay between grid points at FF.

The ICG's constraints beside the kit's are given below at three points of the diagonal of each table (constrained and related pin transition equal), in ps. They are reported and not gated. Abric's holds of a rising enable (rise_constraint) come out 12 to 61 ps more negative than the kit's, and its holds of a falling enable (fall_constraint), which GCLK's delay bounds, 2.3 to 8.6 ps more negative. Abric's setups lie within 3.5 ps of the kit's at 20 ps and grow faster with the transitions. The kit's pulse widths follow the transition above 40 ps, the width of the ramp itself, where Abric's search finds the pulse that the latch and GCLK need.

Corner TT:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 28.32 | 34.53 | 50.01 | 80.57 | 78.58 | 321.05 |
| CLK min_pulse_width rise_constraint | 19.69 | 20.75 | 34.86 | 80.57 | 59.37 | 321.05 |
| ENA hold_rising fall_constraint | -25.52 | -20.22 | -38.32 | -34.23 | -65.18 | -56.54 |
| ENA hold_rising rise_constraint | -37.13 | -21.59 | -64.36 | -39.36 | -119.09 | -71.42 |
| ENA setup_rising fall_constraint | 34.76 | 35.52 | 46.86 | 47.31 | 75.26 | 76.63 |
| ENA setup_rising rise_constraint | 44.60 | 42.63 | 71.84 | 64.11 | 131.74 | 118.56 |
| SE hold_rising fall_constraint | -25.51 | -23.23 | -35.55 | -29.64 | -58.54 | -49.90 |
| SE hold_rising rise_constraint | -37.66 | -21.57 | -65.86 | -43.59 | -122.94 | -74.23 |
| SE setup_rising fall_constraint | 34.80 | 34.34 | 44.48 | 46.75 | 68.42 | 71.60 |
| SE setup_rising rise_constraint | 45.39 | 46.14 | 73.46 | 65.74 | 135.57 | 122.39 |

Corner SS:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 39.07 | 48.62 | 63.14 | 80.57 | 92.55 | 321.05 |
| CLK min_pulse_width rise_constraint | 26.07 | 23.19 | 46.98 | 80.57 | 87.31 | 321.05 |
| ENA hold_rising fall_constraint | -35.81 | -33.23 | -48.37 | -40.64 | -73.74 | -65.11 |
| ENA hold_rising rise_constraint | -51.88 | -25.97 | -81.80 | -51.34 | -152.23 | -91.16 |
| ENA setup_rising fall_constraint | 51.60 | 49.03 | 62.60 | 62.15 | 89.42 | 89.87 |
| ENA setup_rising rise_constraint | 66.12 | 62.64 | 93.16 | 85.43 | 168.73 | 153.73 |
| SE hold_rising fall_constraint | -36.65 | -33.46 | -46.15 | -37.51 | -65.56 | -56.92 |
| SE hold_rising rise_constraint | -52.80 | -25.80 | -83.72 | -50.54 | -156.36 | -97.23 |
| SE setup_rising fall_constraint | 52.27 | 50.60 | 60.70 | 59.34 | 81.15 | 83.42 |
| SE setup_rising rise_constraint | 66.75 | 63.87 | 94.63 | 87.81 | 173.47 | 156.65 |

Corner FF:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 22.15 | 25.63 | 37.89 | 80.57 | 55.88 | 321.05 |
| CLK min_pulse_width rise_constraint | 15.15 | 20.75 | 25.26 | 80.57 | 37.54 | 321.05 |
| ENA hold_rising fall_constraint | -19.86 | -17.59 | -31.34 | -24.52 | -57.11 | -52.11 |
| ENA hold_rising rise_constraint | -28.55 | -15.98 | -49.83 | -32.11 | -85.12 | -50.12 |
| ENA setup_rising fall_constraint | 25.82 | 26.27 | 36.61 | 38.89 | 63.70 | 67.79 |
| ENA setup_rising rise_constraint | 33.03 | 30.45 | 54.89 | 51.70 | 97.52 | 89.79 |
| SE hold_rising fall_constraint | -19.45 | -13.85 | -28.39 | -22.48 | -50.53 | -43.71 |
| SE hold_rising rise_constraint | -29.19 | -17.52 | -51.71 | -31.26 | -88.86 | -55.67 |
| SE setup_rising fall_constraint | 25.50 | 25.34 | 33.97 | 34.43 | 57.02 | 61.11 |
| SE setup_rising rise_constraint | 33.73 | 34.49 | 56.91 | 53.73 | 101.88 | 94.15 |

The flip-flops' constraints beside the kit's are given below on the same diagonal points, in ps, reported and not gated. The kit's pulse width is the larger of its two groups (when D and when !D), because Abric writes one group for both levels of D. Abric's setups and holds lie within 4.7 ps of the kit's at 20 ps, within 3.2 ps at 80 ps and within 7.7 ps at 320 ps, the largest being DFFHQNx2's setup_rising fall_constraint at SS, 7.7 ps more negative than the kit's. Its pulse widths lie within 6.2 ps of the kit's at 20 ps. Above that the kit's pulse widths follow the width of the ramp itself, as for the ICG.

DFFHQNx2_ASAP7_75t_R, corner TT:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 28.21 | 28.08 | 49.00 | 80.57 | 88.19 | 321.05 |
| CLK min_pulse_width rise_constraint | 50.51 | 50.35 | 59.61 | 80.57 | 98.72 | 321.05 |
| D setup_rising fall_constraint | 1.54 | 3.21 | -4.19 | -1.92 | -16.80 | -11.80 |
| D setup_rising rise_constraint | 9.75 | 10.50 | 11.23 | 12.59 | 11.00 | 9.64 |
| D hold_rising fall_constraint | 12.43 | 15.61 | 21.54 | 22.90 | 43.77 | 36.95 |
| D hold_rising rise_constraint | -4.01 | -1.43 | -4.06 | -3.61 | -5.02 | -1.84 |

DFFLQNx3_ASAP7_75t_R, corner TT:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 58.97 | 57.95 | 71.73 | 80.57 | 121.63 | 321.05 |
| CLK min_pulse_width rise_constraint | 25.79 | 25.63 | 46.98 | 80.57 | 85.57 | 321.05 |
| D setup_falling fall_constraint | 9.99 | 9.84 | 9.49 | 10.85 | 6.28 | 5.83 |
| D setup_falling rise_constraint | -5.13 | -1.34 | -12.89 | -13.35 | -34.17 | -36.45 |
| D hold_falling fall_constraint | -4.06 | -4.21 | -3.10 | -0.83 | -0.47 | 1.80 |
| D hold_falling rise_constraint | 12.53 | 14.20 | 23.83 | 27.01 | 48.90 | 52.99 |

DFFHQNx2_ASAP7_75t_R, corner SS:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 40.74 | 41.07 | 62.64 | 80.57 | 104.38 | 321.05 |
| CLK min_pulse_width rise_constraint | 78.32 | 72.11 | 87.38 | 80.57 | 140.82 | 321.05 |
| D setup_rising fall_constraint | 4.14 | 4.30 | -5.27 | -3.90 | -31.43 | -23.71 |
| D setup_rising rise_constraint | 16.03 | 14.97 | 17.84 | 17.39 | 19.34 | 17.07 |
| D hold_rising fall_constraint | 18.57 | 18.12 | 31.43 | 30.07 | 72.59 | 65.78 |
| D hold_rising rise_constraint | -5.97 | -6.42 | -6.83 | -5.46 | -7.55 | -7.10 |

DFFLQNx3_ASAP7_75t_R, corner SS:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 94.55 | 89.85 | 96.44 | 93.15 | 148.85 | 321.05 |
| CLK min_pulse_width rise_constraint | 34.68 | 34.53 | 62.13 | 80.57 | 121.04 | 321.05 |
| D setup_falling fall_constraint | 14.88 | 14.43 | 14.52 | 14.97 | 8.27 | 9.64 |
| D setup_falling rise_constraint | -7.12 | -2.42 | -13.47 | -13.01 | -31.41 | -35.50 |
| D hold_falling fall_constraint | -5.58 | -5.73 | -3.51 | -0.33 | 2.08 | 2.53 |
| D hold_falling rise_constraint | 19.21 | 18.75 | 29.03 | 31.31 | 54.77 | 62.49 |

DFFHQNx2_ASAP7_75t_R, corner FF:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 21.21 | 23.19 | 36.88 | 80.57 | 68.98 | 321.05 |
| CLK min_pulse_width rise_constraint | 35.55 | 35.40 | 42.94 | 80.57 | 66.36 | 321.05 |
| D setup_rising fall_constraint | 0.81 | -0.25 | -3.80 | -2.43 | -8.67 | -2.76 |
| D setup_rising rise_constraint | 6.67 | 5.91 | 7.17 | 8.54 | 6.91 | 10.09 |
| D hold_rising fall_constraint | 9.74 | 9.29 | 16.80 | 16.35 | 29.31 | 27.04 |
| D hold_rising rise_constraint | -2.88 | 0.30 | -2.79 | 0.39 | -3.75 | -0.57 |

DFFLQNx3_ASAP7_75t_R, corner FF:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 42.92 | 44.45 | 55.06 | 80.57 | 94.30 | 321.05 |
| CLK min_pulse_width rise_constraint | 20.30 | 20.75 | 34.35 | 80.57 | 55.01 | 321.05 |
| D setup_falling fall_constraint | 6.82 | 6.67 | 6.50 | 6.95 | 6.04 | 9.22 |
| D setup_falling rise_constraint | -4.35 | -3.59 | -12.47 | -11.11 | -32.88 | -34.24 |
| D hold_falling fall_constraint | -2.81 | -0.23 | -2.09 | -0.72 | -2.73 | -1.37 |
| D hold_falling rise_constraint | 9.85 | 10.30 | 20.64 | 22.00 | 43.87 | 47.05 |

The latch's and the scan flip-flop's constraints beside the kit's are given below on the same diagonal points, in ps, reported and not gated. For the scan flip-flop the kit's value is the largest of its groups of that table (one with no when and two under whens), and for the latch's pulse width the larger of its two groups. Abric's setups lie within 7 ps of the kit's at these points, and its pulse widths, like the flip-flops', stay near the kit's at 20 ps and far below the kit's 80.57 ps and 321.05 ps at 80 and 320 ps.

DHLx1_ASAP7_75t_L, corner TT:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise_constraint | 21.51 | 20.75 | 32.83 | 80.57 | 46.28 | 321.05 |
| D setup_falling fall_constraint | 10.64 | 13.82 | 13.44 | 13.89 | 21.57 | 24.76 |
| D setup_falling rise_constraint | -1.73 | -2.18 | -8.01 | -6.65 | -25.30 | -31.20 |
| D hold_falling fall_constraint | -5.70 | -5.55 | -6.49 | -4.22 | -11.82 | -9.55 |
| D hold_falling rise_constraint | 4.70 | 5.46 | 12.23 | 15.41 | 33.26 | 41.90 |

DHLx1_ASAP7_75t_L, corner SS:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise_constraint | 28.50 | 28.08 | 44.45 | 80.57 | 71.60 | 321.05 |
| D setup_falling fall_constraint | 14.85 | 15.00 | 17.95 | 18.40 | 27.52 | 28.88 |
| D setup_falling rise_constraint | -1.97 | -2.73 | -7.00 | -7.45 | -20.82 | -26.73 |
| D hold_falling fall_constraint | -7.81 | -3.72 | -7.89 | -6.53 | -13.34 | -12.88 |
| D hold_falling rise_constraint | 6.25 | 10.04 | 13.86 | 18.86 | 31.85 | 39.58 |

DHLx1_ASAP7_75t_L, corner FF:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise_constraint | 16.66 | 20.75 | 24.25 | 80.57 | 27.94 | 321.05 |
| D setup_falling fall_constraint | 7.79 | 11.27 | 10.06 | 13.25 | 20.26 | 25.26 |
| D setup_falling rise_constraint | -1.79 | -1.33 | -7.68 | -9.05 | -27.03 | -30.21 |
| D hold_falling fall_constraint | -4.06 | -0.27 | -4.79 | -3.43 | -11.40 | -10.95 |
| D hold_falling rise_constraint | 4.07 | 4.52 | 11.34 | 15.43 | 35.46 | 40.46 |

SDFHx1_ASAP7_75t_SL, corner TT:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 21.81 | 23.19 | 32.83 | 80.57 | 64.61 | 321.05 |
| CLK min_pulse_width rise_constraint | 23.95 | 23.19 | 29.80 | 80.57 | 36.67 | 321.05 |
| D setup_rising fall_constraint | 10.68 | 9.32 | 8.76 | 10.12 | 10.96 | 15.96 |
| D setup_rising rise_constraint | 13.38 | 13.83 | 16.13 | 17.49 | 31.84 | 33.20 |
| D hold_rising fall_constraint | 4.11 | 6.38 | 9.61 | 10.06 | 18.51 | 17.15 |
| D hold_rising rise_constraint | -7.61 | -4.43 | -10.33 | -8.06 | -25.30 | -21.21 |
| SE setup_rising fall_constraint | 25.35 | 25.50 | 32.21 | 32.66 | 57.66 | 60.84 |
| SE setup_rising rise_constraint | 20.28 | 22.25 | 19.16 | 18.71 | 20.87 | 21.32 |
| SE hold_rising fall_constraint | 6.17 | 8.44 | 12.11 | 11.65 | 18.10 | 14.92 |
| SE hold_rising rise_constraint | -4.13 | -3.37 | -3.77 | 0.33 | -3.52 | -3.07 |
| SI setup_rising fall_constraint | 9.91 | 9.46 | 11.06 | 12.43 | 23.55 | 29.46 |
| SI setup_rising rise_constraint | 11.30 | 11.45 | 12.78 | 14.15 | 23.12 | 24.48 |
| SI hold_rising fall_constraint | 6.01 | 8.89 | 12.41 | 11.96 | 19.21 | 16.03 |
| SI hold_rising rise_constraint | -4.52 | -1.04 | -6.26 | -4.90 | -15.26 | -12.99 |

SDFHx1_ASAP7_75t_SL, corner SS:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 28.85 | 30.52 | 40.41 | 80.57 | 73.34 | 321.05 |
| CLK min_pulse_width rise_constraint | 33.41 | 32.96 | 40.92 | 80.57 | 55.88 | 321.05 |
| D setup_rising fall_constraint | 15.68 | 14.32 | 11.52 | 11.07 | 10.22 | 15.22 |
| D setup_rising rise_constraint | 19.68 | 20.75 | 21.61 | 22.97 | 37.85 | 39.22 |
| D hold_rising fall_constraint | 4.95 | 7.52 | 13.46 | 13.91 | 32.02 | 28.84 |
| D hold_rising rise_constraint | -9.14 | -6.26 | -11.90 | -9.63 | -27.42 | -24.24 |
| SE setup_rising fall_constraint | 35.92 | 34.86 | 41.89 | 43.25 | 65.78 | 72.60 |
| SE setup_rising rise_constraint | 28.40 | 26.13 | 27.12 | 23.93 | 25.30 | 23.02 |
| SE hold_rising fall_constraint | 7.80 | 8.25 | 17.08 | 14.80 | 34.19 | 26.46 |
| SE hold_rising rise_constraint | -5.45 | -4.39 | -4.47 | -4.01 | -7.37 | -4.19 |
| SI setup_rising fall_constraint | 14.52 | 14.68 | 13.44 | 14.80 | 20.93 | 25.93 |
| SI setup_rising rise_constraint | 16.59 | 17.05 | 17.65 | 19.92 | 29.12 | 31.39 |
| SI hold_rising fall_constraint | 7.74 | 10.62 | 17.35 | 15.98 | 34.89 | 30.80 |
| SI hold_rising rise_constraint | -5.55 | -2.37 | -7.48 | -5.21 | -17.86 | -15.59 |

SDFHx1_ASAP7_75t_SL, corner FF:

| table | Abric, 20 ps | kit, 20 ps | Abric, 80 ps | kit, 80 ps | Abric, 320 ps | kit, 320 ps |
|---|---|---|---|---|---|---|
| CLK min_pulse_width fall_constraint | 17.57 | 20.75 | 27.28 | 80.57 | 55.88 | 321.05 |
| CLK min_pulse_width rise_constraint | 18.78 | 20.75 | 23.74 | 80.57 | 26.19 | 321.05 |
| D setup_rising fall_constraint | 8.02 | 8.47 | 6.63 | 9.82 | 9.57 | 11.84 |
| D setup_rising rise_constraint | 10.86 | 11.31 | 14.52 | 14.98 | 31.75 | 32.21 |
| D hold_rising fall_constraint | 3.67 | 6.86 | 8.38 | 10.65 | 15.20 | 14.75 |
| D hold_rising rise_constraint | -6.50 | -3.62 | -9.88 | -7.61 | -27.02 | -24.75 |
| SE setup_rising fall_constraint | 19.79 | 19.94 | 27.46 | 30.64 | 51.19 | 56.19 |
| SE setup_rising rise_constraint | 15.85 | 18.12 | 15.47 | 16.84 | 28.48 | 23.48 |
| SE hold_rising fall_constraint | 5.31 | 8.49 | 9.87 | 11.24 | 11.56 | 10.19 |
| SE hold_rising rise_constraint | -3.27 | -2.51 | -2.33 | 0.85 | -1.52 | -1.07 |
| SI setup_rising fall_constraint | 7.89 | 7.74 | 10.31 | 13.49 | 24.84 | 27.11 |
| SI setup_rising rise_constraint | 8.79 | 9.24 | 10.59 | 12.86 | 22.15 | 23.52 |
| SI hold_rising fall_constraint | 5.02 | 7.90 | 9.70 | 11.06 | 13.80 | 11.53 |
| SI hold_rising rise_constraint | -3.84 | -1.27 | -5.67 | -6.12 | -14.26 | -11.99 |

The latch's searches took 1,293 ngspice runs for 609 constraint points over the three corners, 2.12 runs a point. The scan flip-flop's took 4,548 runs for 1,806 points, 2.52 runs a point, because each of its twelve D, SE and SI tables first searched both side states at three probe points. At every corner the probe found neither state within 1 ps of the slowest at all three points for SI's setup_rising and hold_rising rise_constraint, so those tables ran both states over the whole table. Every other table ran at one state, the same at the three corners: D with SI low or high, SE with D high and SI low for the setup and with D low and SI high for the hold, and SI with D high for the setup's fall_constraint and D low for the hold's.

The searches took 2,677 ngspice runs for 1,218 constraint points over the three corners, 2.20 runs a point. Every setup table took 2.00 runs a point. Holds took 2.00 to 2.82, where the kit's value lay outside the first span. The low pulse width takes two searches a point (ENA rising and falling), 5.6 runs. The flip-flops' searches took 2,800 ngspice runs for 1,260 constraint points over both cells and three corners, 2.22 runs a point: every setup and hold table 2.00 runs a point, and the pulse widths 5.33, because each point is two searches (storing D = 1 and D = 0).

## 8 Run time and CI

The step 1 run of section 7 took 45 min 24 s of wall time on eight cores and 321 min of CPU time (user and system), for 5,878 ngspice runs. ICGx2's eight setup and hold tables and two pulse-width tables at three corners took most of it, each table 3.7 to 9.1 minutes with the three corners side by side. The flip-flops' run at commit eecd955 took 3,011 s (50 min 11 s) of wall time on eight cores for 2,757 ngspice runs, its CPU time not taken; each D table took 1.5 to 10 minutes with the six cells and corners side by side. The SS run of DFFHQNx2 alone at commit b461a37 took 561 s for 553 runs. The latch's run at commit 8d1cf1b took 1,135 s of wall time for 1,803 ngspice runs, and the scan flip-flop's at commit fba95aa 5,259 s for 5,568 runs, each table 5 to 10 minutes with the three corners side by side. Both shared the eight cores with other jobs for most of their time, so their wall times are longer than the cells would take alone, and their CPU time was not taken. A run on one core was not made. Its time would be near the CPU time, because every run is one single-threaded ngspice process and the work splits into hundreds of runs.

A constraint search's transient ends 20 ps after the window of its cycle, where it first ran on to the start of the next cycle of the timeline, since nothing after the window is read. On eight ICGx2 search points at TT, one of each table, the shorter transients wrote the values of lib/ to every written digit, and `abric liberty --sample` on the tree of commit e1149d8 on eight cores wrote build/lib/ equal to lib/ line for line but the header, in 155 s of wall time and 19.5 min of CPU time for 833 ngspice runs. DFFHQNx2's CLK to QN tables took 60 to 106 s a corner of that.

The clean-clone run of .ci/run on commit 124d3e9, held to two cores with taskset and with an empty HOME, passed in 58 min 27 s (3,507 s) with SIGNOFF PASS. The table below gives where the time went, from the times that the run printed. Since the run on commit b6b1361 (51 min 52 s), the latch and scan flip-flop tests doubled tests/liberty.rs, signoff judges two more cells, the M8 case runs through `abric paths` in tests/cli.rs (181 s), and the path playback deck and its tests were added. An earlier run on commit 709f4e8, stopped in its faults check, had reached the end of its signoff checks at about 43 minutes with the test binaries run one after another (tests/liberty.rs alone took 10 min 46 s) and the fault writing DFFHQNx2's tables at all three corners, which, with the fault times of the run on b6b1361, puts it at about 62 minutes. Two changes brought the run under 60 minutes, with no test, gate, fault or corner dropped. make test now runs tests/liberty.rs beside the other test binaries, because a long single ngspice run in one binary left a core idle, and the long clock inverter fault writes DFFHQNx2's tables at TT alone (section 6).

| stage | time on 2 cores |
|---|---|
| release build, then the test build | 2 min 14 s, 1 min 13 s |
| tests/liberty.rs beside the other test binaries (tests/paths.rs 10 min 41 s, tests/cli.rs 3 min 1 s and tests/playback.rs 2 min 22 s of the others, each while tests/liberty.rs ran) | 18 min 35 s |
| models of the wire stages and `abric liberty --sample`, 833 ngspice runs in 7 min 27 s | about 8 min 30 s |
| `abric readers`, two designs on six Liberty files | under 30 s |
| signoff's checks and faults, of which arcs took 8 min 57 s, logic 8 min 17 s, spec 7 min 19 s and the five faults 19 min 44 s | the rest, about 28 min |

In that run signoff's rebuilt check found no entry of build/lib/ differing from lib/, its liberty, logic, arcs and reference checks passed 93, 27, 438 and 3 items, spec passed 21 items, every fault was caught, and signoff/pending held 1 brief: row of the runs, 4 brief: rows of later work and the three listed misses, and no row of an accuracy check.

The run was measured again and cut for the studies that follow release 3, with no gate, fault, corner, cell, test or listed miss dropped and no bound eased. The clean-clone run on commit d1d27c8 (commit fde97fb with the lock copied again) passed in 56 min 32 s (3,392 s), on two cores by taskset, with an empty HOME and other work on the machine's other six cores. The runs on commits 2a8c204 and 3dc7584 were made the same way with nothing else running. Every run passed with SIGNOFF PASS, all five faults caught. The machine is a virtual one whose speed follows its host's load: one transient of the path bench (the first point of the default case's session) took from 33 to 51 s on one core over the day, and the same Liberty sample took 452 s in the run on d1d27c8 and 664 s in the run on 2a8c204, so a stage can move by half between runs of the same work. The run on 3dc7584 is the run of this work, and its sample took 446 s. make test now prints each stage's time as it ends, and .ci/run adds them up against its own total.

| stage | d1d27c8 | 2a8c204 | 3dc7584 |
|---|---|---|---|
| build: release build from an empty cargo home, then the test build | 262 s | 214 s | 164 s |
| tests | 1,524 s | 1,172 s | 916 s |
| models, of which the Liberty sample (833 ngspice runs) | 452 s (439 s) | 664 s (657 s) | 446 s (439 s) |
| readers | 5 s | 6 s | 5 s |
| signoff's checks, side by side: logic, spec, arcs | 374 s: 321, 327, 374 s | 491 s: 402, 421, 492 s | 410 s: 364, 330, 408 s |
| signoff's five faults | 772 s | 443 s | 255 s |
| the whole run | 3,392 s (56 min 32 s) | 2,995 s (49 min 55 s) | 2,197 s (36 min 37 s) |

In the run on d1d27c8 tests/liberty.rs took 1,111 s beside the other binaries, which ran one after another: tests/paths.rs 532 s, tests/cli.rs 278 s, tests/playback.rs 166 s and the rest under 20 s each. The doc tests then took 85 s to run none. In the run on 3dc7584 tests/liberty.rs took 915 s, tests/paths.rs 701 s, and the other binaries 908 s one after another, of which tests/cli.rs 523 s and tests/playback.rs 169 s. The table below gives each test of over a minute by its CPU time, from a run of each binary at commit d1d27c8 alone on one core with one test thread. Together the four binaries took 2,302 s of one core.

| binary | test | CPU time |
|---|---|---|
| tests/liberty.rs, 1,384 s in all | every_scan_flip_flop_constraint_table_between_grid_points_against_a_fresh_search | 430 s |
| | every_rising_flip_flop_constraint_table_between_grid_points_against_a_fresh_search | 141 s |
| | every_gate_constraint_table_between_grid_points_against_a_fresh_search | 105 s |
| | the_long_clock_inverter_moves_clock_to_qn_past_the_rebuilt_bound | 87 s |
| tests/paths.rs, 617 s | step_on_paths_ss, step_on_paths_ff, step_on_paths_tt | 169, 153, 148 s |
| | session_path_against_a_fresh_kit_card_run | 74 s |
| | step_on_table_extremes | 69 s |
| tests/cli.rs, 182 s | paths_of_a_case_without_a_gated_list_runs_and_prints_the_list | 169 s |
| tests/playback.rs, 119 s | step_deck_figures_against_a_second_computation | 99 s |

Signoff runs the faults two at a time, each built in a copy of the project that holds its target/ and build/ folders. The times below come from the files of each fault in build/signoff/abric/faults/.

| fault | d1d27c8, build | d1d27c8, check | 3dc7584, build | 3dc7584, check |
|---|---|---|---|---|
| flipped_mutual | 82 s | 2 s | 74 s | 4 s |
| spef_x1000 | 88 s | 536 s | 78 s | 12 s |
| swapped_icg | 89 s | 494 s | 83 s | 15 s |
| dropped_residue, with `abric run` and `abric playback` of the playback case | 80 s | 2 s | 69 s | 2 s |
| long_clock_inverter, with DFFHQNx2's TT sample | 89 s | 1 s | 81 s | 1 s |

Most of the cut came from work done twice. The two path faults ran the whole path bench again in signoff's copy, 536 and 494 s side by side, which set most of the faults' 772 s, although neither changes the circuit: spef_x1000 changes only the SPEF and swapped_icg only which crossing is measured. A path session is now two decks, the transients with their waveforms stored and the measurements read back from them, and a session whose inputs are those recorded beside its log reads its transients again (path bench datasheet, section 1). Both faults then measure and time OpenSTA afresh on the clean run's transients, and take 12 and 15 s, while the clean run in signoff's spec check simulates every session. The test binaries ran in two groups with two test threads each, and their 2,302 s of CPU time (the table above) filled about four fifths of the two cores over the 1,439 s before the doc tests, which then took 85 s to run none. They now run in three groups with six, three and three test threads, so the two cores always have a runnable process, and Cargo.toml says the crate has no doc test. The release profile drops the crate-local ThinLTO pass. A rebuild of the crate then took 92 s of CPU time against 130 s, medians of three pairs on two cores, and `abric run`, `abric bench shielded` and `abric bench two-wire` ran no slower. Each fault's build pays that rebuild. Test threads and the sample prepare the same netlists side by side, so every prepared netlist, the merged card and each .spiceinit are now written whole and renamed into place.

The rest was looked at and kept. The M8 case in tests/cli.rs runs one length already. The step tests hold the chosen method and step at both path lengths of the default case, at three corners and for both wire models. The constraint searches between grid points and the sample run points that nothing else runs. No test runs the sample's or the bench's decks, but for the two product decks of the buffer step test, which are 2 of the sample's 833 runs. The faults' builds write little besides what their faults can move: dropped_residue's `abric run` also writes the playback case's SPEF and moments, in about 3 s.

## 9 Tests

Each kind of figure that signoff does not simulate again is held to a second simulation or a hand calculation in tests/liberty.rs, and each rule has unit tests in src/liberty/. The tests below run in CI under `cargo test`.

| test | what it runs | holds |
|---|---|---|
| buffer_delay_and_transition_at_a_grid_point_against_a_second_simulation | BUFx4 at TT, 20 ps and 23.04 fF, in a deck of the test's own (gear at 0.25 ps) | cell_rise and rise_transition within 0.5 ps of lib/ |
| inverter_capacitance_against_a_current_integral | INVx1's A at TT, the charge over a 20 ps edge each way in the test's own deck | rise and fall capacitance within 2 % |
| enable_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short | ICGx2's ENA setup at TT, 20 ps and 20 ps, both edges, one cycle each in the test's own deck | ENA rising: a whole GCLK pulse at the written value, none or a late one 30 % short; ENA falling: GCLK under 10 % of the supply at it, and over 30 % short |
| enable_setup_push_out_at_the_written_value_in_a_lone_cycle | the same point, ENA rising | GCLK's delay from the later edge within 10 % of a wide offset's at the written value |
| enable_hold_fall_at_tt_plus_2_ps_keeps_clock_to_gclk_within_10_percent, the same at SS and FF, and scan_enable_hold_fall_at_tt_plus_2_ps_keeps_clock_to_gclk_within_10_percent, the same at SS and FF | ICGx2's ENA (SE low) and SE (ENA low) hold_rising fall_constraint at TT, SS and FF, 20 ps on both pins, 1.44 fF on GCLK, a lone cycle from the DC state in the test's own deck (the Liberty runs' options, gear at 5 ps), the pin falling at lib/'s value + 2 ps and at a wide offset | CLK to GCLK, 50 % to 50 % rising, within 10 % of its wide value |
| every_gate_constraint_table_between_grid_points_against_a_fresh_search | the product's search at 60 ps and 30 ps of each of the eight ENA and SE tables at TT | the bilinear value within 5 % or 2 ps of the search |
| step_at_the_inverter_table_extremes_at_ff, step_at_the_buffer_table_extremes_at_ss, step_at_the_gate_table_extremes_at_tt | the product's decks at the extreme points of each table, at the product's step and at 0.2 ps | every quantity within 0.25 ps or 0.1 % |
| rising_flip_flop_clock_to_qn_at_a_grid_point_against_a_second_simulation, falling_flip_flop_clock_to_qn_at_a_grid_point_against_a_second_simulation | DFFHQNx2 at TT, 20 ps and 2.88 fF, rising CLK, and DFFLQNx3 at TT, 40 ps and 5.76 fF, falling CLK, each storing 1, 0 and 1 in the test's own deck | cell_rise and cell_fall within 0.5 ps of lib/, so a swapped clock edge or QN edge fails |
| rising_flip_flop_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short, and the same for the hold and for the falling flip-flop | D's setup and hold of DFFHQNx2 and DFFLQNx3 at TT, 20 ps and 20 ps, both D edges, one capture each in the test's own deck | at the written value QN takes the captured level within 10 % of its wide delay and ends there; 30 % short of it, moved toward the failing side whatever the sign, QN misses the level or is later than that. DFFHQNx2's setup misses by 0.02 % at the written 9.75 ps (D rising) and stands as a listed miss (miss:flop_setup_push_out); its companion rising_flip_flop_setup_at_a_grid_point_holds_within_the_step_bound_and_not_30_percent_short allows the step tests' 0.25 ps and passes |
| rising_flip_flop_pulse_widths_at_a_grid_point_store_at_the_written_value_and_not_30_percent_short | DFFHQNx2's CLK high and low pulse at TT, 20 ps, storing D = 1 and D = 0 | both levels stored at the written width, and at least one missed at 70 % of it |
| every_rising_flip_flop_constraint_table_between_grid_points_against_a_fresh_search | the product's search at 60 ps and 30 ps of DFFHQNx2's four D tables at TT, and at 240 ps (the last interval) of both pulse-width tables | the interpolated value within 5 % or 2 ps of the search |
| step_at_the_flip_flop_table_extremes_at_tt | DFFHQNx2's CLK to QN decks at 5 ps and 1.44 fF and at 320 ps and 92.16 fF | every quantity within 0.25 ps or 0.1 % of a 0.2 ps step; the fall transition at 5 ps and 1.44 fF parts by 0.258 ps and stands as a listed miss (miss:flop_step_extremes), the other seven quantities within 0.14 ps |
| the_long_clock_inverter_moves_clock_to_qn_past_the_rebuilt_bound | a copy of the sources with tests/faults/long_clock_inverter.patch applied and built, its prepared DFFHQNx2 netlist, and the clean one, at TT, 20 ps and 1.44 fF | the clean run within the rebuilt bound (1 % or 0.5 ps) of lib/ and the patched one past it |
| a_flip_flop_that_never_captures_is_left_out_and_listed_with_no_table | `abric liberty --cell DFFHQNx2_ASAP7_75t_R` at TT on a copy of the kit's netlist whose D pin is cut from the cell and held at VSS inside | the cell listed with its reason, absent from the written library, and no held library |
| latch_data_to_q_with_the_clock_high_at_a_grid_point_against_a_second_simulation | DHLx1's D to Q at TT with CLK held high, 40 ps and 1.44 fF, D rising then falling in the test's own deck | cell_rise and cell_fall within 0.5 ps of lib/ |
| latch_clock_to_q_at_a_grid_point_against_a_second_simulation | DHLx1's CLK to Q at TT, 20 ps and 5.76 fF, the latch opened on D = 0, 1 and 0 in turn in the test's own deck | cell_rise and cell_fall within 0.5 ps of lib/ |
| scan_flip_flop_clock_to_qn_by_the_scan_input_at_a_grid_point_against_a_second_simulation | SDFHx1's CLK to QN at TT, 40 ps and 2.88 fF, storing 1, 0 and 1 on SI with SE high and D held at either level, and on D with SE low and SI at either level, in the test's own deck | the SI path within 0.5 ps of lib/ and no more than 0.5 ps over it, and the slowest of the four states within 0.5 ps of lib/, since the written arc is the slowest of the four |
| latch_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short, and the same for the hold | DHLx1's D setup_falling and hold_falling at TT, 20 ps and 20 ps, both D edges, one cycle each at a wide offset, at the written value and 30 % short of it in the test's own deck | by the product's criteria on the test's readings, Q follows the D edge within 10 % of its wide delay and ends at the new level (setup), or keeps the old level within 10 % of the swing (hold), at the written value, and does not 30 % short of it |
| scan_enable_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short, and the same for the SE hold and the SI setup and hold | SDFHx1's SE and SI setup_rising and hold_rising at TT, 20 ps and 20 ps, both edges, in both side states that each when allows, one capture each at a wide offset, at the written value and 30 % short of it in the test's own deck | by the product's capture criterion on the test's readings, QN takes the captured level at the written value in every state, and misses it in one state at least 30 % short of it |
| every_latch_constraint_table_between_grid_points_against_a_fresh_search, every_scan_flip_flop_constraint_table_between_grid_points_against_a_fresh_search | the product's search at 60 ps and 30 ps of DHLx1's four D tables and of SDFHx1's twelve D, SE and SI tables, each SDFHx1 check searched at both side states and taken at the larger, and at 240 ps (the last interval) of the pulse-width tables, DHLx1's high one and SDFHx1's high and low ones, the searches of a cell side by side | the interpolated value within 5 % or 2 ps of the search |
| the_largest_side_state_and_the_bound_take_unequal_values_in_either_order, a_deck_with_an_input_left_undriven_or_a_cell_missing_from_its_netlist_fails | made-up values, port lists and netlist lines, with no ngspice run | the larger of two side states in either order, and the 5 % and the 2 ps bound each just met and just missed; a test deck with an input that has no source or no points, a source on a pin the cell lacks, or a netlist without the cell fails |
| the_hold_search_where_klu_stopped_runs_through_on_the_sparse_solver | the product's search of DFFHQNx2's D hold_rising fall_constraint at SS, 40 ps and 20 ps | the search ends with a value; the run that stops under KLU is run again on the sparse solver |
| a_cell_whose_measurements_never_trigger_is_left_out_and_listed_with_no_table | INVx1 at a corner of 0.1 V in a folder of the test's own | the cell listed in the test's left-out list with its reason, and absent from the written library |
| a_cell_missing_from_the_kit_liberty_fails, a_made_up_cell_name_fails | a kit Liberty without the cell, `abric liberty --cell NOCELLx1_ASAP7_75t_R` | errors that name the cell |
| every_left_out_cell_stands_in_pending_with_its_held_liberty_and_error | lib/left_out.toml, signoff/pending, lib/held/ | each listed cell has its pending row, a held Liberty and the held report's error, and no written library holds it |
| a_written_library_reads_back_unchanged | each corner's lib/ written again from what was read | every cell unchanged |
| a_sample_over_a_library_that_holds_a_cell_twice_fails_before_any_run | `abric liberty --sample --cell BUFx24_ASAP7_75t_R --corner tt` in a folder of the test's own whose TT library holds INVx1's cell group twice | exit 1 naming the cell and both lines, before any ngspice run, and nothing written into build/lib/ |

The unit tests cover the added-point rule on a table whose corners all differ (a mid-point just under and just over 2 %, off the grid in both axes and in the last interval, and the 0.8 ps floor), bilinear interpolation off the grid in both axes and in the last interval, the slowest side state from unequal delays in both orders, both criteria on made-up curves among them the review's ICGx2 numbers, where the still-output search lands between 32 and 35 ps from three guesses and push-out would land below 26 ps, push-out just under and just over 10 %, the hold of a falling enable with a whole pulse just under and just past 10 % late from the CLK edge, one that would pass if its delay ran from the enable's edge, and its search on a made-up curve after lib/'s ICGx2 at TT that lands at the 10 % point (-25.58 ps) and not where the whole pulse is lost (-34.31 ps), a glitch just under and just over 10 % of the supply, the search widening from a far guess, a search where no offset passes, the timelines of every search, a log that is cut, aborted, at another temperature or with a value measured twice, the sample's merge of each part and a part with nothing to take it, the written Liberty read back with one template a grid shape, a flip-flop's ff group and edge arc written and read back, an ff group without its clock or next state, a flip-flop capture just under and just over 10 % push-out, ending off its rail, crossing the wrong way or before its launch, the flip-flop timelines of setup, hold and both pulses with the clock turned over for the falling edge, the times of a flip-flop's arc point, a garbled Liberty, a library that holds a cell, a pin of a cell, a timing group of the same related pin, timing type and when, or a table of a timing group twice, which the reader refuses naming both lines and the writer refuses before writing, while two cells of different names and two timing groups that differ in when alone pass, the left-out list and the held report with a missing or stale entry, and a LEF area.
