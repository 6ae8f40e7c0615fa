* fev_tap_1.spice  Well and substrate tie

.subckt fev_tap_1 VGND VPWR
.ends
