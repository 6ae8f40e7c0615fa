* fev_probe_ff.spice  Behavioural flip-flop whose limits follow from its parts

* The master follows D through 1 ps while CLK is low and the slave follows
* the master through 1 ps while CLK is high; Q is the slave through 100 ps.
* Clear pulls both latches low. With a straight D ramp, the setup is the
* time at which D reaches the master level that Q needs.
.subckt fev_probe_ff CLK D RESET_B Q VGND VPWR
Bm m VGND I = (1 - tanh(50 * (V(CLK, VGND) - V(VPWR, VGND) / 2))) / 2 * (V(m, VGND) - V(D, VGND))
+ + (1 - tanh(50 * (V(RESET_B, VGND) - V(VPWR, VGND) / 2))) / 2 * 100 * V(m, VGND)
Cm m VGND 1p
Bs s VGND I = (1 + tanh(50 * (V(CLK, VGND) - V(VPWR, VGND) / 2))) / 2 * (V(s, VGND) - V(m, VGND))
+ + (1 - tanh(50 * (V(RESET_B, VGND) - V(VPWR, VGND) / 2))) / 2 * 100 * V(s, VGND)
Cs s VGND 1p
Rq s Q 100
Cq Q VGND 1p
.ends
