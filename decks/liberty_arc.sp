* liberty_arc.sp : @CELL@, @WHAT@, corner @CORNER@
* -----------------------------------------------------------------------------
* Filled in by @GENERATOR@.

.include @CARD@
.include @NETLIST@
.temp @TEMP@

* supply and side inputs
vvss vss 0 0
vvdd vdd 0 @VDD@
@SIDES@

* input edge and load, altered at each point
vin @INPUT@ 0 pwl(0 0 1 0)
xcell @PORTS@
cload @OUTPUT@ 0 1f

* The DC operating point of BUFx4 at TT failed at the default abstol of 1 pA; 1 nA moved
* no delay by more than 0.03 ps at SS. The parasitic nodes hold charges far below the default
* chgtol of 1e-14 C, and with it gear stopped on "Timestep too small" in ICGx2's searches.
.options klu method=@METHOD@ abstol=1e-9 chgtol=1e-16 trtol=0.15

.control
set noaskquit
@POINTS@
echo "abric end"
.endc

.end
