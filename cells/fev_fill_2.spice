* fev_fill_2.spice  Fill cell, two sites wide

.subckt fev_fill_2 VGND VPWR
.ends
