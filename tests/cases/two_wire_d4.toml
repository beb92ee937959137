# -----------------------------------------------------------------------------
# two_wire_d4.toml : two round wires, d / r = 4, for the two_wire figure
# -----------------------------------------------------------------------------

name = "two_wire_d4"
description = "Two round wires of 1 um radius at 4 um centre distance, one signal and one return."

[sweep]
f_min_hz = 1.0e3
f_max_hz = 1.0e6
points_per_decade = 8

[mesh]
round_cells = 20

[[conductor]]
name = "signal"
role = "signal"
centre_um = [-2.0, 0.0]
radius_um = 1.0
conductivity_s_per_m = 5.8e7

[conductor.source]
conductivity_s_per_m = "assumed, copper; L at 1 MHz does not depend on it while the radius is far below the skin depth"

[[conductor]]
name = "return"
role = "return"
centre_um = [2.0, 0.0]
radius_um = 1.0
conductivity_s_per_m = 5.8e7

[conductor.source]
conductivity_s_per_m = "assumed, copper"
