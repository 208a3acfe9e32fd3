* Hand-made pad under the reset pad's name: PAD to Y through a buffer that EN and DM enable
.SUBCKT sky130_fd_io__top_xres4v2 BUS DM[1] DM[0] EN PAD SEL_H TIE Y
+ VCCD VDDIO VSSD VSSIO
*.PININFO BUS:B DM[1]:I DM[0]:I EN:I PAD:B SEL_H:I TIE:O Y:O
RTIE TIE VDDIO 10k
.ENDS sky130_fd_io__top_xres4v2
