# -----------------------------------------------------------------------------
# shielded_playback.toml : default cross-section on a 48-filament playback mesh
# -----------------------------------------------------------------------------

name = "shielded_playback"
description = """
The default case's M9 spine of 25 tracks between VSS and VDD shields of 12 tracks,
meshed coarsely enough that its full filament netlist stays small in ngspice."""

[section]
kit = "asap7"
layer = "M9"
lengths_um = [250.0, 500.0, 1000.0, 2000.0]
# 10-90 % transition at the spine's input, set to 10 ps until the path bench
# measures the clock buffer's own output; it sets the ladders' segment count.
transition_ps = 10.0

# 12 x 2 and 6 x 2 cells at the largest grading give 48 filaments, whose edge
# cells still meet half a skin depth at 200 GHz.
[section.signal]
name = "spine"
tracks = 25
cells = [12, 2]

[[section.shield]]
name = "vss"
side = "left"
tracks = 12
cells = [6, 2]

[[section.shield]]
name = "vdd"
side = "right"
tracks = 12
cells = [6, 2]

[mesh]
max_filaments = 48
grading = 2.0

# clock driver of the path bench
[paths]
driver = "BUFx24_ASAP7_75t_R"
