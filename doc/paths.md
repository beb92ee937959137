# Abric path bench

## 1 Design

The path bench runs the clock paths of a case at transistor level in ngspice, with the spine as abric run wrote it, so that the RC and RLC views of the spine can be set side by side and against OpenSTA, which times the same paths with the kit's Liberty and the written SPEF. Each path is an ideal clock ramp, the case's clock buffer, the spine and one sink, with 2.88 fF on the sink's output. The five paths sit side by side in one circuit, driven from one source, and one ngspice session a case runs every corner, length and wire model.

| loop | mechanism |
|---|---|
| corner | alterparam corner and vsup, reset, then option temp, on the merged corner card |
| length | alterparam len, reset; every ladder element is an expression of len |
| wire model | alterparam wire, reset; both ladders are in the circuit, each between two selector resistors of 1 mOhm or 1 TOhm that follow wire |
| window | alterparam half and arrival, reset; the clock period and the data edges follow them |

The models and the netlist load once a session. A session is two decks. paths.sp runs every transient, and after each one writes the waveforms of the nodes that its point's measurements use to POINT.raw (source, driver output, sink pin and sink output of each path, and the corner check's inverter outputs). paths_measure.sp then loads each point's waveforms again and runs the same `meas tran` lines, so the arc table, which decides what is measured and not the circuit, changes only the second deck. Measured from the stored waveforms, both CI cases gave the nine bench figures and every table of paths.md to every printed digit of the earlier session that measured inside the transient (commit 3494cd9 against d1d27c8). The two logs are read together line by line: a point starts at its `echo abric point` line, every `Doing analysis at TEMP` line must give its corner's temperature, exactly one analysis runs a point, and "Timestep too small" or "simulation(s) aborted" stops the bench with an error naming the corner, length and wire model. So does any line by which ngspice says that a command failed, such as a waveform that was not written (`Error during 'write'`, a vector missing from it) or not read back (`no data read`, a missing file), because ngspice goes on after such a command and would measure the plot before it. The kit's cards print model warnings on every run, and those are not read as failures. A measurement that does not trigger, or whose crossings lie before its start, fails the bench, and no figure is defaulted.

After a session whose logs were read, paths.inputs records everything that decides what ngspice prints for paths.sp, by content: the deck with each included file's name replaced by a hash of the file, each included file (the prepared cells, the merged or kit card and both ladders), the folder's .spiceinit and the OSDI model it loads, the ngspice release, each stored waveform and the log. A later session whose inputs, waveforms and log are all those of the record does not run the transients again and reads the recorded log. The bench then says so on a line of its own, in a note beside its figures and in the first paragraph of paths.md, which names the record and the log's hash, and its figure sessions_read_again, which signoff records as a stretch row, counts such sessions (0 in a clean clone). The record is removed before a fresh run, together with the waveforms and the measurement log of the earlier run, and written only once both logs were read, so a run that failed or stopped leaves none, and no earlier waveform can stand in for one that it failed to write. The ngspice build in the record is its release line and a hash of its whole --version text, its binary, the spinit of its share folder and the SPICE_SCRIPTS, SPICE_LIB_DIR and SPICE_ASCIIRAWFILE settings. Where only the measurements or the OpenSTA side changed, a second bench on the same decks then takes seconds. This is what the two path faults meet in signoff's copy of the project: spef_x1000 leaves every ngspice input unchanged, and swapped_icg changes only the measurement deck.

`abric paths [CASE]` runs every length of the case and writes build/CASE/paths.md, the clock path section of build/CASE/report.md and two error histograms as SVG beside it. `abric bench paths CASE...` runs the cases side by side, one session each, writes the same with paths.md in build/runs/paths/CASE/, and prints the figures of section 5 for signoff's bench acc_paths. The session runs in build/runs/paths/CASE/, with a .spiceinit that sets one thread and loads the kit's OSDI model, and the OpenSTA runs in build/runs/paths/CASE/sta/.

## 2 Paths

The arc table below is the only place in the code that says which clock edge is followed by which output edge (src/paths/arcs.rs). OpenSTA is asked for each path by its source edge and output port (section 5), so the output edge of a row chooses only which ngspice crossing is measured.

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

Clock edges are counted from 0. The data pin rises 50 ps after the supply ramp, so edge 0 captures 1 and sets a known state, and it toggles a quarter of the clock period ahead of edges 1 and 2 at the sink pin, placed by the expected arrival. An inverting output therefore rises at edge 1 and falls at edge 2, and a non-inverting one the other way round. The ICG follows the clock and is measured at edge 1. A transient lasts 6.25 half periods from the first edge, so the last capture (the falling-edge flip-flop at 5 half periods) has 1.25 half periods to settle. A stop time on a source breakpoint left ngspice a step of 1e-23 s and "Timestep too small", which the quarter avoids.

Each corner, length and wire model has its own half period and expected arrival, from the driver's kit Liberty of that corner. The line through the last two load points of the first row of cell_rise, cell_fall, rise_transition and fall_transition gives the driver's delay and transition at the spine's load (C' l plus the largest sink pin), and the wire adds its Elmore constant R' l (C' l / 2 + C_pin), with the signal's R' for RC and the loop's R' for RLC. The window follows from them by the rules below.

| value | rule |
|---|---|
| expected sink slew | driver transition at the load + 2.2 x wire constant, the slower edge |
| expected arrival | driver delay at the load + ln 2 x wire constant, the slower edge |
| half period | 1.5 x expected sink slew + 150 ps, at least 300 ps |

After the run, 1.5 times every sink slew and every t_r may not exceed the half period, and every measured arrival must lie within a quarter of a half period of the expected one, so that no data edge comes near a clock edge. Either failure stops the bench. Every t_r at the spine's input must also be at least the smallest transition that the written ladder supports, 10 l sqrt(L_dc C') / N (23.1 ps at 2 mm and 16 segments on the default case), or the bench stops naming the case and length.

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

## 5 OpenSTA

