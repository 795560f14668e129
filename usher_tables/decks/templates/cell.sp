{{title}}
.lib cornerMOSlv.lib {{process}}{{params}}
.include cell.sp
.temp {{temp}}

* supply; the ground port sits on node 0, because a source in series with it
* made ngspice abort some transients with timestep too small at input corners
VVDD VDD 0 {{vdd}}

* inputs
{{sources}}

* marks that hold the time step fine across each measured output edge
{{marks}}

* cell and loads
XDUT {{ports}} {{cell}}
{{loads}}

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
{{runs}}
quit
.endc
.end
