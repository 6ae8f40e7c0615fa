#------------------------------------------------------------------------------
# fev_fill_1.tcl  Fill cell, one site wide
#------------------------------------------------------------------------------

fev::start_cell fev_fill_1 1
fev::lef_class "CORE SPACER"
fev::flatten_devices

fev::rails
fev::template_layers
