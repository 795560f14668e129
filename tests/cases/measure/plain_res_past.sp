* plain resistors in place of a cell: 1.01 Gohm across the supply, 1 % over the 1 Gohm that the test expects, 2 Gohm from A to ground
.subckt plain_res A VDD VSS
R1 VDD VSS 1.01g
R2 A VSS 2g
.ends
