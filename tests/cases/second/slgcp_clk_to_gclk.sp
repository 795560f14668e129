* sg13g2_slgcp_1 CLK to GCLK in each enabling state of GATE and SCE, apart from the project's deck writer
.lib cornerMOSlv.lib mos_tt
.include @SPICE@
.temp 25

* the enable is changed while CLK is low: SCE alone, GATE alone, then both
VVDD VDD 0 1.2
VGATE GATE 0 PWL(0 0 8n 0 8.1n 1.2)
VSCE SCE 0 PWL(0 1.2 8n 1.2 8.1n 0 16n 0 16.1n 1.2)
VCLK CLK 0 PWL(0 0 @CLOCK@)

XDUT GCLK CLK GATE SCE VDD 0 sg13g2_slgcp_1
CGCLK GCLK 0 @LOAD@

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 1p 26n 0 1p
meas tran rise1 trig v(CLK) val=0.6 rise=1 targ v(GCLK) val=0.6 rise=1
meas tran rise2 trig v(CLK) val=0.6 rise=2 targ v(GCLK) val=0.6 rise=2
meas tran rise3 trig v(CLK) val=0.6 rise=3 targ v(GCLK) val=0.6 rise=3
meas tran fall1 trig v(CLK) val=0.6 fall=1 targ v(GCLK) val=0.6 fall=1
meas tran fall2 trig v(CLK) val=0.6 fall=2 targ v(GCLK) val=0.6 fall=2
meas tran fall3 trig v(CLK) val=0.6 fall=3 targ v(GCLK) val=0.6 fall=3
echo "SECOND rise1=$&rise1 rise2=$&rise2 rise3=$&rise3 fall1=$&fall1 fall2=$&fall2 fall3=$&fall3"
quit
.endc
.end
