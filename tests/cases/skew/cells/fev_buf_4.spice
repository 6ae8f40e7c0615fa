* fev_buf_4, port list only, for tests/test_chain_netlist.py
.subckt fev_buf_4 A X VGND VPWR
.ends
