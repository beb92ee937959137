* ladder_delay.sp : far-end delay of the RLC and RC ladders at each length
* -----------------------------------------------------------------------------
* Case @CASE@. Filled in by @GENERATOR@.

.include spine_rlc.sp
.include spine_rc.sp

* ramp through the driver, load at each far end
vsource source 0 pwl(0 0 @START@ 0 @END@ 1)
rrlc source rlc_in @DRIVER@
xrlc rlc_in rlc_far spine_rlc
crlc rlc_far 0 @LOAD@
rrc source rc_in @DRIVER@
xrc rc_in rc_far spine_rc
crc rc_far 0 @LOAD@

.control
set noaskquit

* one netlist per ladder, every length by alterparam
@RUNS@
.endc

.end
