* fev_probe_eager.spice  Flip-flop whose Q rises at every clock edge

* Q follows CLK through 100 ps and ignores D, so no setup can be found.
.subckt fev_probe_ff CLK D RESET_B Q VGND VPWR
Bq s VGND V = V(CLK, VGND) * V(RESET_B, VGND) / V(VPWR, VGND)
Rq s Q 100
Cq Q VGND 1p
Rd D VGND 1meg
.ends
