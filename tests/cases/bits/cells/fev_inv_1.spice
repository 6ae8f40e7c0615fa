* fev_inv_1 for tests/test_bits_netlist.py and tests/test_bits_run.py, the
* schematic's devices under the names of an extracted netlist
.subckt fev_inv_1 A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
X1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
.ends fev_inv_1
