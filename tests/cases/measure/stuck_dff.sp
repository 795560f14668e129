* flip-flop stand-in whose outputs never move: Q held low, Q_N held high
.subckt stuck_dff Q Q_N CLK D RESET_B VDD VSS
R1 Q VSS 1k
R2 Q_N VDD 1k
C1 CLK VSS 1f
C2 D VSS 1f
C3 RESET_B VSS 1f
.ends
