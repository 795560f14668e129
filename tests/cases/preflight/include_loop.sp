* include_loop: reads a file that includes itself
.include loop.lib
Vd d 0 1.2

.control
set num_threads=1
op
.endc
.end
