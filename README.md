# Abric

Abric is a clock-timing sign-off tool for long top-metal clock spines on ASAP7. It solves a 2-D filament model of a shielded clock wire into its loop resistance and inductance R(f), L(f), and will fit them to a compact Foster ladder, write SPEF and ngspice models, and report path by path where OpenSTA's RC answer and a transistor-level ngspice run of ASAP7 clock paths part ways. It is one Rust crate (nalgebra, num-complex, rayon, clap, nom, serde, toml), and every crate it names is served by crates.io.

Release 1 is built. The cross-section of a case is read from the ASAP7 technology LEF, setRC.tcl and the RCX rules under $FLOW_HOME/platforms/asap7, and every value that has to be assumed is printed in the report. The readers, case files, figures, mesh study and speed are given in the wire solver datasheet in doc/. Everything not built yet is listed under brief: in signoff/pending, which CI prints.

## Commands

The main job builds the built-in default case from the platform, an M9 spine between a VSS and a VDD shield, solves it, and writes build/shielded/zloop.csv and build/shielded/report.md.

    make run

The tests build the crate, run the unit tests and run signoff on what was just built.

    make test

`abric section CASE` prints the resolved cross-section of a case with the source of every value, `abric solve CASE` solves any case file, and `abric bench NAME` prints a release 1 figure as `name = value` for signoff.

## Tools

The following tools must be on the machine. CI installs the Debian packages it needs and fails if a tool is missing.

| tool | use |
|---|---|
| Rust and cargo | build; CI sets RUSTUP_HOME=/root/.rustup and keeps CARGO_HOME in build/ |
| ngspice 45 with OSDI (bsimcmg.osdi) | playback and path simulation (releases 2 and 3) |
| OpenSTA (sta) | timing of the clock paths (release 3) |
| Yosys | mapping a counter with the written Liberty (release 3) |
| OpenROAD flow scripts, asap7 platform | the technology LEF, setRC.tcl and the RCX rules, read from $FLOW_HOME/platforms/asap7 |
| signoff | the project's sign-off command, configured in signoff/abric.toml |

The ASAP7 platform is read from $FLOW_HOME/platforms/asap7 and the kit from $PDK_ROOT/asap7. FLOW_HOME must be set, and a case fails with a clear error when it is not.

## Sign-off

CI runs `signoff run signoff/abric.toml` whole and fails when it fails or when an accuracy check stands in signoff/pending. Only SIGNOFF PASS on signoff's last line is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Layout

The folders follow the stages of the architecture.

| path | contents |
|---|---|
| src/tech/ | readers of the technology LEF, setRC.tcl and the RCX rules |
| src/section/ | case files, the cross-section builder and meshing |
| src/field/ | geometric mean distance, partial inductance, loop folding, sweep, zloop.csv |
| src/bench.rs | release 1 figures for signoff |
| tests/cases/ | case files written by the project |
| tests/faults/ | planted bugs, each a patch that signoff applies to a copy |
| signoff/ | abric.toml, the locked abric.limits.toml that it includes, and pending |
| doc/ | solver datasheet, design review table |
| benches/ | solve time against filament count |
