* mixed_case: names, types and sections in other cases
.MODEL Pch PSP103VA type=-1
.LIB sections.lib GOOD
VD d 0 1.2
VG g 0 1.2
nM1 d g 0 0 NCH w=1u l=0.13u
NM2 0 g d d pCH w=1u l=0.13u

.CONTROL
pre_osdi ./psp103.osdi
set num_threads=1
op
.ENDC
.END
