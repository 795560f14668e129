* sg13g2_sdfbbp_1 SET_B to Q in every level of CLK, D, SCD and SCE, with RESET_B released or held low,
* apart from the project's deck writer
.lib cornerMOSlv.lib mos_tt
.include @SPICE@
.temp 25

* each state: RESET_B clears Q, and is released unless the state holds it low, CLK rises where the
* state has it high, D, SCD and SCE take their levels, then SET_B falls (measured) and rises again
VVDD VDD 0 1.2
VRESET RESET_B 0 PWL(@RESET_B@)
VSET SET_B 0 PWL(@SET_B@)
VCLK CLK 0 PWL(@CLK@)
VD D 0 PWL(@D@)
VSCD SCD 0 PWL(@SCD@)
VSCE SCE 0 PWL(@SCE@)

XDUT Q Q_N CLK D RESET_B SCD SCE SET_B VDD 0 sg13g2_sdfbbp_1
CQ Q 0 @LOAD@
CQN Q_N 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 2p @STOP@ 0 2p
@MEASURES@
echo "SECOND @ECHOES@"
quit
.endc
.end
