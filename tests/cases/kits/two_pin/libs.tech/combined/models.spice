* Hand-made device subcircuits of the two-pin kit: the bin limits that the model-gap check
* reads, and no model parameters, so no deck can simulate them
.option scale=1.0u

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
Msky130_fd_pr__nfet_01v8 d g s b nfet_model l={l} w={w} nf={nf}
.model nfet_model nmos level=54
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
Msky130_fd_pr__pfet_01v8 d g s b pfet_model l={l} w={w} nf={nf}
.model pfet_model.0 pmos lmin=0.15e-6 lmax=1e-6 wmin=0.42e-6 wmax=3e-6 level=54
.model pfet_model.1 pmos lmin=0.15e-6 lmax=1e-6 wmin=3e-6 wmax=100e-6 level=54
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b mult=1
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
Msky130_fd_pr__esd_nfet_g5v0d10v5 d g s b esd_model l={l} w={w} ad={ad} as={as} pd={pd}
+ ps={ps} nf={nf}
.model esd_model.0 nmos
+ lmin=5.45e-07 lmax=1.05e-06 wmin=17.495e-06 wmax=1.05e-04 level=54
.ends sky130_fd_pr__esd_nfet_g5v0d10v5
