# -----------------------------------------------------------------------------
# m8_shielded.toml : M8 clock spine between VSS and VDD shields
# -----------------------------------------------------------------------------

name = "m8_shielded"
description = """
M8 clock spine of 12 tracks (0.92 um) with one VSS and one VDD shield of 6 tracks
(0.44 um) at the spacing that the M8 SPACINGTABLE requires, at 0.5 and 1 mm."""

[section]
kit = "asap7"
layer = "M8"
lengths_um = [500.0, 1000.0]
# 10-90 % transition at the spine's input, set to 10 ps until the path bench
# measures the clock buffer's own output; it sets the ladders' segment count.
transition_ps = 10.0

[section.signal]
name = "spine"
tracks = 12
cells = [30, 4]

[[section.shield]]
name = "vss"
side = "left"
tracks = 6
cells = [16, 4]

[[section.shield]]
name = "vdd"
side = "right"
tracks = 6
cells = [16, 4]

[mesh]
grading = 1.1

# clock driver of the path bench
[paths]
driver = "BUFx24_ASAP7_75t_R"
