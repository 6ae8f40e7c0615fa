* fev_probe_stuck.spice  Flip-flop whose Q never leaves ground

.subckt fev_probe_ff CLK D RESET_B Q VGND VPWR
Rq Q VGND 1k
Rd D VGND 1meg
Rc CLK VGND 1meg
Rr RESET_B VGND 1meg
Rp VPWR VGND 1meg
.ends