OpenSTA 3.1.0 times the same five paths at each corner and length, one process each, from sta/paths.tcl. It reads the kit's NLDM Liberty of that corner (INVBUF of the driver's flavour and SEQ of RVT, LVT and SLVT), a generated Verilog netlist of the five paths (paths.v) and one SPEF a length (paths_LEN.spef), written by the SPEF writer with the RC ladder of abric run on each of the five spine nets. In the netlist each path has its own driver on the clock port, and every side pin (ENA, SE, SI, D) comes from an input port, because a constant ENA disables the ICG's rising CLK to GCLK arc in the kit's Liberty. The script then sets the clock and the drive as ngspice has them.

| setting | value |
|---|---|
| clock | create_clock on the clock port, period 2 half periods of the RC window, set_propagated_clock |
| input transition | 20 ps on every input, the ngspice ramp's 10-90 % |
| load | 2.88 fF on every output |
| gate calculator | arnoldi |
| reported beside it | dmp_ceff_elmore |
| request | report_checks -rise_from or -fall_from the clock, -to the output port, -unconstrained -format full_clock_expanded -fields {input_pins slew} -endpoint_path_count 2 -digits 4 |

Each sink is asked for once for each clock edge of its rows in the arc table. Without input_pins OpenSTA prints no line for the ICG's CLK pin, and without the path count it returns only the worse output edge of a flip-flop. The script also reports the parasitic annotation, and a spine whose driver OpenSTA lists as unannotated is an error. The log is read by a nom parser (src/sta/checks.rs), for which every line must be of a known shape: an unparsed line, "No paths found.", a request with no path, a cut log, units unlike the Liberty's and a missing sink-pin line are errors. OpenSTA's warnings and errors stop the bench as in abric run.

A row of the arc table is paired with OpenSTA's path of the same output edge where OpenSTA returned both edges, and otherwise with its first path, whatever edge the row names. A swapped row therefore gives a wrong value and never a missing path. Clock arrival runs from the clock port to the sink's clock pin, and launch from the clock port to the sink's output pin, both at 50 %, so launch is clock arrival plus clock-to-Q as in ngspice.

A path (a sink at one corner and length) is gated when the RC ngspice sink slews of its arcs lie inside the slew index of the sink's CLK to output table and the driver's load lies inside the driver's load index, both read from the kit's Liberty of that corner. The load is the ladder's own capacitance C' l plus the sink's clock pin, the load that the driver's table sees. Neither OpenSTA nor the SPEF takes part, so that a gross SPEF error cannot push paths out of the gate. Each case file of the bench lists the paths that must be gated ([paths] gated, as "CORNER LENGTH SINK"), and a listed path at a length that did not run is not counted. `abric bench paths` refuses a case without the list before any run, and `abric paths` runs such a case and prints the list (section 9). A path that is not gated is listed in paths.md with its reason.

Every error is (OpenSTA - RC ngspice) / abs(RC ngspice). A delay that is not positive in either tool leaves its figure with no value, and the bench names the path. Signoff then fails the row, because a missing figure never passes. The figures below are the worst over the bench's cases (in CI the default and M7 cases), the three corners, the lengths that ran, the gated paths and both edges.

| figure | definition | limit |
|---|---|---|
| acc_paths.arrival_error_max_pct | abs error of clock arrival at the sink pin | 10 % |
| acc_paths.launch_error_max_pct | abs error of clock arrival plus clock-to-Q at the output pin | 10 % |
| acc_paths.gated_set_mismatch | gated paths not on the case files' lists, plus listed paths not gated | 0 |
| acc_paths.cq_kit_error_pct | abs error of clock-to-Q alone, which measures the kit's tables | none; the stretch row paths_cq_kit and a goal without bounds print it |

After the kit's runs the bench times the same paths again with Abric's own Liberty (src/paths/own.rs). At each corner and length OpenSTA reads lib/abric_asap7_CORNER.lib alone, because the kit's SEQ Liberty also defines ICGx2 and reading both would leave the linked cell ambiguous. The netlist and the SPEF of a corner come from the same code as the kit's and hold only the paths whose driver and sink are both in that corner's library and not listed at that corner in lib/left_out.toml. They are written in build/runs/paths/CASE/sta/own_CORNER/, and a corner that holds no path runs nothing. The list and every corner's library are read before the ngspice session, so a missing or garbled one stops the bench at once. The options `--own-liberty` and `--left-out` set the folder and the list, whose defaults are lib and lib/left_out.toml.

A path left out because one of its cells is listed is named on stderr and in paths.md with that cell's listed error, or with the listed reason where no Liberty of the cell could be written. A path whose cell is not in the library at all is listed as not characterised yet. The paths that are kept are compared with the same RC ngspice rows, under the same gate and calculator as the kit's run, and section 4.5 of paths.md sets the errors with the kit's Liberty and with Abric's side by side per sink and corner. The bench prints the three figures below, each the worst over the cases, corners, lengths, kept gated paths and both edges, with the same rule for a delay that is not positive. When no path is both kept and gated, the figures have no value and the bench says why, so that signoff fails their rows.

| figure | definition | limit |
|---|---|---|
| acc_paths.own_arrival_error_max_pct | abs error of clock arrival at the sink pin, OpenSTA with Abric's Liberty | 10 % |
| acc_paths.own_launch_error_max_pct | abs error of clock arrival plus clock-to-Q at the output pin, OpenSTA with Abric's Liberty | 10 % |
| acc_paths.own_cq_error_max_pct | abs error of clock-to-Q alone, which measures Abric's tables | 10 % |

The bench is signoff's bench acc_paths, which also prints the corner figures corner_order and corner_card_error_pct of section 6, because one ngspice session gives all of them and a second bench would run it again. Two planted faults guard the gate. spef_x1000 writes the SPEF's capacitance 1000 times too large after the writer's check of the ladder's totals, and must fail acc_paths_arrival. swapped_icg pairs the ICG's CLK rise with GCLK fall in the arc table, and must fail acc_paths_launch. Both build with cargo alone and run the bench in signoff's copy, which holds build/ as the clean run left it. The transients of the clean run are read again there (section 1), because neither fault changes the circuit, while the measurements, the SPEF and OpenSTA run afresh. In a copy of commit 3494cd9 patched with swapped_icg, the bench read both sessions' transients again and printed launch_error_max_pct = 87.72306 % in 12 s, the value that the full rerun of the fault gave in the CI run of commit d1d27c8.

