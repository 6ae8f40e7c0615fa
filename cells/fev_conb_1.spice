* fev_conb_1.spice  Tie-high and tie-low outputs

.subckt fev_conb_1 HI LO VGND VPWR
XN0 LO HI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP0 HI LO VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends
