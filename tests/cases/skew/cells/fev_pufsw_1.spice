* fev_pufsw_1, port list only, for tests/test_chain_netlist.py
.subckt fev_pufsw_1 IT IB C OT OB VGND VPWR
.ends
