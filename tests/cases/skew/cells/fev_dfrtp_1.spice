* fev_dfrtp_1, port list only, for tests/test_chain_netlist.py
.subckt fev_dfrtp_1 CLK D RESET_B Q VGND VPWR
.ends
