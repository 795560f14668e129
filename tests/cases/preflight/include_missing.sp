* include_missing: the included file exists nowhere on the source path
.include nothere.lib
Vd d 0 1.2

.control
set num_threads=1
op
.endc
.end
