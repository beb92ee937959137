# Abric wire solver

## 1 Design

The wire solver turns a 2-D cross-section of one clock wire and its parallel shields into the loop impedance R(f), L(f) per unit length. Each conductor is split into rectangular filaments, the partial inductance of every filament pair is computed from their exact geometric mean distance, and one symmetric eigendecomposition per case gives the filament currents at every frequency. The return conductors are commoned by equal voltage drop and folded into the signal as reference lead, following the 2-D loop inductance paper (section III, equations 11 to 16).

The per-unit-length partial inductance between filaments i and j is (mu0 / 2 pi) ln(D0 / g_ij), where g_ij is the geometric mean distance of the two rectangles. The closed form of the mean of ln r over both areas is used up to a centre distance of 20 times the largest filament edge. Beyond that a sixth-order moment series is used, because the closed form then loses digits to cancellation; the two agree within 1e-9 at the switch. The reference length D0 is 10 times the diagonal of the box around all filaments of the case, and at least 1 mm. A D0 well past the cross-section keeps L positive definite, and no loop quantity depends on it. Every case in tests/cases has an extent under 100 um and so keeps D0 at 1 mm. Filament resistance per unit length is 1 / (sigma A).

With R the diagonal matrix of filament resistances, M = R^-1/2 L R^-1/2 is decomposed once per case as Q diag(lambda_k) Q^T by the symmetric eigendecomposition of nalgebra, with at most 30 QR sweeps per filament. With A the filament-to-conductor incidence and B = Q^T R^-1/2 A, the conductor admittance at each frequency is Y_c = A^T (R + j w L)^-1 A = B^T diag(1 / (1 + j w lambda_k)) B, which costs a few operations per filament and conductor. The returns are commoned into one conductor, and the loop impedance is Z_ss - Z_sg - Z_gs + Z_gg. The DC resistance is computed exactly from the filament conductances, and L_inf is folded from A^T L^-1 A = B^T diag(1 / lambda_k) B, because at infinite frequency the filament currents are set by L alone. Frequencies are log-spaced from 1 MHz to 200 GHz and are solved in order on one thread. The two_wire bench solves its cases in parallel on rayon.

An eigenvalue that is not positive means that L is not positive definite, as a D0 below the size of the cross-section makes it, and the solve then fails with the case and the eigenvalue named. An eigenvalue under 1e-8 of the largest fails too, because the decomposition gives each eigenvalue only to about the machine epsilon times the largest and L_inf takes its inverse. Only filament resistances many decades apart give such a spread. A decomposition that does not converge is also an error, and no zloop.csv is written after any of these errors. The complex LU of R + j w L at each frequency is kept as a second computation, and the tests hold the sweep to it within 1e-9 at every frequency.

## 2 Technology inputs

The cross-section of a case is built from the technology files of the platform under $FLOW_HOME/platforms/KIT, and readers exist for the asap7 kit only. Each reader is a nom parser that fails on any line it cannot read, naming the file and the line. The files and what is taken from them are listed below.

| file | statements read | used for |
|---|---|---|
| lef/asap7_tech_1x_201209.lef | LAYER blocks (TYPE, DIRECTION, PITCH, WIDTH, SPACING with and without RANGE, SPACINGTABLE PARALLELRUNLENGTH, MAXWIDTH, LEF58_WIDTHTABLE) | track grid, widths and the spacing rule |
| setRC.tcl | set_layer_rc and set_wire_rc | R' and C' of M1 to M7 at minimum width |
| rcx_patterns.rules | RESOVER, OVER, UNDER, DIAGUNDER and OVER UNDER tables | R' of M8 and M9 (RESOVER 0), C' of M8 and M9 (OVER the layer below) |

