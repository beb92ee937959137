# -----------------------------------------------------------------------------
# shielded.toml : default case, M9 clock spine between VSS and VDD shields
# -----------------------------------------------------------------------------

name = "shielded"
description = """
M9 clock spine of 25 tracks (1.96 um) with one VSS and one VDD shield of 12 tracks
(0.92 um) at the spacing that the M9 SPACINGTABLE requires."""

[section]
kit = "asap7"
layer = "M9"
lengths_um = [250.0, 500.0, 1000.0, 2000.0]
# 10-90 % transition at the spine's input, set to 10 ps until the path bench
# measures the clock buffer's own output; it sets the ladders' segment count.
transition_ps = 10.0

# Mesh from the convergence study of the wire solver datasheet, section 7:
# 60 x 4 and 30 x 4 cells graded at 1.1 put the loop R at 200 GHz within
# 0.01 % of a 1,920-filament run, where the automatic rule of half a skin depth
# at the edge left it 0.15 % low.
[section.signal]
name = "spine"
tracks = 25
cells = [60, 4]

[[section.shield]]
name = "vss"
side = "left"
tracks = 12
cells = [30, 4]

[[section.shield]]
name = "vdd"
side = "right"
tracks = 12
cells = [30, 4]

[mesh]
max_filaments = 1500
grading = 1.1

# clock driver of the path bench
[paths]
driver = "BUFx24_ASAP7_75t_R"
# paths whose RC ngspice sink slews lie inside the kit's clock slew index (5 to
# 320 ps) and whose load lies inside the driver's load index; at 1 and 2 mm the
# sink slews pass 320 ps at every corner
gated = [
    "tt 250um ICGx2_ASAP7_75t_R",
    "tt 250um DFFHQNx2_ASAP7_75t_R",
    "tt 250um DHLx1_ASAP7_75t_L",
    "tt 250um SDFHx1_ASAP7_75t_SL",
    "tt 250um DFFLQNx3_ASAP7_75t_R",
    "tt 500um ICGx2_ASAP7_75t_R",
    "tt 500um DFFHQNx2_ASAP7_75t_R",
    "tt 500um DHLx1_ASAP7_75t_L",
    "tt 500um SDFHx1_ASAP7_75t_SL",
    "tt 500um DFFLQNx3_ASAP7_75t_R",
    "ss 250um ICGx2_ASAP7_75t_R",
    "ss 250um DFFHQNx2_ASAP7_75t_R",
    "ss 250um DHLx1_ASAP7_75t_L",
    "ss 250um SDFHx1_ASAP7_75t_SL",
    "ss 250um DFFLQNx3_ASAP7_75t_R",
    "ss 500um ICGx2_ASAP7_75t_R",
    "ss 500um DFFHQNx2_ASAP7_75t_R",
    "ss 500um DHLx1_ASAP7_75t_L",
    "ss 500um SDFHx1_ASAP7_75t_SL",
    "ss 500um DFFLQNx3_ASAP7_75t_R",
    "ff 250um ICGx2_ASAP7_75t_R",
    "ff 250um DFFHQNx2_ASAP7_75t_R",
    "ff 250um DHLx1_ASAP7_75t_L",
    "ff 250um SDFHx1_ASAP7_75t_SL",
    "ff 250um DFFLQNx3_ASAP7_75t_R",
    "ff 500um ICGx2_ASAP7_75t_R",
    "ff 500um DFFHQNx2_ASAP7_75t_R",
    "ff 500um DHLx1_ASAP7_75t_L",
    "ff 500um SDFHx1_ASAP7_75t_SL",
    "ff 500um DFFLQNx3_ASAP7_75t_R",
]
