* Hand-made SPICE view of a two-pin stand-in for sky130_fd_io__top_xres4v2
.subckt sky130_fd_io__top_xres4v2 A B VDDIO VSSD
.ends sky130_fd_io__top_xres4v2