The other LEF statements are checked for form and not used. A statement must end with its ';', and a word that opens a later line and begins a statement is an error, so a left-out ';' can never swallow the next rule. SPACING rules with an end-of-line, notch, same-net, cut or area condition govern line ends and notches, not two parallel wires, so they are read and not applied. A SPACINGTABLE of another kind than PARALLELRUNLENGTH is an error, because it cannot be applied, as is one whose spacings fall as the width or run length rises.

A wire of N tracks is (N - 1) x pitch + minimum width wide and lies on the tracks across its routing direction, which are set by the x pitch of a VERTICAL layer and the y pitch of a HORIZONTAL one. The spine is centred on the origin with the layer's bottom at y = 0. Shields are placed outward from it in the order listed. Each takes the least gap on the track grid that meets the rule for the wider of its two neighbours at the longest of the case's lengths, or a given spacing_um that must lie on the grid and meet the rule. The rule is the largest of the plain SPACING, any SPACING RANGE that either width falls in, and the SPACINGTABLE entry. A row or column of the table applies when the width or run length is greater than its edge, as LEF defines it, and the first row and column always apply. Geometry is kept in integer picometres until the solver takes it in metres, so the grid and the rule are compared exactly.

The values that are derived or assumed are given below. report.md and `abric section` print each one with its source, and the assumed ones are marked.

| quantity | rule | status |
|---|---|---|
| R' at minimum width | setRC.tcl where it has the layer, else the isolated-wire row of the RCX RESOVER 0 table at the minimum width | read |
| thickness t | 2 x minimum width | assumed |
| conductivity | 1 / (R' x w_min x t), so a minimum-width wire has the platform's DC resistance | derived |
| R' of a wider wire | R' x w_min / w | derived |
| C' at minimum width, M1 to M7 | setRC.tcl | read |
| C' at minimum width, M8 and M9 | the RCX table of the layer over the one below, at the gap to each neighbour, with no metal above | read, context assumed |
| C' of a wider wire | C' at minimum width plus eps0 x eps_r x (w - w_min) / h | assumed |
| eps_r | 3.0 | assumed |
| h, dielectric height to the layer below | t | assumed |

OpenROAD takes set_layer_rc values in the units of the first Liberty it reads, per micron, which are kOhm/um and fF/um on ASAP7. A setRC.tcl value is taken only within a factor of 4 of the RCX rules' value for the same layer, held to the densest row of the capacitance table because setRC.tcl gives a routed average. The M1 capacitance of setRC.tcl (1e-10 fF/um, a fix-up that the file's own comment names) is therefore refused, and an M1 case fails. RCX values are per nanometre of length (Ohm/nm and fF/nm). A unit test holds the setRC.tcl R' of M6 and M7 within 1 % of the RCX RESOVER value (they are 0.2 % apart), so a unit off by a factor of 1000 fails. In the RCX capacitance table each side of the wire takes its coupling and half the fringe at its own gap, interpolated linearly in spacing, and past the last row the last row holds. Note that on the default spine the assumed area term is 0.638 of the 0.697 fF/um, so C' of a wide spine rests on the assumed eps_r and h. The RC and RLC views of release 3 use the same C', so the assumption does not enter the comparison of OpenSTA with ngspice, but it does set Z0 and the time of flight in the Bakoglu verdict.

## 3 Case files

A case is a TOML file in tests/cases/. It either builds its cross-section from the platform in a [section] table or lists its conductors in [[conductor]] entries, never both. Unknown keys are errors. The keys of a built cross-section are given below.

| key | meaning | default |
|---|---|---|
| section.kit | kit under $FLOW_HOME/platforms | required |
| section.layer | routing layer of the spine and shields | required |
| section.lengths_um | lengths to model, the longest of which sets the run length of the spacing rule | required |
| section.transition_ps | 10-90 % transition expected at the spine's input, above 0 and at most 1000 ps, which sets the ladders' segment count | required |
| section.signal.name | name of the signal conductor | spine |
| section.signal.tracks | width in tracks, at least 1 | required |
| section.signal.cells | explicit mesh, [across, up] | automatic |
| section.shield.name | name of a shield | required |
| section.shield.side | left or right, with the shields of one side listed from the spine outward | required |
| section.shield.tracks | width in tracks, at least 1 | required |
| section.shield.spacing_um | gap to the conductor next inward, on the track grid | least legal gap |
| section.shield.cells | explicit mesh, [across, up] | automatic |