## 6 Results

The tables below come from one run of `abric paths` on the default case, on the tree of commit a538fe2: 24 points (three corners, four lengths, RC and RLC) in one ngspice session, 1,382 s on one core. build/shielded/paths.md holds every arc at every point. Times are in ps.

The clock path into DFFHQNx2_ASAP7_75t_R (rising clock) is given first. The clock arrival at the other sinks lies within 1.7 ps of it at the same clock edge and point.

| corner | length | arrival RC | arrival RLC | RLC - RC | sink slew RC | sink slew RLC | t_r RC |
|---|---|---|---|---|---|---|---|
| tt | 250 um | 67.04 | 69.67 | 2.63 | 106.99 | 111.80 | 106.71 |
| tt | 500 um | 110.79 | 121.70 | 10.91 | 218.47 | 240.47 | 215.44 |
| tt | 1000 um | 213.07 | 258.90 | 45.83 | 475.91 | 575.49 | 447.12 |
| tt | 2000 um | 482.47 | 674.04 | 191.57 | 1138.63 | 1579.59 | 951.67 |
| ss | 250 um | 94.40 | 96.86 | 2.45 | 150.05 | 154.57 | 149.85 |
| ss | 500 um | 155.51 | 165.54 | 10.04 | 300.79 | 321.00 | 299.09 |
| ss | 1000 um | 291.07 | 333.23 | 42.16 | 634.08 | 725.15 | 614.84 |
| ss | 2000 um | 621.83 | 802.08 | 180.25 | 1435.88 | 1848.86 | 1286.87 |
| ff | 250 um | 52.47 | 55.27 | 2.80 | 86.10 | 91.16 | 85.73 |
| ff | 500 um | 88.03 | 99.70 | 11.67 | 178.93 | 202.32 | 174.66 |
| ff | 1000 um | 175.09 | 223.34 | 48.24 | 401.15 | 506.11 | 366.17 |
| ff | 2000 um | 417.07 | 614.22 | 197.15 | 1000.79 | 1455.81 | 790.06 |

On this path the RC and RLC arrivals part by 2.4 to 2.8 ps at 0.25 mm and by 180 to 197 ps at 2 mm. Bakoglu's criterion finds no inductive regime at any length, because the smallest t_r at the spine's input (79.4 ps at 0.25 mm and 735.6 ps at 2 mm, both on a falling edge at FF) is more than 15 times the time of flight (4.63 ps at 0.25 mm, 37.0 ps at 2 mm), and the loop's R l exceeds 2 Z0 (53.1 Ohm) from 0.25 mm on. The difference is therefore put down to the return resistance, which is 51.58 % of the loop's DC resistance, rather than to the inductance. The return resistance in the loop depends on the width of the cross-section that is modelled (A Comprehensive 2-D Inductance Modeling Approach for VLSI Interconnects: Frequency-Dependent Extraction and Compact Circuit Model Synthesis, section V), so the RLC minus RC given here holds for shields that carry the whole return current. The distant-returns study that follows release 3 measures it with the platform's own power stripes. The paths.md of each case, and the report.md of every case on a kit, give the same two sentences beside the return share. At 1 and 2 mm the sink slews lie past the kit's 320 ps index at every corner, and at 0.5 mm the SS RLC sink slew (321.0 ps) does too.

Clock-to-Q at TT is listed below for every arc, with RLC minus RC. The slower sink edge of the RLC spine lengthens clock-to-Q of every arc at every length but the SL-flavour SDFHx1 at 2 mm, which comes out faster.

| arc | 0.25 mm RC | RLC - RC | 0.5 mm RC | RLC - RC | 1 mm RC | RLC - RC | 2 mm RC | RLC - RC |
|---|---|---|---|---|---|---|---|---|
| ICGx2_ASAP7_75t_R CLK rise, GCLK rise | 34.84 | 0.46 | 43.11 | 1.29 | 54.77 | 3.18 | 70.27 | 5.85 |
| ICGx2_ASAP7_75t_R CLK fall, GCLK fall | 35.95 | 0.67 | 46.45 | 1.97 | 63.07 | 5.74 | 91.89 | 15.96 |
| DFFHQNx2_ASAP7_75t_R CLK rise, QN rise | 84.71 | 0.68 | 97.63 | 2.03 | 117.35 | 5.64 | 147.91 | 13.59 |
| DFFHQNx2_ASAP7_75t_R CLK rise, QN fall | 89.82 | 0.69 | 103.01 | 2.08 | 123.36 | 5.91 | 156.14 | 15.36 |
| DHLx1_ASAP7_75t_L CLK rise, Q rise | 50.68 | 0.32 | 56.52 | 0.81 | 63.62 | 1.61 | 69.99 | 0.74 |
| DHLx1_ASAP7_75t_L CLK rise, Q fall | 48.68 | 0.35 | 55.30 | 0.96 | 63.77 | 2.00 | 72.11 | 1.36 |
| SDFHx1_ASAP7_75t_SL CLK rise, QN rise | 51.20 | 0.23 | 55.14 | 0.52 | 58.81 | 0.52 | 57.99 | -3.42 |
| SDFHx1_ASAP7_75t_SL CLK rise, QN fall | 49.76 | 0.24 | 53.91 | 0.57 | 58.25 | 0.79 | 59.64 | -1.95 |
| DFFLQNx3_ASAP7_75t_R CLK fall, QN rise | 95.04 | 1.00 | 110.83 | 2.94 | 135.52 | 8.22 | 176.30 | 21.33 |
| DFFLQNx3_ASAP7_75t_R CLK fall, QN fall | 102.62 | 0.95 | 117.85 | 2.80 | 141.24 | 7.64 | 178.47 | 18.64 |

