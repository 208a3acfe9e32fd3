* sky130_fd_io__top_gpiov2 assembled netlist: OUT to PAD at tt, strong drive, 10 pF on PAD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* A copy of build/tt/sky130_fd_io__top_gpiov2.sp with the two ESD clamps swapped for the
* plain 5 V nfet of the same size. Their width (5.57 um) is below the least width of the
* esd_nfet_g5v0d10v5 model (17.495 um), and ngspice stops on them. Both clamps have their
* gate on VSSD and stay off here.
.include ../build/example/sky130_fd_io__top_gpiov2.sp
.options klu num_threads=1

* SUPPLIES
vvccd vccd 0 1.8
vvcchib vcchib 0 1.8
vvdda vdda 0 3.3
vvddio vddio 0 3.3
vvddio_q vddio_q 0 3.3
vvswitch vswitch 0 3.3

* CONTROLS
* The _H controls sit in the VDDIO domain and take 3.3 V, the others 1.8 V.
vhld hld_h_n 0 3.3
venable enable_h 0 3.3
venable_inp enable_inp_h 0 3.3
venable_vdda enable_vdda_h 0 3.3
venable_vddio enable_vddio 0 1.8
vdm2 dm2 0 1.8
vdm1 dm1 0 1.8
voe_n oe_n 0 0
vout out 0 pwl(0 0 1n 0 1.1n 1.8)

* PAD LOAD
cpad pad 0 10p

* The analog buses are not driven here. 1 GOhm to ground gives each a DC path.
ramuxa amuxbus_a 0 1g
ramuxb amuxbus_b 0 1g

xpad amuxbus_a amuxbus_b 0 0 0 dm2 dm1 0 enable_h enable_inp_h enable_vdda_h
+ enable_vddio 0 hld_h_n 0 0 in in_h 0 oe_n out pad
+ pad_a_esd_0_h pad_a_esd_1_h pad 0 tie_hi_esd tie_lo_esd vccd vcchib
+ vdda vddio vddio_q 0 0 0 0 vswitch 0
+ sky130_fd_io__top_gpiov2

.control
set noaskquit
op
print v(pad) v(in) v(in_h)
tran 10p 8n
meas tran t50_out_pad trig v(out) val=0.9 rise=1 targ v(pad) val=1.65 rise=1
meas tran t50_pad_in trig v(pad) val=1.65 rise=1 targ v(in) val=0.9 rise=1
quit
.endc
.end
