* fev_arb_1, port list only, for tests/test_chain_netlist.py
.subckt fev_arb_1 T B Q QN VGND VPWR
.ends
