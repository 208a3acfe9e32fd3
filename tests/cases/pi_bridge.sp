* Pin p feeding two gates g1 and g2 on parallel wires, coupled by floating capacitors between the wires
.subckt pi_bridge p g1 g2
R1 p s 20
R2 s u1 150
R3 u1 u2 150
R4 u2 g1 150
R5 s v1 120
R6 v1 v2 120
R7 v2 g2 120
C1 s 0 0.8f
C2 u1 0 1.2f
C3 u2 0 1.2f
C4 v1 0 1.0f
C5 v2 0 1.0f
C6 g1 0 0.3f
C7 g2 0 0.4f
C8 u1 v1 2.5f
C9 u2 v2 2.5f
C10 g1 g2 1.5f
C11 p 0 0.2f
.ends
