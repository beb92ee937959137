* paths.sp : clock paths of case @CASE@ in one ngspice session
* -----------------------------------------------------------------------------
* Filled in by @GENERATOR@.
* @CARD_NOTE@

.param corner=0 vsup=0.7 len=@LENGTH@ wire=0 half=@HALF@ arrival=@ARRIVAL@

* models and cells
@INCLUDES@

* supply ramp from 0; every measurement starts after it
vdd vdd 0 pwl(0 0 @SUPPLY_RAMP@ {vsup})

* ideal clock ramp, @TRANSITION@ 10-90 %
vsource source 0 pulse(0 {vsup} @START@ @EDGE@ @EDGE@ {half-@EDGE@} {2*half})

@PATHS@
@INVERTERS@
.options klu method=@METHOD@

.control
set noaskquit

* corners by alterparam and reset, then option temp, because one given before the reset is lost
@RUNS@
.endc

.end
