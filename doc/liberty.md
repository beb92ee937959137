# Abric clock-cell Liberty

## 1 Design

Abric characterises the clock cells of its paths in ngspice and writes one Liberty a kit corner, lib/abric_asap7_tt.lib, lib/abric_asap7_ss.lib and lib/abric_asap7_ff.lib. Every value comes from Abric's own runs of the kit's cell netlists (the .sp files, with their parasitic children) and the kit's own model card of the corner at the corner's supply and temperature. The kit's Liberty supplies only the index grids, and the kit's values serve as the first guess of a constraint search and as the estimate of how long a transient must settle. No table value is copied from it.

This step holds the cells below. The flip-flops follow in step 2, and the latch and the scan flip-flop in step 3.

| cell | group | arcs | constraints |
|---|---|---|---|
| BUFx24_ASAP7_75t_R, BUFx4_ASAP7_75t_R | function A | A to Y, positive_unate | none |
| INVx1_ASAP7_75t_R | function !A | A to Y, negative_unate | none |
| NAND2xp5_ASAP7_75t_R | function !(A * B) | A to Y with B = 1, B to Y with A = 1 | none |
| ICGx2_ASAP7_75t_R | clock_gating_integrated_cell latch_posedge_precontrol, statetable, state_function CLK & IQ | CLK to GCLK, rise and fall, when ENA + SE, at the slowest of the three enabling states | ENA and SE setup_rising and hold_rising, rise_constraint and fall_constraint; CLK min_pulse_width, high and low |

`abric liberty` characterises every cell at every corner of signoff/abric.limits.toml on all cores and writes lib/. `abric liberty --cell NAME` characterises one cell and keeps the others as lib/ holds them. `abric liberty --sample` writes the CI sample of section 6 into build/lib/. Each run prints a progress line per cell, corner and table, with the ngspice runs each table took.

The library carries the kit's units (ps, fF, V, mA, kOhm, pW), delays at 50 % of the supply and transitions from 10 % to 90 %, the corner's voltage and temperature as nom_voltage, nom_temperature and operating_conditions, and a header that names the generator, the command and the commit. Cell areas are the SIZE of each MACRO in the kit's cell LEF.

## 2 Runs

Every run is one ngspice process in the folder of the rayon worker that runs it, build/runs/liberty/WORKER/, with a .spiceinit that sets one thread and loads the kit's OSDI model. The deck template is decks/liberty_arc.sp. Each deck names its corner's temperature, and the log reader stops on any "Doing analysis at TEMP" line that differs from it.

| setting | value | reason |
|---|---|---|
| solver | .options klu | as every deck of the project |
| integration | gear, 1 ps maximum step | the path bench's trapezoidal 3 ps step stopped with "Timestep too small" on NAND2xp5 at FF (5.6 ps, 0.405 fF), and trapezoidal and gear at 2 ps stopped on ICGx2's enable setup searches near the boundary at all three corners |
| abstol | 1 nA | the DC operating point of BUFx4 at TT failed at the default 1 pA; 1 nA moved no BUFx4 delay at SS by more than 0.03 ps |
| input | straight ramp, full duration = transition / 0.8 | the 10-90 % transition of the table's index |
| settling | 3 x the kit's delay plus transition at the point, at least 100 ps | a window too short makes a measurement miss, which fails the run |

A run that aborts, or a measurement that does not trigger, leaves no value. The cell and corner are then left out of lib/, listed in lib/left_out.toml with the reason, and no table of it is written.

Gear at 1 ps was compared with gear at 0.1 ps on the decks of INVx1's 5 ps and 320 ps rows at FF, all seven loads, by running each deck again with the step changed. The four delays and transitions agreed within 0.10 ps and 0.11 ps. At 2 ps gear missed by up to 0.36 ps, and trapezoidal integration by up to 0.31 ps.

## 3 Delay and transition tables

