* paths_measure.sp : measurements of the clock paths of case @CASE@
* -----------------------------------------------------------------------------
* Filled in by @GENERATOR@.
* The session deck beside this one stores each point's waveforms in POINT.raw, and each
* measurement reads them back, so that a changed measurement needs no new transient.

.control
set noaskquit
@MEASURES@

* the deck holds no circuit, which ngspice calls an error once the control block ends
quit
.endc

.end
