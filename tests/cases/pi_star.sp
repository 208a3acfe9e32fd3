* Three-port star with a floating capacitor between two of its ports (Pi branch a-c)
.subckt pi_star a b c
R1 a x 100
R2 b x 200
R3 c x 300
C1 x 0 2f
C2 a 0 1f
C3 b 0 1.5f
C4 c 0 0.5f
C5 a c 5f
.ends
