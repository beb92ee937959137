* step_playback.sp : RLC ladder against the filament netlist, step
* -----------------------------------------------------------------------------
* Case @CASE@ at @LENGTH_UM@ um, @SEGMENTS@ segments in each model. Filled in by @GENERATOR@.

.options klu

* RLC ladder as abric run writes it
@LADDER@

* filament netlist of one segment, @SEGMENT_UM@ um
@FILAMENT_SEGMENT@

* ramp through the driver
vsource source 0 pwl(0 0 @START@ 0 @END@ 1)

* RLC ladder into the load
rladder source ladder_in @DRIVER@
xladder ladder_in ladder_far spine_rlc len=@LENGTH@
cladder ladder_far 0 @LOAD@

* filament netlist segment by segment, C/2 from signal to return at each end
rfilament source f0 @DRIVER@
@CHAIN@
cfilament f@SEGMENTS@ r@SEGMENTS@ @LOAD@

.control
set noaskquit

* a measurement that does not trigger leaves its -1, and no figure is printed
let delay_ladder = -1
let delay_filament = -1
let slew_ladder = -1
let slew_filament = -1

tran @STEP@ @STOP@ 0 @STEP@
let far_filament = v(f@SEGMENTS@) - v(r@SEGMENTS@)
meas tran delay_ladder trig v(source) val=0.5 rise=1 targ v(ladder_far) val=0.5 rise=1
meas tran delay_filament trig v(source) val=0.5 rise=1 targ far_filament val=0.5 rise=1
meas tran slew_ladder trig v(ladder_far) val=0.2 rise=1 targ v(ladder_far) val=0.8 rise=1
meas tran slew_filament trig far_filament val=0.2 rise=1 targ far_filament val=0.8 rise=1

* figures against max(5 % of the filament netlist's value, 2 ps)
setplot const
let measured = (delay_ladder gt 0) * (delay_filament gt 0) * (slew_ladder gt 0) * (slew_filament gt 0)
if measured
  let delay_bound = 0.05 * delay_filament
  if delay_bound < 2e-12
    let delay_bound = 2e-12
  end
  let slew_bound = 0.05 * slew_filament
  if slew_bound < 2e-12
    let slew_bound = 2e-12
  end
  let delay_bound_ratio = abs(delay_ladder - delay_filament) / delay_bound
  let slew_bound_ratio = abs(slew_ladder - slew_filament) / slew_bound
  let delay_ladder_ps = 1e12 * delay_ladder
  let delay_filament_ps = 1e12 * delay_filament
  let slew_ladder_ps = 1e12 * slew_ladder
  let slew_filament_ps = 1e12 * slew_filament
  print delay_bound_ratio slew_bound_ratio delay_ladder_ps delay_filament_ps slew_ladder_ps slew_filament_ps
else
  echo "step_playback: a measurement did not trigger, so no figure is printed"
end
.endc

.end
