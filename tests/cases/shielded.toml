# -----------------------------------------------------------------------------
# shielded.toml : default case, M9 clock spine between VSS and VDD shields
# -----------------------------------------------------------------------------
# These rectangles stand in for the cross-section builder until the ASAP7 LEF
# and RC readers exist. Each number below was typed in from the platform files
# named in its source line, and each will then be read from them instead.

name = "shielded"
description = """
M9 clock spine of 25 tracks (1.96 um) with one VSS and one VDD shield of 12 tracks
(0.92 um) at 1.0 um spacing, entered as explicit rectangles until the LEF reader exists."""

[source]
spacing = "SPACINGTABLE PARALLELRUNLENGTH of M9 in the ASAP7 technology LEF: 1.0 um for a width over 0.99975 um at a run length over 1.79975 um (typed in)"

# Mesh from the convergence study of the wire solver datasheet, section 6:
# 60 x 4 and 30 x 4 cells graded at 1.1 put the loop R at 200 GHz within
# 0.01 % of a 1,920-filament run, where the automatic rule of half a skin depth
# at the edge left it 0.15 % low.
[mesh]
max_filaments = 1500
grading = 1.1

[[conductor]]
name = "spine"
role = "signal"
x_um = -0.98
y_um = 0.0
width_um = 1.96
thickness_um = 0.08
conductivity_s_per_m = 3.5133479e7
cells = [60, 4]

[conductor.source]
x_um = "centred on the origin"
y_um = "M9 bottom taken as the origin"
width_um = "ASAP7 technology LEF, M9 WIDTH 0.04 um and PITCH 0.08 um, 25 tracks (typed in)"
thickness_um = "assumed, 2 x M9 minimum width"
conductivity_s_per_m = "derived, 1 / (R' x w_min x t) with R' = 0.00889465 kOhm/um from rcx_patterns.rules Metal 9 RESOVER at 0.04 um (typed in) and the assumed thickness"

[[conductor]]
name = "vss"
role = "return"
x_um = -2.90
y_um = 0.0
width_um = 0.92
thickness_um = 0.08
conductivity_s_per_m = 3.5133479e7
cells = [30, 4]

[conductor.source]
x_um = "spine edge less the 1.0 um spacing and the shield width"
y_um = "M9 bottom taken as the origin"
width_um = "ASAP7 technology LEF, M9 WIDTH 0.04 um and PITCH 0.08 um, 12 tracks (typed in)"
thickness_um = "assumed, 2 x M9 minimum width"
conductivity_s_per_m = "derived as for the spine"

[[conductor]]
name = "vdd"
role = "return"
x_um = 1.98
y_um = 0.0
width_um = 0.92
thickness_um = 0.08
conductivity_s_per_m = 3.5133479e7
cells = [30, 4]

[conductor.source]
x_um = "spine edge plus the 1.0 um spacing"
y_um = "M9 bottom taken as the origin"
width_um = "ASAP7 technology LEF, M9 WIDTH 0.04 um and PITCH 0.08 um, 12 tracks (typed in)"
thickness_um = "assumed, 2 x M9 minimum width"
conductivity_s_per_m = "derived as for the spine"
