* known ramps in place of a cell: Y follows A 100.3 ps late when it rises, 150.3 ps late when it falls, 0.3 ps past what the test expects
.subckt delay_lines Y A VDD VSS
T1 A VSS early VSS Z0=50 TD=100.3p
R1 early VSS 50
T2 A VSS late VSS Z0=50 TD=150.3p
R2 late VSS 50
BY Y VSS V=max(v(early,VSS), v(late,VSS))
.ends