A listed conductor takes the keys below. This is how the two-round-wire cases are written.

| key | meaning | default |
|---|---|---|
| conductor.role | signal or return; one signal and at least one return | required |
| conductor.x_um, y_um, width_um, thickness_um | rectangle by its lower-left corner | |
| conductor.centre_um, radius_um | round conductor | |
| conductor.conductivity_s_per_m or sheet_resistance_ohm | material | one is required |
| conductor.cells | explicit mesh, [across, up] or [across the diameter] | automatic |
| conductor.source, source | where each value came from; a source starting with "assumed" marks the value assumed in the report | "case file" |

The keys below apply to both forms.

| key | meaning | default |
|---|---|---|
| name | case name, also the output folder build/NAME | required |
| sweep.f_min_hz, sweep.f_max_hz | band | 1e6, 200e9 |
| sweep.points_per_decade | at least 8 | 16 |
| mesh.max_filaments | filament count limit; going past it is an error | 1500 |
| mesh.grading | ratio of adjacent filament widths toward the edges, 1 to 2 | 1.3 |
| mesh.edge_cell_skin_depths | edge filament, in skin depths at f_max, at most 0.5 | 0.5 |
| mesh.largest_cell_skin_depths | largest filament, in skin depths at f_max | 2.0 |
| mesh.round_cells | least squares across a round conductor | 20 |

A round conductor is filled with square filaments whose centres lie inside its circle, resized so that their total area equals the circle's. An explicit mesh whose edge filament is wider than mesh.edge_cell_skin_depths allows is an error, as are zero or negative sizes, overlapping conductors, a case with no return conductor and a mesh past the filament limit.

## 4 Commands and outputs

The main job is `abric run`, which reads the platform, builds and solves the built-in default case (tests/cases/shielded.toml), fits it as the compact model datasheet describes, and writes build/shielded/. `abric solve CASE` solves any case without the fit, and `abric section CASE` prints the resolved cross-section with the source of every value and solves nothing. Progress lines go to standard error.

| file | contents |
|---|---|
| zloop.csv | two lines that give the exact DC loop resistance and L_inf (`# r_dc_ohm_per_m = VALUE`, `# l_inf_h_per_m = VALUE`), then f_hz, r_ohm_per_m, l_h_per_m at every sweep frequency |
| report.md | cross-section, technology values with their sources and the assumed ones marked, the source of every conductor value, solver settings including the case's D0, R_dc of the signal alone and of the loop, R and L at the band edges, L_inf, wL/R and skin depth at the top frequency, C' of the signal, the monotonic counts, the DR-1 verdict of the default case, and the totals at each of the case's lengths |

## 5 Release 1 figures

The release 1 benches are signoff command benches (`abric bench two-wire`, `dc-limit` and `shielded`), and their limits are the specification's, held in the locked part of the signoff configuration. The values below were printed by `signoff run signoff/abric.toml -v` on 2026-12-19, with the code of commit 95c1c97, in which the default case is built from the LEF.

| figure | definition | limit | value |
|---|---|---|---|
| two_wire.l_error_pct | loop L of two round wires of 1 um radius at 1 MHz against (mu0 / pi)(ln(d / r) + 1/4), worst of d / r = 4, 10 and 40 | 1 % | 0.261 % (at d / r = 4) |
| dc_limit.r_error_pct | loop R of the default case at 1 kHz against the parallel resistance of the signal filaments plus that of the return filaments | 0.1 % | 2.2e-13 %, see below |
| shielded.r_falls | adjacent frequency pairs where R falls by more than 1e-9 relative, default case, read back from zloop.csv | 0 | 0 |
| shielded.l_rises | adjacent frequency pairs where L rises by more than 1e-9 relative | 0 | 0 |

