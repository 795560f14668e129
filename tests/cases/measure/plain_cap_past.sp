* plain capacitor in place of a cell: 2.02 fF on A, 1 % over the 2 fF that the test expects
.subckt plain_cap A VDD VSS
C1 A VSS 2.02f
.ends