The clock buffer's delay (source to spine input, RC spine, the ICG path's rising edge) is ordered SS > TT > FF at every length, and corner_order is 1 over every length, wire model and arc.

| length | tt | ss | ff |
|---|---|---|---|
| 250 um | 63.24 | 90.74 | 48.60 |
| 500 um | 94.52 | 139.59 | 71.45 |
| 1000 um | 144.69 | 224.78 | 104.71 |
| 2000 um | 192.01 | 342.80 | 123.49 |

The merged-card inverters in the session agreed with the fresh kit-card runs within 0.035 % in this run (ff, INVx1_ASAP7_75t_R, falling input). The CI bench's figure corner_card_error_pct was 0.029 % in the signoff run of commit d04fc51 and again in the CI run of commit 243a51f.

The M7 case, driven by BUFx4_ASAP7_75t_R, is the RC-dominated contrast. Its DFFHQNx2 path is given below from the same signoff run (build/runs/paths/m7_minimum/paths.md). The loop's R l is 5 to 22 times 2 Z0 (87.2 Ohm), and on this path RLC minus RC stays under 3.2 ps of arrival.

| corner | length | arrival RC | arrival RLC | RLC - RC | clock-to-Q RC | clock-to-Q RLC | sink slew RC | t_r RC |
|---|---|---|---|---|---|---|---|---|
| tt | 25 um | 31.42 | 31.65 | 0.22 | 66.71 | 66.83 | 17.67 | 17.41 |
| tt | 50 um | 37.14 | 37.89 | 0.75 | 69.57 | 69.98 | 27.47 | 26.57 |
| tt | 100 um | 49.33 | 52.24 | 2.91 | 75.24 | 76.56 | 51.46 | 46.09 |
| ss | 25 um | 43.52 | 43.74 | 0.22 | 101.29 | 101.42 | 27.05 | 27.03 |
| ss | 50 um | 51.99 | 52.72 | 0.74 | 106.02 | 106.44 | 41.86 | 41.11 |
| ss | 100 um | 69.10 | 71.88 | 2.78 | 114.97 | 116.30 | 75.46 | 71.75 |
| ff | 25 um | 24.24 | 24.48 | 0.24 | 46.81 | 46.92 | 13.11 | 12.96 |
| ff | 50 um | 28.51 | 29.31 | 0.80 | 48.65 | 49.02 | 20.32 | 19.29 |
| ff | 100 um | 38.26 | 41.35 | 3.10 | 52.40 | 53.53 | 40.16 | 33.28 |

OpenSTA's side comes from signoff's bench acc_paths in the clean-clone CI run of commit 243a51f, the default case at 0.25 and 0.5 mm and the M7 case at 25, 50 and 100 um, at the three corners (build/runs/paths/CASE/paths.md). Every path of both cases was gated, as the case files list, so acc_paths.gated_set_mismatch was 0. The worst errors over both cases are given below.

| figure | value | where |
|---|---|---|
| acc_paths.arrival_error_max_pct | 4.52 % | default case, DFFLQNx3_ASAP7_75t_R, SS, 250 um, CLK fall |
| acc_paths.launch_error_max_pct | 6.64 % | M7 case, DFFHQNx2_ASAP7_75t_R, SS, 25 um, CLK rise to QN fall |
| acc_paths.cq_kit_error_pct | 9.49 % | default case, SDFHx1_ASAP7_75t_SL, SS, 500 um, CLK rise to QN fall |

OpenSTA with the kit's Liberty comes out faster than RC ngspice on nearly every arc, and most at SS. The driver's table and the arnoldi wire delay give up to 4.5 % of the clock arrival, and the sinks' tables add up to 9.5 % on clock-to-Q alone, which the kit's tables carry (architecture section 5.4). The tables below give the error of greatest magnitude per sink and corner, with its sign, over the gated arcs and lengths of each case. Clock-to-Q is the kit's tables against ngspice and is not gated.

| sink | corner | arrival | launch | clock-to-Q |
|---|---|---|---|---|
| ICGx2_ASAP7_75t_R | tt | -2.42 % | -3.96 % | -8.19 % |
| ICGx2_ASAP7_75t_R | ss | -4.40 % | -5.10 % | -8.14 % |
| ICGx2_ASAP7_75t_R | ff | -1.93 % | -3.26 % | -7.45 % |
| DFFHQNx2_ASAP7_75t_R | tt | -2.37 % | -4.35 % | -6.49 % |
| DFFHQNx2_ASAP7_75t_R | ss | -3.83 % | -5.65 % | -7.20 % |
| DFFHQNx2_ASAP7_75t_R | ff | -1.96 % | -3.47 % | -5.40 % |
| DHLx1_ASAP7_75t_L | tt | -2.38 % | -4.37 % | -8.36 % |
| DHLx1_ASAP7_75t_L | ss | -3.83 % | -5.68 % | -9.08 % |
| DHLx1_ASAP7_75t_L | ff | -1.98 % | -3.57 % | -7.20 % |
| SDFHx1_ASAP7_75t_SL | tt | -2.39 % | -4.13 % | -7.70 % |
| SDFHx1_ASAP7_75t_SL | ss | -3.84 % | -5.75 % | -9.49 % |
| SDFHx1_ASAP7_75t_SL | ff | -1.98 % | -3.19 % | -5.88 % |
| DFFLQNx3_ASAP7_75t_R | tt | -2.51 % | -3.39 % | -4.40 % |
| DFFLQNx3_ASAP7_75t_R | ss | -4.52 % | -5.73 % | -6.43 % |
| DFFLQNx3_ASAP7_75t_R | ff | -1.88 % | -1.95 % | -2.72 % |

The M7 case, driven by BUFx4_ASAP7_75t_R, is given below in the same form.

