* osdi_command: osdi instead of pre_osdi
.model nch psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
Nm1 d g 0 0 nch w=1u l=0.13u

.control
pre_osdi ./psp103.osdi
osdi ./psp103_nqs.osdi
set num_threads=1
op
.endc
.end
