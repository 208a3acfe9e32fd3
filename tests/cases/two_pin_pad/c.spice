* hand-made C-only view of the same pad
.subckt xres_c A B VDDIO VSSD
X0 A a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 B a_1# VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 A VSSD 11f
C1 B VSSD 17f
C2 A a_1# 1f
C3 a_1# VSSD 4.5f
.ends
