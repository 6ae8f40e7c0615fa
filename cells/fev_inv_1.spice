* fev_inv_1.spice  Inverter, drive 1

.subckt fev_inv_1 A Y VGND VPWR
XN0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XP0 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
.ends
