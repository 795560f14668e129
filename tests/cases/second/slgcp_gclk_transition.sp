* sg13g2_slgcp_1 GCLK transitions and CLK to GCLK delays in each enabling state, apart from the project's deck writer
.lib cornerMOSlv.lib mos_tt
.include @SPICE@
.temp 25

* one period a state, at least both ramps and 8 ns
.param vdd=@VDD@ rise=@RISE_RAMP@ fall=@FALL_RAMP@ period=@PERIOD@

* enable changed 2 ns before each period ends, while CLK is low: SCE alone, GATE alone, then both
VVDD VDD 0 {vdd}
VSCE SCE 0 PWL(0 {vdd} {period-2n} {vdd} {period-1.9n} 0 {2*period-2n} 0 {2*period-1.9n} {vdd})
VGATE GATE 0 PWL(0 0 {period-2n} 0 {period-1.9n} {vdd})

* CLK rises 1 ns into each period, is held 3 ns at the top, then falls
VCLK CLK 0 PWL(0 0
+ {1n} 0 {1n+rise} {vdd} {4n+rise} {vdd} {4n+rise+fall} 0
+ {period+1n} 0 {period+1n+rise} {vdd} {period+4n+rise} {vdd} {period+4n+rise+fall} 0
+ {2*period+1n} 0 {2*period+1n+rise} {vdd} {2*period+4n+rise} {vdd} {2*period+4n+rise+fall} 0)

XDUT GCLK CLK GATE SCE VDD 0 sg13g2_slgcp_1
CGCLK GCLK 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1

* keep the step at 1 ps so that the fastest GCLK edge (about 20 ps) still takes some 20 points
tran 1p @STOP@ 0 1p

* measure each state's edges, the slews scaled by the library's derate
foreach number 1 2 3
  meas tran rise$number trig v(CLK) val=@INPUT_RISE@ rise=$number targ v(GCLK) val=@OUTPUT_RISE@ rise=$number
  meas tran fall$number trig v(CLK) val=@INPUT_FALL@ fall=$number targ v(GCLK) val=@OUTPUT_FALL@ fall=$number
  meas tran up$number trig v(GCLK) val=@RISE_LOW@ rise=$number targ v(GCLK) val=@RISE_HIGH@ rise=$number
  meas tran down$number trig v(GCLK) val=@FALL_HIGH@ fall=$number targ v(GCLK) val=@FALL_LOW@ fall=$number
  let rise_transition$number = up$number * @DERATE@
  let fall_transition$number = down$number * @DERATE@
end

echo "SECOND rise1=$&rise1 rise2=$&rise2 rise3=$&rise3 fall1=$&fall1 fall2=$&fall2 fall3=$&fall3 rise_transition1=$&rise_transition1 rise_transition2=$&rise_transition2 rise_transition3=$&rise_transition3 fall_transition1=$&fall_transition1 fall_transition2=$&fall_transition2 fall_transition3=$&fall_transition3"
quit
.endc
.end
