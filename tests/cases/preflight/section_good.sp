* section_good: reads only the good section
.lib sections.lib good
Vd d 0 1.2
Vg g 0 1.2
Nm1 d g 0 0 nch w=1u l=0.13u

.control
pre_osdi ./psp103.osdi
set num_threads=1
op
.endc
.end
