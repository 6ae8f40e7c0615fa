* fev_pufsw_1.spice  Arbiter-PUF switch, drive 1

.subckt fev_pufsw_1 IT IB C OT OB VGND VPWR
* OT half: IT straight, IB crossed
XN0 OT IT t_ns VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN1 t_ns t_cb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN2 VGND C t_nc VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN3 t_nc IB OT VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XP0 OT IT t_ps VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP1 t_ps C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP2 VPWR t_cb t_pc VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP3 t_pc IB OT VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XN4 t_cb C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP4 t_cb C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
* OB half: IB straight, IT crossed
XN5 OB IB b_ns VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN6 b_ns b_cb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN7 VGND C b_nc VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XN8 b_nc IT OB VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.44 l=0.5
XP5 OB IB b_ps VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP6 b_ps C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP7 VPWR b_cb b_pc VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XP8 b_pc IT OB VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
XN9 b_cb C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP9 b_cb C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.46 l=0.5
.ends
