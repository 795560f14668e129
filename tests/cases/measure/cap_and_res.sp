* capacitor and resistor in place of a cell: 2 fF and 1 Mohm from A to ground
* The resistor draws charge while A is high, so the rising edge draws more than the falling one
.subckt cap_and_res A VDD VSS
C1 A VSS 2f
R1 A VSS 1meg
.ends
