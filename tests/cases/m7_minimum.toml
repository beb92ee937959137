# -----------------------------------------------------------------------------
# m7_minimum.toml : minimum-width M7 clock wire, the RC-dominated contrast
# -----------------------------------------------------------------------------

name = "m7_minimum"
description = """
Minimum-width M7 clock wire (one track, 0.032 um) with a one-track VSS and VDD
shield at the least legal spacing, at lengths of 25, 50 and 100 um."""

[section]
kit = "asap7"
layer = "M7"
lengths_um = [25.0, 50.0, 100.0]
# 10-90 % transition at the spine's input, set to 10 ps until the path bench
# measures the clock buffer's own output; it sets the ladders' segment count.
transition_ps = 10.0

[section.signal]
name = "spine"
tracks = 1
cells = [4, 8]

[[section.shield]]
name = "vss"
side = "left"
tracks = 1
cells = [4, 8]

[[section.shield]]
name = "vdd"
side = "right"
tracks = 1
cells = [4, 8]

# clock driver of the path bench
# BUFx4 drives it, because these ladders hold 3.7 to 14.7 fF, below BUFx24's
# smallest load index point.
[paths]
driver = "BUFx4_ASAP7_75t_R"
# paths whose RC ngspice sink slews lie inside the kit's clock slew index (5 to
# 320 ps) and whose load lies inside the driver's load index: every path
gated = [
    "tt 25um ICGx2_ASAP7_75t_R",
    "tt 25um DFFHQNx2_ASAP7_75t_R",
    "tt 25um DHLx1_ASAP7_75t_L",
    "tt 25um SDFHx1_ASAP7_75t_SL",
    "tt 25um DFFLQNx3_ASAP7_75t_R",
    "tt 50um ICGx2_ASAP7_75t_R",
    "tt 50um DFFHQNx2_ASAP7_75t_R",
    "tt 50um DHLx1_ASAP7_75t_L",
    "tt 50um SDFHx1_ASAP7_75t_SL",
    "tt 50um DFFLQNx3_ASAP7_75t_R",
    "tt 100um ICGx2_ASAP7_75t_R",
    "tt 100um DFFHQNx2_ASAP7_75t_R",
    "tt 100um DHLx1_ASAP7_75t_L",
    "tt 100um SDFHx1_ASAP7_75t_SL",
    "tt 100um DFFLQNx3_ASAP7_75t_R",
    "ss 25um ICGx2_ASAP7_75t_R",
    "ss 25um DFFHQNx2_ASAP7_75t_R",
    "ss 25um DHLx1_ASAP7_75t_L",
    "ss 25um SDFHx1_ASAP7_75t_SL",
    "ss 25um DFFLQNx3_ASAP7_75t_R",
    "ss 50um ICGx2_ASAP7_75t_R",
    "ss 50um DFFHQNx2_ASAP7_75t_R",
    "ss 50um DHLx1_ASAP7_75t_L",
    "ss 50um SDFHx1_ASAP7_75t_SL",
    "ss 50um DFFLQNx3_ASAP7_75t_R",
    "ss 100um ICGx2_ASAP7_75t_R",
    "ss 100um DFFHQNx2_ASAP7_75t_R",
    "ss 100um DHLx1_ASAP7_75t_L",
    "ss 100um SDFHx1_ASAP7_75t_SL",
    "ss 100um DFFLQNx3_ASAP7_75t_R",
    "ff 25um ICGx2_ASAP7_75t_R",
    "ff 25um DFFHQNx2_ASAP7_75t_R",
    "ff 25um DHLx1_ASAP7_75t_L",
    "ff 25um SDFHx1_ASAP7_75t_SL",
    "ff 25um DFFLQNx3_ASAP7_75t_R",
    "ff 50um ICGx2_ASAP7_75t_R",
    "ff 50um DFFHQNx2_ASAP7_75t_R",
    "ff 50um DHLx1_ASAP7_75t_L",
    "ff 50um SDFHx1_ASAP7_75t_SL",
    "ff 50um DFFLQNx3_ASAP7_75t_R",
    "ff 100um ICGx2_ASAP7_75t_R",
    "ff 100um DFFHQNx2_ASAP7_75t_R",
    "ff 100um DHLx1_ASAP7_75t_L",
    "ff 100um SDFHx1_ASAP7_75t_SL",
    "ff 100um DFFLQNx3_ASAP7_75t_R",
]
