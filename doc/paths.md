# Abric path bench

## 1 Design

The path bench runs the clock paths of a case at transistor level in ngspice, with the spine as abric run wrote it, so that the RC and RLC views of the spine can be set side by side and, in the next step, against OpenSTA. Each path is an ideal clock ramp, the case's clock buffer, the spine and one sink, with 2.88 fF on the sink's output. The five paths sit side by side in one circuit, driven from one source, and one ngspice session a case runs every corner, length and wire model.

| loop | mechanism |
|---|---|
| corner | alterparam corner and vsup, reset, then option temp, on the merged corner card |
| length | alterparam len, reset; every ladder element is an expression of len |
| wire model | alterparam wire, reset; both ladders are in the circuit, each between two selector resistors of 1 mOhm or 1 TOhm that follow wire |
| window | alterparam half and arrival, reset; the clock period and the data edges follow them |

The models and the netlist load once a session. The session's log is read line by line: a point starts at its `echo abric point` line, every `Doing analysis at TEMP` line must give its corner's temperature, exactly one analysis runs a point, and "Timestep too small" or "simulation(s) aborted" stops the bench with an error naming the corner, length and wire model. A measurement that does not trigger, or whose crossings lie before its start, fails the bench, and no figure is defaulted.

`abric paths [CASE]` runs every length of the case and writes build/CASE/paths.md. `abric bench paths CASE...` runs the cases side by side, one session each, and prints the two corner figures for signoff. The session runs in build/runs/paths/CASE/, with a .spiceinit that sets one thread and loads the kit's OSDI model.

## 2 Paths

The arc table below is the only place in the code that says which clock edge is followed by which output edge (src/paths/arcs.rs). OpenSTA is asked for each path by its pins and source edge in the next step, so the output edge of a row chooses only which ngspice crossing is measured.

| sink | clock pin | clock edge | output | output edges | side inputs |
|---|---|---|---|---|---|
| ICGx2_ASAP7_75t_R | CLK | rise | GCLK | rise | ENA = 1, SE = 0 |
| ICGx2_ASAP7_75t_R | CLK | fall | GCLK | fall | ENA = 1, SE = 0 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | QN | rise, fall | D toggles |
| DHLx1_ASAP7_75t_L | CLK | rise (opens) | Q | rise, fall | D changes while CLK is low |
| SDFHx1_ASAP7_75t_SL | CLK | rise | QN | rise, fall | SE = 0, SI = 0, D toggles |
| DFFLQNx3_ASAP7_75t_R | CLK | fall | QN | rise, fall | D toggles |

Each case file names its clock driver in [paths]. The default case and the M8 case take BUFx24_ASAP7_75t_R, and the M7 case takes BUFx4_ASAP7_75t_R, because its ladders of 3.7 to 14.7 fF lie below BUFx24's least load point of 23.04 fF. A test holds every case's ladder capacitance at every length, plus the largest sink clock pin (ICGx2's CLK, 2.19 fF at TT), inside its driver's load index read from the kit's Liberty.

The quantities below are measured for every arc, corner, length and wire model. Delays run from 50 % to 50 % of the supply, and transitions from 10 % to 90 %, as in the kit's Liberty.

| quantity | from | to |
|---|---|---|
| clock arrival | source | sink clock pin |
| clock-to-Q | sink clock pin | output, the row's edge |
| output transition | output | output |
| sink slew | sink clock pin | sink clock pin |
| t_r at the spine's input | driver output | driver output |
| driver delay | source | driver output |

## 3 Stimulus and windows

The supply ramps from 0 to its corner's value in 100 ps, and every transient runs with uic, because a flip-flop's DC operating point fails at TT and SS. A measurement that would start inside the ramp is refused when the deck is written. The clock source is an ideal ramp of 20 ps (10-90 %), whose first rising edge is at 400 ps.

Clock edges are counted from 0. The data pin rises 50 ps after the supply ramp, so edge 0 captures 1 and sets a known state, and it toggles half a half period ahead of edges 1 and 2 at the sink pin. An inverting output therefore rises at edge 1 and falls at edge 2, and a non-inverting one the other way round. The ICG follows the clock and is measured at edge 1. A transient lasts 6.25 half periods from the first edge, so the last capture (the falling-edge flip-flop at 5 half periods) has 1.25 half periods to settle. A stop time on a source breakpoint left ngspice a step of 1e-23 s and "Timestep too small", which the quarter avoids.

Each corner, length and wire model has its own half period and expected arrival, from the driver's kit Liberty of that corner. The line through the last two load points of the first row of cell_rise, cell_fall, rise_transition and fall_transition gives the driver's delay and transition at the spine's load (C' l plus the largest sink pin), and the wire adds its Elmore constant R' l (C' l / 2 + C_pin), with the signal's R' for RC and the loop's R' for RLC.

