* known ramps in place of an inverting cell: Y falls 100 ps after A rises and rises 150 ps after A falls
.subckt delay_lines Y A VDD VSS
T1 A VSS early VSS Z0=50 TD=100p
R1 early VSS 50
T2 A VSS late VSS Z0=50 TD=150p
R2 late VSS 50
BY Y VSS V=v(VDD,VSS)-max(v(early,VSS), v(late,VSS))
.ends
