# Abric

Abric is a clock-timing sign-off tool for long top-metal clock spines on ASAP7. It solves a 2-D filament model of a shielded clock wire into its loop resistance and inductance R(f), L(f), fits them to a compact Foster network, writes ngspice ladders and SPEF of the spine, runs ASAP7 clock paths through it at transistor level in ngspice, and reports path by path where OpenSTA's RC answer and that run part ways. It is one Rust crate (nalgebra, num-complex, rayon, clap, nom, serde, serde_json, toml, flate2, plotters), and every crate it names is served by the crates registry.

Release 1 is built. The cross-section of a case is read from the ASAP7 technology LEF, setRC.tcl and the RCX rules under $FLOW_HOME/platforms/asap7, and every value that has to be assumed is printed in the report. The readers, case files, figures, mesh study and speed are given in the wire solver datasheet in doc/.

Release 2 is built. The Foster fit, the RLC and RC ladders, the AC and step playback in ngspice against the full filament netlist, the same ladder played back between the kit's clock buffer and ICGx2 netlists against the filament netlist between the same cells, the SPEF of each length read by OpenSTA, and the Elmore and D2M delays against ngspice are given in the compact model datasheet in doc/.

Release 3 is built. The path bench runs five clock paths of a case (its clock buffer, the spine and one sink each) in one ngspice session over the kit corners tt, ss and ff, every length and both wire models, from the kit's cell netlists and a merged corner card. OpenSTA times the same paths with the kit's NLDM Liberty and the written SPEF of each length, and spec rows hold its clock arrival and its clock arrival plus clock-to-Q to 10 % of the RC ngspice run on the paths that lie inside the kit's table index. Abric's own clock-cell Liberty holds every cell of those paths (the two clock buffers, ICGx2, the flip-flops DFFHQNx2 and DFFLQNx3, the latch DHLx1 and the scan flip-flop SDFHx1) with INVx1 and NAND2xp5 at the three corners, characterised in ngspice from the kit's cell netlists and committed in lib/. signoff's liberty, logic, arcs and reference checks judge it, Yosys maps a 4-bit comparator and a 4-bit counter with each corner's library and OpenSTA times the results, and OpenSTA times all five paths of the path bench with it alone, held to 10 % of RC ngspice. `abric liberty` characterises the library again and `abric bench paths CASE` times the paths with both libraries. To bench a case of your own, give it a `[paths]` driver, run `abric run CASE` and then `abric paths CASE`, and put the `[paths]` table it prints, which lists the paths the gate takes, into the case file before running `abric bench paths CASE`. The path bench and the Liberty datasheets in doc/ give the design and the results. The studies that follow release 3 and everything else not built yet are listed under brief: in signoff/pending, which CI prints.

## Commands

The main job builds the built-in default case from the platform, an M9 spine between a VSS and a VDD shield, solves and fits it, writes its ladders and the SPEF of each length, and writes zloop.csv, report.md, foster.json, fit.md, spine_rlc.sp, spine_rc.sp, spine_LEN.spef, clock_path.v and moments.sp to build/shielded/. OpenSTA reads every SPEF with the kit's TT Liberty, and a warning or an error stops the run. report.md ends with the far-end delays of both ladders, and with the Elmore, D2M, ngspice and OpenSTA delays of the RC ladder at each length.

    make run

The tests build the crate, run the unit and integration tests, write the models of the CI sample afresh (`make models`) and run signoff on what was just built. Each of these stages prints its time as it ends.

    make test

