{{title}}
.lib cornerMOSlv.lib {{process}}{{params}}
.include cell.sp
.temp {{temp}}
.param {{parameters}}

* supply and inputs at the levels of each state
VVDD VDD 0 {{vdd}}
{{sources}}

* cell, with every node started at the level the sequence left it in
XDUT {{ports}} {{cell}}
{{nodesets}}

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
{{runs}}
quit
.endc
.end
