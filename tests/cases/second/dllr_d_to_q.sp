* sg13g2_dllr_1 D to Q with the gate held open and D driven alone, apart from the project's deck writer
.lib cornerMOSlv.lib mos_tt
.include @SPICE@
.temp 25

* gate open and reset released; D rises at 2 ns and falls at 12 ns
VVDD VDD 0 1.2
VGATE GATE_N 0 0
VD D 0 PWL(0 0 2n 0 @D_RISE_END@ 1.2 12n 1.2 @D_FALL_END@ 0 20n 0 20.1n 1.2)

* the reset falls at 25 ns and is released at 30 ns while the latch is open with D high
VRESET RESET_B 0 PWL(0 1.2 25n 1.2 25.1n 0 30n 0 @RESET_RISE_END@ 1.2)

XDUT Q Q_N D GATE_N RESET_B VDD 0 sg13g2_dllr_1
CQ Q 0 @LOAD@
CQN Q_N 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 1p 36n 0 1p
meas tran rise trig v(D) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran fall trig v(D) val=0.6 fall=1 targ v(Q) val=0.6 fall=1
meas tran release trig v(RESET_B) val=0.6 rise=1 targ v(Q) val=0.6 rise=3
echo "SECOND rise=$&rise fall=$&fall release=$&release"
quit
.endc
.end
