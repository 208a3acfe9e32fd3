* DM[1] of the GPIO as Magic extracts it: two gate terminals (t0, t1) joined to the pin through n0
.subckt top DM[1] VCCD VSSD
X319 VCCD DM[1].t1 a_12684_2260# VCCD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
X1383 VSSD DM[1].t0 a_12684_2260# VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.25
R0 DM[1].n0 DM[1].t1 335.962
R1 DM[1].n0 DM[1].t0 228.25
R2 DM[1] DM[1].n0 10.4408
C0 DM[1] VSSD 1.63f
C1 DM[1].t1 VSSD 0.117f
C2 DM[1].t0 VSSD 0.104f
C3 DM[1].n0 VSSD 0.968f
.ends
