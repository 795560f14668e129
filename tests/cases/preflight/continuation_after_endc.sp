* continuation_after_endc: a continuation line follows the .control block
.model nch psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
Nm1 d g 0 0 nch l=0.13u

.control
pre_osdi ./psp103.osdi
set num_threads=1
op
.endc
+ w=1u
.end
