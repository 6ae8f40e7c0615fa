* fev_arb_1.spice  Cross-coupled NAND arbiter

.subckt fev_arb_1 T B Q QN VGND VPWR
* NAND1, n1 = !(T & n2), T next to the output
XN0 m1a n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN1 n1 T m1a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN2 n1 T m1b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN3 m1b n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP0 n1 n2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP1 n1 T VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP2 n1 T VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP3 n1 n2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5

* NAND2, n2 = !(B & n1), B next to the output
XN4 m2a n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN5 n2 B m2a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN6 n2 B m2b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN7 m2b n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP4 n2 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP5 n2 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP6 n2 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5
XP7 n2 n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5

* Output inverters
XN8 Q n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP8 Q n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
XN9 QN n2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP9 QN n2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
.ends