| sink | corner | arrival | launch | clock-to-Q |
|---|---|---|---|---|
| ICGx2_ASAP7_75t_R | tt | -0.61 % | -1.72 % | +4.16 % |
| ICGx2_ASAP7_75t_R | ss | -3.29 % | -3.67 % | -4.70 % |
| ICGx2_ASAP7_75t_R | ff | +2.22 % | +2.98 % | +4.46 % |
| DFFHQNx2_ASAP7_75t_R | tt | -1.79 % | -4.34 % | -5.87 % |
| DFFHQNx2_ASAP7_75t_R | ss | -4.10 % | -6.64 % | -7.81 % |
| DFFHQNx2_ASAP7_75t_R | ff | -0.43 % | -2.82 % | -4.44 % |
| DHLx1_ASAP7_75t_L | tt | -1.85 % | -3.01 % | -4.53 % |
| DHLx1_ASAP7_75t_L | ss | -4.16 % | -5.05 % | -6.15 % |
| DHLx1_ASAP7_75t_L | ff | -0.53 % | -1.79 % | -3.67 % |
| SDFHx1_ASAP7_75t_SL | tt | -1.94 % | -3.10 % | -4.45 % |
| SDFHx1_ASAP7_75t_SL | ss | -4.24 % | -5.07 % | -6.05 % |
| SDFHx1_ASAP7_75t_SL | ff | -0.63 % | -1.82 % | -3.46 % |
| DFFLQNx3_ASAP7_75t_R | tt | -1.83 % | -4.28 % | -5.58 % |
| DFFLQNx3_ASAP7_75t_R | ss | -4.44 % | -6.46 % | -7.49 % |
| DFFLQNx3_ASAP7_75t_R | ff | +1.02 % | -2.57 % | -4.22 % |

The histograms below count the gated arcs' errors in the same run, one value an arc, corner and length (the SVG files in build/CASE/ draw them). OpenSTA against RC ngspice falls between -6 % and +1 % on the default case and between -7 % and +3 % on the M7 case.

| error bin | default, arrival | default, launch | M7, arrival | M7, launch |
|---|---|---|---|---|
| -7 to -6 % | 0 | 0 | 0 | 4 |
| -6 to -5 % | 0 | 12 | 0 | 8 |
| -5 to -4 % | 6 | 10 | 16 | 14 |
| -4 to -3 % | 14 | 18 | 11 | 12 |
| -3 to -2 % | 10 | 10 | 2 | 17 |
| -2 to -1 % | 20 | 7 | 19 | 22 |
| -1 to 0 % | 10 | 2 | 22 | 5 |
| 0 to 1 % | 0 | 1 | 14 | 4 |
| 1 to 2 % | 0 | 0 | 4 | 2 |
| 2 to 3 % | 0 | 0 | 2 | 2 |

RLC against RC ngspice, over every path, is counted below in the bins that each case's report chose (2 % on the default case, 1 % on the M7 case). The RLC spine is slower everywhere, by up to 13.82 % of the clock arrival on the default case (FF, 0.5 mm) and 9.17 % on the M7 case (FF, 100 um).

| default case bin | arrival | launch |
|---|---|---|
| 0 to 2 % | 0 | 8 |
| 2 to 4 % | 20 | 22 |
| 4 to 6 % | 10 | 10 |
| 6 to 8 % | 10 | 9 |
| 8 to 10 % | 7 | 9 |
| 10 to 12 % | 3 | 2 |
| 12 to 14 % | 10 | 0 |

| M7 case bin | arrival | launch |
|---|---|---|
| 0 to 1 % | 26 | 36 |
| 1 to 2 % | 16 | 20 |
| 2 to 3 % | 16 | 10 |
| 3 to 4 % | 4 | 12 |
| 4 to 5 % | 8 | 5 |
| 5 to 6 % | 8 | 4 |
| 6 to 7 % | 2 | 1 |
| 7 to 8 % | 2 | 1 |
| 8 to 9 % | 7 | 1 |
| 9 to 10 % | 1 | 0 |

In the same CI run, signoff's faults check applied the two path faults to copies of the project and ran the bench again in each. Both failed their rows on values, with the gated set unchanged.

| fault | row | value | limit |
|---|---|---|---|
| spef_x1000 | acc_paths_arrival | 70,174.84 % | 10 % |
| swapped_icg | acc_paths_launch | 87.72 % | 10 % |

`abric paths` on the default case, on the tree of commit 243a51f, ran every length (24 points, 1,485 s on one core, of which the 12 OpenSTA runs are a few seconds). The 0.25 and 0.5 mm paths gave the values of the CI bench to every printed digit. At 1 and 2 mm no path is gated, because every RC ngspice sink slew lies past the kit's 320 ps index (376.95 ps on the DFFLQNx3 path at FF and 1 mm, the least of them), and the gated set equals the case file's list at all four lengths. OpenSTA, reading its tables past their last index point there, stays within -4.47 % of RC ngspice on clock arrival at 1 mm and -5.54 % at 2 mm, and within -5.59 % and -4.90 % on launch. These values are reported and not gated.

A later run of `abric bench paths tests/cases/shielded.toml tests/cases/m7_minimum.toml --max-length-um 500`, on the tree of commit 8b19e4c with the lib/ of commit e1424a1 (the same code), timed every path again with Abric's Liberty. Its lib/ held all nine cells at the three corners, and lib/left_out.toml listed no cell, so OpenSTA timed all five paths of both cases at every corner with Abric's Liberty alone, and no path was left out. Every path was gated, and the kit's figures of the same run equal those above to every printed digit. The worst errors with Abric's Liberty are given below. They are those of the runs before the latch and the scan flip-flop joined, because the ICG paths still give the worst of each.

| figure | value | where |
|---|---|---|
| acc_paths.own_arrival_error_max_pct | 2.23 % | M7 case, ICGx2_ASAP7_75t_R, FF, 100 um, CLK fall |
| acc_paths.own_launch_error_max_pct | 3.17 % | M7 case, ICGx2_ASAP7_75t_R, FF, 100 um, CLK fall to GCLK fall |
| acc_paths.own_cq_error_max_pct | 5.78 % | default case, ICGx2_ASAP7_75t_R, FF, 500 um, CLK fall to GCLK fall |

