* hand-made RC view of a two-pin pad
.subckt xres_rc A B VDDIO VSSD
X0 A.t1 a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 B.t1 a_1# VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15
R0 A A.n1 100
R1 A.n1 A.t1 200
R2 B B.n1 300
R3 B.n1 B.t1 500
C0 A VSSD 2f
C1 A.n1 VSSD 5f
C2 A.t1 VSSD 3f
C3 B VSSD 4f
C4 B.n1 VSSD 7f
C5 B.t1 VSSD 6f
C6 A.n1 a_1# 1f
C7 a_1# VSSD 4f
.ends
