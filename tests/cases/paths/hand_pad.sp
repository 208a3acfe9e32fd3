* Hand-made pad for the paths bench tests: Y follows PAD, scaled from VDDIO to VCCD, while EN is high
.subckt sky130_fd_io__top_xres4v2 BUS DM[1] DM[0] EN PAD SEL_H TIE Y VCCD VDDIO VSSD VSSIO
RTIE TIE VDDIO 10k
CBUS BUS VSSIO 50f
BY YI VSSD V = V(EN,VSSD) > 0.9 ? V(PAD,VSSIO) * V(VCCD,VSSD) / V(VDDIO,VSSIO) : 0
RY YI Y 1k
CY Y VSSD 1p
.ends sky130_fd_io__top_xres4v2