| value | rule |
|---|---|
| expected sink slew | driver transition at the load + 2.2 x wire constant, the slower edge |
| expected arrival | driver delay at the load + ln 2 x wire constant, the slower edge |
| half period | 1.5 x expected sink slew + 150 ps, at least 300 ps |

After the run every sink slew and every t_r must fit the half period (1.5 times either at most one half period), and every measured arrival must lie within a quarter of a half period of the expected one, so that no data edge comes near a clock edge. Either failure stops the bench. Every t_r at the spine's input must also be at least the smallest transition that the written ladder supports, 10 l sqrt(L_dc C') / N (23.1 ps at 2 mm and 16 segments on the default case), or the bench stops naming the case and length.

## 4 Netlists, models and integration

The cells are read from the kit's SPICE netlists under $PDK_ROOT/asap7/netlist, the .sp of the cell's flavour (_R, _L or _SL), with every PM_ child that the cell instantiates. build/cells/CELL.sp holds each with its devices renamed with the prefix N and the W parameter and the $ annotations dropped, because the OSDI BSIM-CMG model needs device names that start with N and takes nfin, not W. Model names point at the merged card.

The merged card, build/cells/corners.pm, is written at run time from the kit's 7nm_TT, 7nm_SS and 7nm_FF cards. A parameter that is equal in the three cards is written once, and one that differs is a ternary of the parameter corner (tt 0, ss 1, ff 2). In the kit's cards these are eot, tfin, xl, hfin, dsub, u0 and rdsw. A parameter missing from one card takes the BSIM-CMG default from the kit's bsimcmg_parameters.include there (only qmtcencv of pmos_lvt, 0 in the FF card and by default). The model names carry the prefix abric_, because ngspice keeps the first .model of a name. A test evaluates the merged card at each corner against every parameter of every model of the kit's card. Supply and temperature per corner come from the specification's part of the signoff configuration.

| corner | supply | temperature |
|---|---|---|
| tt | 0.70 V | 25 C |
| ss | 0.63 V | 100 C |
| ff | 0.77 V | 0 C |

Every path and cell run uses trapezoidal integration with a 3 ps maximum step and .options klu. The choice is held by tests in tests/paths.rs to a 1 ps gear step within 0.25 ps, on the DFFHQNx2 path of the default case at 250 um and 2 mm, RC and RLC, at each corner, and at the four extreme points of DFFHQNx2's clock-to-QN table (input transition 5 and 320 ps, load 1.44 and 92.16 fF) at each corner. The candidates were run on the same decks, and the table gives the largest difference in clock arrival or clock-to-Q against the 1 ps step.

| method, maximum step | FF path, 250 um and 2 mm | table point 5 ps, 1.44 fF | table point 320 ps, 1.44 fF | run time of that table point |
|---|---|---|---|---|
| gear, 5 ps | not run | 0.709 ps | 0.562 ps | 2.5 s |
| gear, 3 ps | 0.287 ps | 0.192 ps | 0.223 ps | 3.8 s |
| gear, 2 ps | 0.115 ps | 0.157 ps | 0.096 ps | 5.3 s |
| trapezoidal, 5 ps | 0.179 ps | 0.245 ps | 0.211 ps | 2.0 s |
| trapezoidal, 4 ps | not run | 0.188 ps | stopped, "Timestep too small" | not timed |
| trapezoidal, 3 ps | 0.047 ps | 0.070 ps | 0.043 ps | 3.3 s |

Gear with a 5 ps step, which the design review took from its probes, misses the bound, and so does gear with 3 ps on the FF path. Trapezoidal integration with 4 ps stopped at one table point, so the bench takes 3 ps and the step tests run at every CI landing. With the choice, the step tests gave the differences below, in their own log lines, run on the tree of commit a538fe2.

| run | worst difference against 1 ps |
|---|---|
| DFFHQNx2 path, tt | 0.022 ps |
| DFFHQNx2 path, ss | 0.027 ps |
| DFFHQNx2 path, ff | 0.047 ps |
| table, 5 ps and 1.44 fF | 0.070 ps |
| table, 5 ps and 92.16 fF | 0.080 ps |
| table, 320 ps and 1.44 fF | 0.044 ps |
| table, 320 ps and 92.16 fF | 0.021 ps |

@RESULTS@
