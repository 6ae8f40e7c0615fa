* fev_buf_4.spice  Buffer, drive 4

.subckt fev_buf_4 A X VGND VPWR
* Input stage
XN0 mid A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XP0 mid A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5

* Output stage
XN1 X mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XN2 X mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XN3 X mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XN4 X mid VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XP1 X mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
XP2 X mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
XP3 X mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
XP4 X mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
.ends