The two-wire formula is the uniform-current loop inductance of two round wires, derived from the partial self and mutual inductances of the 2-D loop inductance paper (section III, equations 1 to 4) with the self geometric mean distance of a disc, r exp(-1/4). Its error comes from filling each circle with about 316 squares. The planted fault flipped mutual changes the sign of Z_sg in the fold and drove two_wire.l_error_pct to 337 % in the same run.

The three benches were run again on 2026-12-19 by `target/release/abric bench two-wire tests/cases/two_wire_d4.toml tests/cases/two_wire_d10.toml tests/cases/two_wire_d40.toml`, `target/release/abric bench dc-limit tests/cases/shielded.toml` and `target/release/abric bench shielded tests/cases/shielded.toml`, once with the code of commit dcc5449 and once with the code of commit 8557fce, in which the sweep uses the eigendecomposition. The two_wire and shielded figures were the same to every printed digit. dc_limit.r_error_pct was 3.726429e-13 % with the per-frequency LU and 2.173750e-13 % with the eigendecomposition, both at round-off, and the table gives the second value. `signoff run signoff/abric.toml` in .ci/run on a clean clone of commit 8e5c4bb, held to two cores, gave the same three figures and drove two_wire.l_error_pct to 337.18 % under the flipped mutual fault.

## 6 Cases

Three cases are built from the platform. The default case is the M9 spine of design review finding DR-1, the M7 case is the minimum-width RC-dominated contrast, and the M8 case is a narrower spine one layer down. Each is placed at the least legal gap on its track grid, which on M8 is 0.52 um because the 0.5 um rule falls between tracks. The figures below are from report.md of `abric solve` on each case on 2026-12-19, with the code of commit 89ffb57.

| case | layer | spine | shields | gap (rule) | R_dc, signal (Ohm/mm) | R_dc, loop (Ohm/mm) | L at 1 MHz (nH/mm) | L_inf (nH/mm) | wL/R at 200 GHz | C' (fF/um) |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|
| shielded | M9 | 25 tracks, 1.96 um | 12 tracks, 0.92 um | 1.0 um (1.0 um) | 181.52 | 374.89 | 0.49139 | 0.42983 | 1.554 | 0.6966, assumed |
| m8_shielded | M8 | 12 tracks, 0.92 um | 6 tracks, 0.44 um | 0.52 um (0.5 um) | 367.24 | 751.18 | 0.48766 | 0.42148 | 0.803 | 0.3503, assumed |
| m7_minimum | M7 | 1 track, 0.032 um | 1 track, 0.032 um | 0.032 um (0.032 um) | 12531.1 | 18796.7 | 0.27929 | 0.21570 | 0.019 | 0.1470 |

The default case's further figures are given below, from the same run.

| figure | value |
|---|---|
| R at 200 GHz | 392.50 Ohm/mm |
| L at 200 GHz | 0.48538 nH/mm |
| skin depth at 200 GHz | 189.9 nm |
| C at 0.25, 0.5, 1 and 2 mm | 174, 348, 697 and 1393 fF |

Its conductivity, 3.5133e7 S/m, makes the DC resistance of a minimum-width M9 wire equal to the RCX rules' 8.89465 Ohm/um at the assumed thickness. wL/R passes 1 inside the band, as design review finding DR-1 expects. In-band dispersion is small, with R rising by 4.7 % and L falling by 1.2 % from 1 MHz to 200 GHz. The M7 case holds 3.7 to 14.7 fF at its three lengths, and its wL/R stays far below 1 at every frequency of the band.

On 2026-12-19, `abric solve` printed the same report.md figures for each of the three cases with the code of commit 8557fce, in which the sweep uses the eigendecomposition, as with the code of commit dcc5449 before it. Only the wording of the D0 row changed, and D0 stayed 1 mm.

