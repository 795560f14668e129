* Subcircuits with one fault each

.subckt case_braces A B
R1 A B {2 * 1k
.ends

.subckt case_late_node A B
R1 A w=1 B res
.ends

.subckt case_card A B
.param scale=2
R1 A B 1k
.ends

.subckt case_short A B
R1 A
.ends

.subckt case_twice A B
R1 A B 1k
.ends

.subckt case_twice A B
R1 A B 2k
.ends

.subckt case_empty A B
.ends
