* path_playback.sp : RLC ladder against the filament netlist between kit cells
* -----------------------------------------------------------------------------
* Case @CASE@ at @LENGTH_UM@ um, @SEGMENTS@ segments in each model, @DRIVER@ into @SINK@.
* Filled in by @GENERATOR@. The cells and their models come from the run's header.

* RLC ladder as abric run writes it
@LADDER@

* filament netlist of one segment, @SEGMENT_UM@ um
@FILAMENT_SEGMENT@

* supply ramp from 0; every measurement starts after it
vsupply vdd 0 pwl(0 0 @SUPPLY_RAMP@ {vdd})

* ideal clock ramp, @TRANSITION@ 10-90 %, half period @HALF@
vsource source 0 pulse(0 {vdd} @START@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)

* written ladder between the cells
@LADDER_PATH@

* filament netlist between the same cells
* The sink's rails sit on the return's far end, so its clock pin current comes back through the
* shields as it does in the ladder's folded series branch.
@FILAMENT_PATH@

.options klu method=@METHOD@

.control
set noaskquit

* a measurement that does not trigger leaves its -1, and no figure is printed
@START_VALUES@

tran @STEP@ @STOP@ 0 @STEP@ uic
meas tran supply find v(vdd) at=@START@
let level_half = 0.5 * supply
let level_low = 0.1 * supply
let level_high = 0.9 * supply
let pin_filament = v(@FAR@) - v(@RETURN_FAR@)
let out_filament = v(filament_out) - v(@RETURN_FAR@)

* each edge at the sink pin and the output, both models
@MEASURES@

@FIGURES@
.endc

.end
