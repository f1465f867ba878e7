* a net A split by extresist (its rnodes carry A's coupling of 200 fF a second time); B's rnodes do not
.subckt two_nets A B VSS
R0 A A.n0 1.5
C0 A B 0.2p
C1 A VSS 0.35p
C2 A.n0 VSS 0.15p
C3 B.n0 VSS 0.12p
C4 B VSS 0.5p
.ends
