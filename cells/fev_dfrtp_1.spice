* fev_dfrtp_1.spice  D flip-flop, active-low asynchronous reset, drive 1

.subckt fev_dfrtp_1 CLK D RESET_B Q VGND VPWR
* Clock phases
XN0 clkn CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP0 clkn CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
XN1 clkp clkn VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP1 clkp clkn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5

* Master input, x = !D while CLK is low
XP2 m_p1 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP3 x clkp m_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN2 x clkn m_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3 m_n1 D m_r VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* Master keeper, x = !(y & RESET_B) while CLK is high
XP4 m_p2 y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP5 x clkn m_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN4 x clkp m_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN5 m_n2 y m_r VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* Master reset, whatever the clock
XP6 x RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN6 m_r RESET_B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* Master output, y = !x
XN7 y x VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XP7 y x VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5

* Slave input, u = !y while CLK is high
XP8 s_p1 y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP9 u clkn s_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN8 u clkp s_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN9 s_n1 y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5

* Slave keeper, u = !(v & RESET_B) while CLK is low, pulled high in reset
XP10 s_p2 v VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP11 u clkp s_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XP12 u RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5
XN10 u clkn s_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN11 s_n2 v s_r VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XN12 s_r RESET_B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5

* Slave feedback, v = !u
XN13 v u VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP13 v u VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5

* Output, Q = !u
XN14 Q u VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
XP14 Q u VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5
.ends
