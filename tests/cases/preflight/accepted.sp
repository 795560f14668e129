* accepted: kit nmos at mos_tt through its subcircuit
.lib cornerMOSlv.lib mos_tt

Vd d 0 1.2
Vg g 0 1.2
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
op
print i(vd)
.endc
.end
