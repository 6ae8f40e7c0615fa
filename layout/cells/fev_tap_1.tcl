#------------------------------------------------------------------------------
# fev_tap_1.tcl  Well and substrate tie
#------------------------------------------------------------------------------

fev::start_cell fev_tap_1 2
fev::flatten_devices

set width     $fev::width
set tap_left  $fev::keepout_ptap
set tap_right [expr {$width - $fev::keepout_ptap}]

# P-tap to VGND
fev::tap ptap $tap_left $fev::ptap_bottom $tap_right $fev::ptap_top 0

# N-tap to VPWR
set tap_left  $fev::keepout_ntap
set tap_right [expr {$width - $fev::keepout_ntap}]
fev::tap ntap $tap_left $fev::ntap_bottom $tap_right $fev::ntap_top $fev::row_height

fev::rails

# Implants: one NSDM box from the PSDM strip past the N-tap
fev::template_layers [list \
    nsdm [list [list 0 $fev::psdm_strip_top $width $fev::nsdm_island_top]] \
    psdm [list [list 0 0 $width $fev::psdm_strip_top] \
               [list 0 $fev::nsdm_island_top $width $fev::row_height]]]
