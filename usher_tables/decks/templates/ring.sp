{{title}}
.lib cornerMOSlv.lib {{process}}{{params}}
.include cell.sp
.temp {{temp}}

VVDD VDD 0 {{vdd}}

* stages, and the wire of each stage's output
{{stages}}
{{wires}}

* alternate nodes start high
.ic {{starts}}

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran {{step}} {{stop}} 0 {{step}} uic
meas tran start when v(n0)={{half}} rise={{first}}
meas tran end when v(n0)={{half}} rise={{last}}
* a rising edge of node 0 half a period after the first counted one
let later = start + (end - start) / {{counted}} / 2
meas tran transition trig v(n0) val={{low}} rise=1 td=$&later targ v(n0) val={{high}} rise=1 td=$&later
echo "USHER ring start=$&start end=$&end transition=$&transition"
quit
.endc
.end
