* instance_subckt: a subcircuit wraps the OSDI model in an M instance
.model nch psp103va type=1
.subckt wrap d g s b
M1 d g s b nch w=1u l=0.13u
.ends wrap
Vd d 0 1.2
Vg g 0 1.2
X1 d g 0 0 wrap

.control
pre_osdi ./psp103.osdi
set num_threads=1
op
.endc
.end
