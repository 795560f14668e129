* Subcircuit opened inside another one

.subckt case_outer A B
R1 A B 1k
.subckt case_inner A B
R2 A B 2k
.ends
.ends
