* moments.sp : Elmore and D2M delays against ngspice on the RC ladder
* -----------------------------------------------------------------------------
* Case @CASE@. Filled in by @GENERATOR@.

* RC ladder as abric run writes it
@LADDER@

* ramp through the driver, load at the far end
vsource source 0 pwl(0 0 @START@ 0 @END@ 1)
rdriver source near @DRIVER@
xspine near far spine_rc
cload far 0 @LOAD@

.control
set noaskquit

* one netlist, every length by alterparam; Elmore and D2M come from abric
@RUNS@
.endc

.end
