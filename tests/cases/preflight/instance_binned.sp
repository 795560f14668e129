* instance_binned: M instance of an OSDI model split into the bins nch.0 and nch.1
.model nch.0 psp103va type=1
.model nch.1 psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
M1 d g 0 0 nch w=1u l=0.13u

.control
pre_osdi ./psp103.osdi
set num_threads=1
op
.endc
.end
