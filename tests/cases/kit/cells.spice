* Subcircuits for the extraction tests

.subckt case_inv Y A VDD VSS
* pull-down
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n
+ l=130.00n ng=1 $ width from the kit inverter

* comment between continuation lines
+ m=1
XP0 Y A VDD VDD sg13_lv_pmos w = 1.12u l=130.00n ; pull-up
.ends

.SUBCKT case_param A B params: scale=2
R1 A B {scale * 1k}
.ENDS case_param

.subckt case_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n
.ends