An arc is run on the kit's index grid of that arc, read from the kit's Liberty of the corner. Each run drives the related input up and then down and measures cell_rise, cell_fall, rise_transition and fall_transition on the one transient. An arc with several side states allowed by its when (the ICG's ENA and SE) is run at each, and every value is the largest over the states, which is the slowest state at that point.

signoff's arcs check compares one point between grid points of each table with a fresh run, so points are added where bilinear interpolation misses. The centre of every cell of the grid is run and compared with the bilinear interpolation of the four corners, for all four tables. Where the worst miss exceeds 2 % of the run (or 0.8 ps, where that is larger), the mid-points of both of the cell's intervals are added to the index, the new grid points are run, and the new cells are checked in turn, for at most three rounds. The 0.8 ps floor stands to signoff's 2 ps as 2 % stands to its 5 %, and it keeps the small-load, fast-input corner of a table, where a 2 % miss is a tenth of a picosecond, from adding rows that no bound needs.

Pin capacitance is the charge that the input's source delivers over a 20 ps edge and the settling after it, divided by the supply, with the output on the smallest load of its table. The rising edge gives rise_capacitance, the falling edge fall_capacitance, and capacitance is the larger.

## 4 Constraints and pulse widths

Setup, hold and pulse-width tables lie on the kit's seven-point axes (5 to 320 ps of constrained and related pin transition). The criterion follows what GCLK must do.

| table | data edge | GCLK must | criterion |
|---|---|---|---|
| ENA or SE setup_rising, rise_constraint | rising ahead of CLK | pulse | the least offset at which CLK to GCLK, from the later of the two input edges, is at most 10 % slower than at a wide offset |
| ENA or SE setup_rising, fall_constraint | falling ahead of CLK | stay low | the least offset at which GCLK stays below 10 % of the supply through the clock pulse |
| ENA or SE hold_rising, rise_constraint | rising after CLK | stay low | as above, the offset after the clock edge |
| ENA or SE hold_rising, fall_constraint | falling after CLK | keep its whole pulse | the least offset at which GCLK crosses 90 % rising before CLK falls and does not fall back through 90 % before CLK's falling ramp |
| CLK min_pulse_width, rise_constraint | high pulse | pulse | the least high pulse at which GCLK reaches 90 % of the supply |
| CLK min_pulse_width, fall_constraint | low pulse | return | the least low pulse at which GCLK falls below 10 % of the supply |

ENA is characterised with SE low (when !SE) and SE with ENA low (when !ENA), the only states in which each decides GCLK. The pulse width is taken with ENA high and SE low.

One transient holds a reference cycle at a wide offset and ten cycles at ten offsets, each cycle ending with a restore edge that puts the data pin back before the next. The first run spans the kit's value plus and minus a quarter of both ramps (at least 15 ps and at most 45 ps). A run where every offset passes or none does moves the span down or up and doubles it. Once the boundary lies between two offsets, the next run puts ten offsets between them, and the search stops when the passing and failing offsets are within 1 ps. The written value is the passing one. A boundary inside the first span takes two runs.

## 5 Left-out cells

A cell and corner that misses is left out of lib/ and listed by name in lib/left_out.toml with its measured error and the run that measured it. signoff/pending lists each as abric:liberty:CELL/CORNER/present, and a test holds the two lists to each other. `abric liberty` still characterises a listed cell, into lib/held/, writes signoff/held.toml (outside CI) for the held cells at every corner, runs signoff's liberty, logic, arcs and reference checks on it, and writes each cell's worst arcs error to lib/held/report.toml and lib/left_out.toml. A cell that passes returns to lib/, and once nothing is listed lib/held/ and signoff/held.toml are removed. A test fails when a listed cell has no held Liberty or its listed error differs from the held report. The CI sample and the path bench read the same list.

## 6 CI sample

CI writes a fixed sample afresh with `abric liberty --sample` into build/lib/: every group of BUFx24_ASAP7_75t_R and the CLK to GCLK tables of ICGx2_ASAP7_75t_R at the three corners, and ICGx2's ENA setup_rising rise_constraint at TT. Every other group is read from lib/ and written again unchanged, which each file's header states. signoff's [[rebuilt]] entry holds build/lib/ to lib/ at 1 % or 0.5 ps, so it judges the sample, while signoff's liberty, logic, arcs and reference checks judge every cell of lib/.
