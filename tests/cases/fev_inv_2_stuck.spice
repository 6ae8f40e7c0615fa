* fev_inv_2_stuck.spice  Inverter whose output never leaves VPWR

.subckt fev_inv_2 A Y VGND VPWR
XN0 Y VGND VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP0 Y VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
CA A VGND 1f
.ends
