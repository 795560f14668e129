* sg13g2_dfrbp_1 CLK to Q with D set ahead of each clock edge, apart from the project's deck writer
.lib cornerMOSlv.lib mos_tt
.include @SPICE@
.temp 25

* reset held at power-up and released at 1 ns; D rises at 2 ns and falls at 10 ns
VVDD VDD 0 1.2
VRESET RESET_B 0 PWL(0 0 1n 0 1.02n 1.2)
VD D 0 PWL(0 0 2n 0 2.02n 1.2 10n 1.2 10.02n 0)

* CLK rises at 4 ns (Q rises) and at 12 ns (Q falls) over the point's ramp, and falls fast in between
VCLK CLK 0 PWL(0 0 4n 0 @CLK_RISE_END@ 1.2 8n 1.2 8.02n 0 12n 0 @CLK_SECOND_END@ 1.2)

XDUT Q Q_N CLK D RESET_B VDD 0 sg13g2_dfrbp_1
CQ Q 0 @LOAD@
CQN Q_N 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 1p 18n 0 1p
meas tran rise trig v(CLK) val=@INPUT_LEVEL@ rise=1 td=3n targ v(Q) val=@OUTPUT_RISE@ rise=1 td=3n
meas tran fall trig v(CLK) val=@INPUT_LEVEL@ rise=1 td=11n targ v(Q) val=@OUTPUT_FALL@ fall=1 td=11n
echo "SECOND rise=$&rise fall=$&fall"
quit
.endc
.end
