* builtin_models: built-in types beside one OSDI model
.model nlevel1 nmos level=1 vto=0.4
.model dfwd d is=1e-14
.model swv sw vt=0.6 ron=1 roff=1meg
.model nch psp103va type=1
Vd d 0 1.2
Vg g 0 1.2
M1 d g 0 0 nlevel1 w=1u l=1u
D1 d 0 dfwd
S1 d 0 g 0 swv
Nm2 d g 0 0 nch w=1u l=0.13u

.control
pre_osdi ./psp103.osdi
set num_threads=1
op
.endc
.end
