* plain resistors in place of a cell: 1 Gohm across the supply, 2 Gohm from A to ground
.subckt plain_res A VDD VSS
R1 VDD VSS 1g
R2 A VSS 2g
.ends
