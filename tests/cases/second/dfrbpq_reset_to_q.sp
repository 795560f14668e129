* sg13g2_dfrbpq_2 RESET_B to Q in every level of CLK and D, apart from the project's deck writer
.lib cornerMOSlv.lib @PROCESS@
.include @SPICE@
.temp @TEMP@

* each state: D rises and a clock pulse stores Q = 1, CLK and D take the state's levels, then RESET_B
* falls (measured) and rises again, and CLK and D return low
VVDD VDD 0 @VDD@
VRESET RESET_B 0 PWL(@RESET_B@)
VCLK CLK 0 PWL(@CLK@)
VD D 0 PWL(@D@)

XDUT Q CLK D RESET_B VDD 0 sg13g2_dfrbpq_2
CQ Q 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 1p @STOP@ 0 1p
@MEASURES@
echo "SECOND @ECHOES@"
quit
.endc
.end
