* pre_osdi_late: pre_osdi after another command
.model nch psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
Nm1 d g 0 0 nch w=1u l=0.13u

.control
set num_threads=1
pre_osdi ./psp103.osdi
op
.endc
.end