`abric section CASE` prints the resolved cross-section of a case with the source of every value, `abric solve CASE` solves any case file, `abric fit CASE` fits build/CASE/zloop.csv, `abric ladders CASE` writes the ladders of a fitted case and runs their delays, `abric spef CASE` writes the SPEF of each length of a case with ladders, has OpenSTA read each, and runs the moments deck, `abric playback CASE` writes the AC, step and (for a case that names a clock driver) path playback decks of a case with ladders, `abric liberty` characterises every clock cell at every corner on all cores and writes lib/, `abric liberty --cell NAME` one cell, `abric liberty --sample` the CI sample into build/lib/ (with `--cell NAME`, that cell's sampled groups alone), and `abric liberty --prepare` the prepared cell netlists alone. `abric paths [CASE]` runs the path bench of a case with ladders at every corner, length and wire model, times the same paths in OpenSTA, and writes build/CASE/paths.md, the clock path section of build/CASE/report.md and its two error histograms as SVG, and `abric bench NAME` prints a bench's figures as `name = value` for signoff. A path session whose deck, included files, OSDI model and ngspice release are those of its last run, recorded in build/runs/paths/CASE/paths.inputs, is not simulated again, and its stored waveforms are measured afresh (the path bench datasheet, section 1).

## Tools

The following tools must be on the machine. CI installs the Debian packages it needs and fails if a tool is missing.

| tool | use |
|---|---|
| Rust and cargo | build; CI sets RUSTUP_HOME=/root/.rustup and keeps CARGO_HOME in build/ |
| ngspice 45 with OSDI (bsimcmg.osdi) | playback and path simulation (releases 2 and 3) |
| OpenSTA (sta) | reading every written SPEF (release 2) and timing of the clock paths (release 3) |
| Yosys | mapping a small design with each written Liberty (release 3) |
| OpenROAD flow scripts, asap7 platform | the technology LEF, setRC.tcl and the RCX rules, read from $FLOW_HOME/platforms/asap7 |
| signoff | the project's sign-off command, configured in signoff/abric.toml |

The ASAP7 platform is read from $FLOW_HOME/platforms/asap7, and the kit's cell netlists, model cards and OSDI model from $PDK_ROOT/asap7. FLOW_HOME and PDK_ROOT must be set, and a stage that needs one fails with a clear error when it is not. CI takes /opt/orfs/flow and /opt/pdk when they are not set.

## Sign-off

CI runs `signoff run signoff/abric.toml` whole and fails when it fails or when an accuracy check stands in signoff/pending. Only SIGNOFF PASS on signoff's last line is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Layout

The folders follow the stages of the architecture. From the bottom up they are error, tech, section, field, fit, net, spice, sta, bench, delays, report, liberty and paths, with lib.rs and main.rs on top. A file imports only from its own stage or a stage below it, and no files import each other in a circle. tests/layers.rs checks this.

| path | contents |
|---|---|
| src/tech/ | readers of the technology LEF, setRC.tcl, the RCX rules and the kit's NLDM Liberty |
| src/section/ | case files, the cross-section builder and meshing |
| src/field/ | geometric mean distance, partial inductance, loop folding, sweep, zloop.csv |
| src/fit/ | rational fit, real poles, residues, Foster network, foster.json and fit.md |
| src/net/ | netlists of one segment, full filament and Foster, the RLC and RC ladders of a fitted case, gate-level netlists, SPEF, Elmore and D2M |
| src/spice/ | deck templates filled in, ngspice runs and the record of their inputs, far-end delays of the ladders, the moments deck, the AC and step playback decks, kit netlist preparation, the merged corner card and the run setup of the cell and path stages |
| src/liberty/ | clock-cell table, index grids and added points, delay, capacitance and constraint runs, Liberty writer and reader, left-out cells |
| src/paths/ | arc table, path deck, path playback deck, windows, session log, corner checks, OpenSTA runs, gate and comparison, histograms, Bakoglu verdict, paths.md |
| src/sta/ | OpenSTA runs and the reading of their logs and path reports |
| src/delays.rs | the SPEF stage: SPEF, OpenSTA and moments of each length |
| src/bench.rs | release 1 figures for signoff |
| decks/ | SPICE deck templates |
| sta/ | OpenSTA Tcl and Yosys script templates |
| tests/cases/ | case files and the Verilog designs of the Liberty reader check, written by the project |
| tests/fixtures/ | inputs from elsewhere, such as captured OpenSTA logs |
| tests/*.rs | integration tests, among them ngspice runs of the written netlists |
| tests/faults/ | planted bugs, each a patch that signoff applies to a copy |
| signoff/ | abric.toml, the locked abric.limits.toml that it includes, pending, and held.toml while a cell is left out |
| lib/ | Abric's clock-cell Liberty of each corner, generated by abric liberty; left_out.toml; held/ while a cell is left out |
| doc/ | wire solver, compact model, path bench and Liberty datasheets, fit report of the default case, design review table |
| benches/ | solve time against filament count |
