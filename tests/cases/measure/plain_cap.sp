* plain capacitor in place of a cell: 2 fF on A
.subckt plain_cap A VDD VSS
C1 A VSS 2f
.ends
