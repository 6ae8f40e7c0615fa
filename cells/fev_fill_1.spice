* fev_fill_1.spice  Fill cell, one site wide

.subckt fev_fill_1 VGND VPWR
.ends