The table below sets each sink's errors with the kit's Liberty and with Abric's side by side, the error of greatest magnitude per case, sink and corner over both output edges and the lengths that ran. On the default case Abric's tables turn the ICG's clock-to-Q error from about -8 % to about +5 %, and that of the flip-flops, the latch and the scan flip-flop from -2.7 to -9.5 % to within 3.2 %. The clock arrival, which the driver's table sets, comes within 1.5 % of RC ngspice at every corner of the default case.

| case | sink | corner | arrival, kit | arrival, Abric | launch, kit | launch, Abric | clock-to-Q, kit | clock-to-Q, Abric |
|---|---|---|---|---|---|---|---|---|
| default | ICGx2_ASAP7_75t_R | tt | -2.42 % | -1.04 % | -3.96 % | +1.09 % | -8.19 % | +4.43 % |
| default | ICGx2_ASAP7_75t_R | ss | -4.40 % | -0.58 % | -5.10 % | +1.39 % | -8.14 % | +5.13 % |
| default | ICGx2_ASAP7_75t_R | ff | -1.93 % | -1.45 % | -3.26 % | +1.28 % | -7.45 % | +5.78 % |
| default | DFFHQNx2_ASAP7_75t_R | tt | -2.37 % | -1.09 % | -4.35 % | +0.37 % | -6.49 % | +1.98 % |
| default | DFFHQNx2_ASAP7_75t_R | ss | -3.83 % | -0.64 % | -5.65 % | +1.01 % | -7.20 % | +2.71 % |
| default | DFFHQNx2_ASAP7_75t_R | ff | -1.96 % | -1.48 % | -3.47 % | +0.57 % | -5.40 % | +2.07 % |
| default | DHLx1_ASAP7_75t_L | tt | -2.38 % | -1.10 % | -4.37 % | +0.39 % | -8.36 % | +1.73 % |
| default | DHLx1_ASAP7_75t_L | ss | -3.83 % | -0.65 % | -5.68 % | +0.76 % | -9.08 % | +3.15 % |
| default | DHLx1_ASAP7_75t_L | ff | -1.98 % | -1.50 % | -3.57 % | -0.77 % | -7.20 % | +1.42 % |
| default | SDFHx1_ASAP7_75t_SL | tt | -2.39 % | -1.11 % | -4.13 % | -0.60 % | -7.70 % | +0.60 % |
| default | SDFHx1_ASAP7_75t_SL | ss | -3.84 % | -0.66 % | -5.75 % | +0.47 % | -9.49 % | +1.77 % |
| default | SDFHx1_ASAP7_75t_SL | ff | -1.98 % | -1.50 % | -3.19 % | -0.92 % | -5.88 % | +0.67 % |
| default | DFFLQNx3_ASAP7_75t_R | tt | -2.51 % | -0.65 % | -3.39 % | +0.30 % | -4.40 % | +1.13 % |
| default | DFFLQNx3_ASAP7_75t_R | ss | -4.52 % | +0.13 % | -5.73 % | +0.48 % | -6.43 % | -0.76 % |
| default | DFFLQNx3_ASAP7_75t_R | ff | -1.88 % | -1.35 % | -1.95 % | +0.35 % | -2.72 % | +2.11 % |
| M7 | ICGx2_ASAP7_75t_R | tt | -0.61 % | +1.70 % | -1.72 % | +2.82 % | +4.16 % | +4.95 % |
| M7 | ICGx2_ASAP7_75t_R | ss | -3.29 % | +2.02 % | -3.67 % | +2.53 % | -4.70 % | +5.26 % |
| M7 | ICGx2_ASAP7_75t_R | ff | +2.22 % | +2.23 % | +2.98 % | +3.17 % | +4.46 % | +5.01 % |
| M7 | DFFHQNx2_ASAP7_75t_R | tt | -1.79 % | +0.34 % | -4.34 % | +0.44 % | -5.87 % | +0.89 % |
| M7 | DFFHQNx2_ASAP7_75t_R | ss | -4.10 % | +0.35 % | -6.64 % | -0.57 % | -7.81 % | -0.92 % |
| M7 | DFFHQNx2_ASAP7_75t_R | ff | -0.43 % | -0.33 % | -2.82 % | +0.72 % | -4.44 % | +1.41 % |
| M7 | DHLx1_ASAP7_75t_L | tt | -1.85 % | -0.34 % | -3.01 % | +0.51 % | -4.53 % | +1.47 % |
| M7 | DHLx1_ASAP7_75t_L | ss | -4.16 % | +0.33 % | -5.05 % | +0.82 % | -6.15 % | +1.92 % |
| M7 | DHLx1_ASAP7_75t_L | ff | -0.53 % | -0.39 % | -1.79 % | -0.69 % | -3.67 % | +1.50 % |
| M7 | SDFHx1_ASAP7_75t_SL | tt | -1.94 % | -0.43 % | -3.10 % | +0.29 % | -4.45 % | +1.05 % |
| M7 | SDFHx1_ASAP7_75t_SL | ss | -4.24 % | -0.36 % | -5.07 % | +0.53 % | -6.05 % | +1.43 % |
| M7 | SDFHx1_ASAP7_75t_SL | ff | -0.63 % | -0.46 % | -1.82 % | -0.41 % | -3.46 % | +1.06 % |
| M7 | DFFLQNx3_ASAP7_75t_R | tt | -1.83 % | +0.33 % | -4.28 % | +0.72 % | -5.58 % | +0.96 % |
| M7 | DFFLQNx3_ASAP7_75t_R | ss | -4.44 % | -0.24 % | -6.46 % | +0.42 % | -7.49 % | +0.72 % |
| M7 | DFFLQNx3_ASAP7_75t_R | ff | +1.02 % | +0.76 % | -2.57 % | +1.32 % | -4.22 % | +1.69 % |

## 7 Run time

The path bench's cost is the transient itself. Every point runs at least one time step each 3 ps over its window. In a probe of an early form of the default case's deck at 0.25 mm (five BUFx24 drivers, five sinks and both ladders of each path, 6,127 equations), ngspice's rusage gave about three Newton iterations a time point and 5.4 ms of matrix load an iteration, most of it in the BSIM-CMG device evaluations. The windows grow with the sink slew, so the long lengths dominate.

