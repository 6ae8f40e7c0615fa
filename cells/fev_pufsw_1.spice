* fev_pufsw_1.spice  Arbiter-PUF switch, drive 1

.subckt fev_pufsw_1 IT IB C OT OB VGND VPWR
* OT half: mux node t_m = !(C ? IB : IT), IT straight, IB crossed
XN0 OT t_m VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN1 t_n1 IT VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2 t_m cb t_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3 t_m IB t_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN4 t_n2 C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP0 OT t_m VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP1 t_p1 IT VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP2 t_m C t_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP3 t_m IB t_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP4 t_p2 cb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
* OB half: mux node b_m = !(C ? IT : IB), IB straight, IT crossed
XN5 OB b_m VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN6 b_n1 IB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN7 b_m cb b_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN8 b_m IT b_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN9 b_n2 C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP5 OB b_m VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP6 b_p1 IB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP7 b_m C b_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP8 b_m IT b_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP9 b_p2 cb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
* CB inverter, one finger in each half
XN10 cb C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP10 cb C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN11 cb C VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP11 cb C VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
.ends
