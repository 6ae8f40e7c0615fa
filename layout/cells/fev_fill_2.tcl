#------------------------------------------------------------------------------
# fev_fill_2.tcl  Fill cell, two sites wide
#------------------------------------------------------------------------------

fev::start_cell fev_fill_2 2
fev::lef_class "CORE SPACER"
fev::flatten_devices

fev::rails
fev::template_layers