## 7 Mesh convergence

The default case was solved on the meshes below by doc/mesh_convergence.sh on 2026-12-19, first with the solver of commit e9360fc on typed-in rectangles and again with commit 89ffb57 on the case built from the LEF, which gave the same figures to every printed digit. The script gave the same table again on 2026-12-19 with the code of commit 8557fce, in which the sweep uses the eigendecomposition, and with the code of commit dcc5449 before it. The automatic mesh uses the rule of half a skin depth at the edge with a grading of 1.3; the others are explicit cells [across, up] of the spine and of each shield, graded at 1.1.

| mesh | cells, spine and shield | filaments | R at 200 GHz (Ohm/mm) | rise of R (Ohm/mm) | L at 200 GHz (nH/mm) | fall of L (pH/mm) | L_inf (nH/mm) |
|---|---|---:|---:|---:|---:|---:|---:|
| automatic | rule | 25 | 391.9489 | 17.0635 | 0.48563 | 5.76 | 0.44231 |
| coarse | [20, 2], [10, 2] | 80 | 392.2228 | 17.3374 | 0.48546 | 5.93 | 0.44031 |
| medium | [40, 2], [20, 2] | 160 | 392.4323 | 17.5469 | 0.48539 | 6.00 | 0.43575 |
| default | [60, 4], [30, 4] | 480 | 392.4986 | 17.6132 | 0.48538 | 6.01 | 0.42983 |
| fine | [100, 4], [50, 4] | 800 | 392.5121 | 17.6267 | 0.48537 | 6.02 | 0.42903 |
| reference | [160, 6], [80, 6] | 1920 | 392.5260 | 17.6406 | 0.48537 | 6.02 | 0.42741 |

Against the reference, the default mesh's rise of R is 0.16 % low and its fall of L agrees to the 0.01 pH/mm printed. The automatic rule leaves the rise of R 3.3 % low and the fall of L 4 % low, so the default case sets its cells explicitly. Note that L_inf has not converged at 1,920 filaments (0.6 % below the default mesh's), because the current of a perfect conductor is singular at a strip's edges. A fit that subtracts L_inf must therefore use the same mesh as the zloop.csv it fits.

## 8 Speed

Sweep time was measured by `taskset -c 7 cargo bench --bench solve_time` on 2026-12-19, with the code of commit 8557fce, on an 8-core machine of this workplace. The bench runs inside a rayon pool of one thread, and taskset held it to one core. The cross-section is the default one with explicit cells, swept at the default 86 frequencies from 1 MHz to 200 GHz. The whole sweep counts the eigendecomposition once. One complex LU of the filament impedance, the median of three frequencies, is given for comparison.

| filaments | partial matrices (s) | decomposition (s) | sweep with decomposition (s) | frequencies | sweep / decomposition | one LU, median of 3 (s) |
|---:|---:|---:|---:|---:|---:|---:|
| 200 | 0.006 | 0.014 | 0.014 | 86 | 1.030 | 0.007 |
| 600 | 0.047 | 0.314 | 0.315 | 86 | 1.003 | 0.162 |
| 1500 | 0.190 | 3.681 | 3.683 | 86 | 1.000 | 2.643 |

The 86 frequencies add at most 3 % to the decomposition at every size, well inside the design's target of 2 times. The decomposition grows roughly as the cube of the filament count and costs 1.4 to 2 LUs, where the per-frequency LU of earlier commits needed 86 of them.

The default case (480 filaments) was solved on one thread by `RAYON_NUM_THREADS=1 taskset -c 7 target/release/abric solve tests/cases/shielded.toml` in the same session. Its progress lines gave 0.149 s for the decomposition and 0.001 s for the 86 frequencies after it, so the whole sweep took 1.01 times its decomposition. The command with `--quiet` took 0.15 s in all, where the code of commit dcc5449 took 5.4 s on one thread and 1.1 s on all 8 cores.
