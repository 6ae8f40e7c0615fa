* fev_nand2_1.spice  NAND2 with enable, drive 1

.subckt fev_nand2_1 A EN Y VGND VPWR
XN0 mid_left EN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN1 Y A mid_left VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN2 Y A mid_right VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN3 mid_right EN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP0 Y EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
XP2 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
XP3 Y EN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.1 l=0.5
.ends
