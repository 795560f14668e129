* osdi_absolute: pre_osdi names the kit file by its absolute path
.model nch psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
Nm1 d g 0 0 nch w=1u l=0.13u

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
op
.endc
.end
