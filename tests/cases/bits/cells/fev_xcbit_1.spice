* fev_xcbit_1 for tests/test_bits_netlist.py and tests/test_bits_run.py: the
* schematic's devices under the names and node names of an extracted netlist
.subckt fev_xcbit_1 EQ Q QN VGND VPWR
X0 ha EQ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
X1 a b ha VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
X2 a b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X3 a EQ VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X4 Q a VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.65 l=0.5
X5 Q a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X6 hb EQ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
X7 b a hb VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
X8 b a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X9 b EQ VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
X10 QN b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.65 l=0.5
X11 QN b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Cw0 a VGND 1.5e-15
Cw1 b VGND 1.5e-15
Cw2 a b 0.5e-15
.ends fev_xcbit_1