| run | points | time |
|---|---|---|
| `abric paths`, default case, every length | 24 | 1,382 s on one core, commit a538fe2 (section 6); 1,485 s with OpenSTA, commit 243a51f, beside a CI run on two other cores |
| signoff's bench, default case at 0.25 and 0.5 mm | 12 | 357 s |
| signoff's bench, M7 case at 25, 50 and 100 um | 18 | 234 s, beside the default case on a second core |
| `abric paths`, M8 case, both lengths | 12 | 393 s, commit c370c4d, pinned to three cores beside other work (section 9) |
| CLI test of the M8 case at 0.5 mm, `abric run` and `abric paths` | 6 | 122 s, commit c370c4d, pinned to three cores beside other work |

The runs with Abric's Liberty add little. One of them, on the ICG path alone, took 0.09 s of wall time in each of three runs of the SS, 0.5 mm script, against 0.41 to 0.56 s for the kit's run of the five paths in the same three tries. The whole bench of the run in section 6 with Abric's Liberty took 334 s on the default case and 228 s on the M7 case, side by side on eight cores.

The two bench lines come from the signoff run of commit d04fc51. In the CI run of commit 243a51f, with OpenSTA added, the same cases took 356 s and 263 s side by side on two cores. One OpenSTA run of the five paths (four Liberty files, two calculators, six requests each) took 0.44 to 0.56 s of wall time in three runs of the SS, 0.5 mm script, so the bench's 15 OpenSTA runs add well under 10 s to the ngspice sessions. CI runs the default case at 0.25 and 0.5 mm only. The 1 mm and 2 mm points, whose sink slews lie past the kit's index, run in `abric paths`, because the 1 mm points alone would add about 6 minutes on one core to every CI run and to each of the two path faults of the next step (their windows are 24 % of the full run's simulated time, 327 s of its 1,382 s).

One session was timed against the same work run as one ngspice process a corner, length and wire model (`abric paths --process-per-point`), on the M7 case at 25 um (six points and the corner check), three alternating pairs of whole processes pinned to one core. The session took a median of 54.4 s of user time and the separate processes 52.1 s, a median ratio of 1.04 (0.85 to 1.27) in user time and 1.01 (0.80 to 1.38) in wall time. Loading the netlist and the models costs well under a second against tens of seconds of transient, so the session saves no measurable time at this size, and its worth is that every corner runs the same loaded circuit.

## 8 Tests

Each kind of figure is compared once with a second simulation or a hand calculation. The tests are in tests/paths.rs, tests/opensta.rs, tests/prepare.rs, tests/card.rs, tests/driver.rs and the unit tests of src/paths/ and src/sta/.

| test | compares | result |
|---|---|---|
| an_unchanged_session_reads_its_log_again_and_a_changed_one_runs | the three inverters at TT from the source: a second session on the same decks, another load, a comment added to an included netlist, a lost waveform, and a netlist that ngspice refuses | no new transient and the same delays; a new transient each time the inputs changed; no record after the failed run |
| a_changed_measurement_reads_the_stored_waveforms_again | ICGx2 at TT from the source with its rows, then with the rows swapped | the same transient read again; clock-to-Q 22.63 and 22.04 ps straight, 322.04 and 322.63 ps to the other GCLK edge |
| session_path_against_a_fresh_kit_card_run | DFFHQNx2 path at SS and 0.5 mm, RC: the five-path session looping tt then ss on the merged card, against that path alone with the kit's SS card | within 0.0031 ps, bound 0.1 ps |
| step_on_paths_tt, _ss, _ff and step_on_table_extremes | trapezoidal integration with a 3 ps step against gear with 1 ps | section 4 |
| merged_card_gives_every_kit_value_back | the merged card evaluated at each corner against every parameter of every model of the kit's card | equal to the bit |
| merged_card_runs_as_the_kit_cards | one INVx1 deck on the merged card, switched by alterparam corner, against the kit's three cards | equal to every printed digit |
| prepared_buffer_keeps_every_device | the prepared BUFx24_ASAP7_75t_R against the kit's subcircuit | 56 devices, no W and no $ |
| return_share_of_the_default_case_by_hand | return share against (1.96 / 1.84) / (1 + 1.96 / 1.84), one metal and thickness | 0.515789, within 1e-6 |
| bakoglu_of_one_path_by_hand | the DFFHQNx2 path at TT and 250 um: t_f 4.6254 ps, R l 93.72 Ohm, 2 Z0 53.12 Ohm | RC |
| every_case_with_a_driver_lies_in_its_load_index and the cases just past each end | ladder plus largest sink pin against the driver's load index | inside at every length; 1e-6 past either end fails |
| three_errors_of_one_path_by_hand | the DFFHQNx2 path, CLK rise to QN fall, TT, 250 um: OpenSTA's printed 66.0475 ps and 150.7534 ps against RC ngspice's 67.04 ps and 89.82 ps | -1.48046 %, -3.89303 % and -5.69372 %, within 0.001 % |
| swapped_icg_rows_give_a_finite_launch_error_past_the_limit | the ICG rows swapped in a copy of the arc table, ngspice and OpenSTA at TT and 250 um | launch errors -76.1 % and -75.7 %, arrival within 1.7 % |
| calculators_part_on_the_spine_and_the_icg_rises | arnoldi against dmp_ceff_elmore on the five paths of the 1 mm spine at TT, and the ICG's rising path | apart by at least 4.23 ps; the rising path is reported |
| own_figure_of_one_path_by_hand | the ICG path, CLK fall to GCLK fall, FF, 500 um, with Abric's Liberty: OpenSTA's printed 84.1214 ps and 118.9912 ps (tests/fixtures/opensta/) against RC ngspice's 85.23 ps and 32.96 ps, and the bench's own_cq_error_max_pct of 5.779148 % at that point | -1.30072 %, +0.67789 % and +5.79430 %, within 0.001 %; the figure within the 0.01605 % that the rounding of the printed clock-to-Q allows |
| icg_listed_at_ss_leaves_the_own_figures_and_is_named | a left-out list of the test's own naming ICGx2 at ss with 12.5 %, OpenSTA with lib/ at tt and ss and 250 um against the bench's printed RC ngspice rows of the ICG | no run at ss, the own figures those of tt alone, and the ss path named with 12.5 % in the notes and in paths.md; with an empty list the ss path is timed and raises own_cq_error_max_pct |
| captured_report_answers_every_arc, _without_the_icg_clock_line_fails, _garbled_or_empty_fails, _with_a_bare_spine_fails, a_swapped_row_is_answered_by_the_single_path | the parser and the pairing on OpenSTA's log of the default case at TT and 250 um (tests/fixtures/opensta/) | every row paired, DFFHQNx2 by edge; a missing CLK line, a garbled line, "No paths found." and an unannotated spine driver fail |

The gate has unit tests just inside and just outside the slew index and the load index, against a list with one path more and one fewer, and the worst error taken from unequal values in both orders, with a missing error never dropped. A garbled entry of the list fails before any run, and so does `abric bench paths` on a case with no list, alone or after a listed case (CLI tests). The CLI test paths_of_a_case_without_a_gated_list_runs_and_prints_the_list runs `abric run` and then `abric paths` on the M8 case, which has no list, at 0.5 mm only. It reads the printed [paths] table back as TOML, compares its gated list with the paths that paths.md gives as gated, in the same order, and reads the case file with the table in place of its own. The printer of the table has unit tests for an empty gate set, one path left out, and the run's order kept in both directions. The checks that stop the bench have their own unit tests: a measurement inside the supply ramp, a measurement that did not trigger or crossed before its start, an aborted transient, a TEMP line unlike its corner, a second analysis at one point, a window too short for its edge or an arrival too far from the expected one, a t_r just under the ladder's bound, and the corner order and corner card figures on unequal values in both orders. The rule that keeps a path for Abric's Liberty has unit tests for a sink missing from the library, a cell listed at one corner only, a listed cell that the library still holds, the driver listed or missing, and a missing or garbled library or list, which fail. The own figures are tested on unequal values in both orders, an error of 10.0001 %, which stays a figure of that value, rows outside the kept set or the gate, a delay that is not positive, and a run that keeps no path, which leaves every own figure with no value and its reason.

## 9 Running a case of one's own

A case of one's own needs a [section] on the kit and a [paths] table that names its clock driver (section 2). It needs no gated list. `abric run CASE` writes its ladders, and `abric paths CASE` then runs the bench at every length of the case. With no list the run has no gated_set_mismatch figure, and after its figures it prints the [paths] table that lists the paths the gate rule of section 5 took, in the order they ran, with each path left out named in a comment with its reason. The table goes in place of the case's own [paths] table, and `abric bench paths CASE` then holds the case to that list. `abric bench paths` refuses a case without a list before any run, and its error names the `abric paths` command that prints the list. With a list, `abric paths` compares it with the gated set as before.

The M8 case has no list and runs this way. `abric run tests/cases/m8_shielded.toml` and then `abric paths tests/cases/m8_shielded.toml`, on the tree of commit c370c4d, ran its 12 points in one session and printed the table below after its figures. The gate rule took 26 of the 30 paths. The four left out are the SS paths at 1 mm whose RC ngspice sink slews lie past the kit's 320 ps index.

```toml
# clock driver of the path bench
[paths]
driver = "BUFx24_ASAP7_75t_R"
# paths that the gate rule takes, 26 of the 30 that ran
# left out, with the reason
#   ss 1000um ICGx2_ASAP7_75t_R, RC ngspice sink slew 368.13 ps outside the slew index 5.00 to 320.00 ps
#   ss 1000um DFFHQNx2_ASAP7_75t_R, RC ngspice sink slews 366.10 and 366.10 ps outside the slew index 5.00 to 320.00 ps
#   ss 1000um DHLx1_ASAP7_75t_L, RC ngspice sink slews 366.09 and 366.09 ps outside the slew index 5.00 to 320.00 ps
#   ss 1000um SDFHx1_ASAP7_75t_SL, RC ngspice sink slews 366.10 and 366.10 ps outside the slew index 5.00 to 320.00 ps
gated = [
    "tt 500um ICGx2_ASAP7_75t_R",
    "tt 500um DFFHQNx2_ASAP7_75t_R",
    "tt 500um DHLx1_ASAP7_75t_L",
    "tt 500um SDFHx1_ASAP7_75t_SL",
    "tt 500um DFFLQNx3_ASAP7_75t_R",
    "tt 1000um ICGx2_ASAP7_75t_R",
    "tt 1000um DFFHQNx2_ASAP7_75t_R",
    "tt 1000um DHLx1_ASAP7_75t_L",
    "tt 1000um SDFHx1_ASAP7_75t_SL",
    "tt 1000um DFFLQNx3_ASAP7_75t_R",
    "ss 500um ICGx2_ASAP7_75t_R",
    "ss 500um DFFHQNx2_ASAP7_75t_R",
    "ss 500um DHLx1_ASAP7_75t_L",
    "ss 500um SDFHx1_ASAP7_75t_SL",
    "ss 500um DFFLQNx3_ASAP7_75t_R",
    "ss 1000um DFFLQNx3_ASAP7_75t_R",
    "ff 500um ICGx2_ASAP7_75t_R",
    "ff 500um DFFHQNx2_ASAP7_75t_R",
    "ff 500um DHLx1_ASAP7_75t_L",
    "ff 500um SDFHx1_ASAP7_75t_SL",
    "ff 500um DFFLQNx3_ASAP7_75t_R",
    "ff 1000um ICGx2_ASAP7_75t_R",
    "ff 1000um DFFHQNx2_ASAP7_75t_R",
    "ff 1000um DHLx1_ASAP7_75t_L",
    "ff 1000um SDFHx1_ASAP7_75t_SL",
    "ff 1000um DFFLQNx3_ASAP7_75t_R",
]
```

The run's figures are not judged, because no signoff row reads the M8 case. The case file keeps no list, so the M8 case runs as a new user's case would.
