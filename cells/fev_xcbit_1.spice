* fev_xcbit_1.spice  Equalised cross-coupled pair, random bit

.subckt fev_xcbit_1 EQ Q QN VGND VPWR
* left half
XPHA HA EQ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
XPA  A  B  HA   VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
XNA  A  B  VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XNRA A  EQ VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XPQ  Q  A  VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.65 l=0.5
XNQ  Q  A  VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
* right half
XPHB HB EQ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
XPB  B  A  HB   VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
XNB  B  A  VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XNRB B  EQ VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XPQN QN B  VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.65 l=0.5
XNQN QN B  VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
.ends
