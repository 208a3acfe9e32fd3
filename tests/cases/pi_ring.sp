* Four ports on a resistive ring with a cross strap; floating capacitors across the ring and from a port to an internal node
.subckt pi_ring p1 p2 p3 p4
R1 p1 n1 50
R2 n1 p2 70
R3 p2 n2 40
R4 n2 p3 90
R5 p3 n3 60
R6 n3 p4 80
R7 p4 n4 30
R8 n4 p1 100
R9 n1 n3 500
C1 n1 0 3f
C2 n2 0 2f
C3 n3 0 2.5f
C4 n4 0 1f
C5 p1 0 0.5f
C6 p3 0 0.7f
C7 p1 p3 4f
C8 n2 n4 3f
C9 p2 n3 1.8f
.ends
