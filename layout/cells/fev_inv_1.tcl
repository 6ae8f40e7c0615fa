#------------------------------------------------------------------------------
# fev_inv_1.tcl  Inverter, one finger
#------------------------------------------------------------------------------

fev::start_cell fev_inv_1 3

set wn 0.6
set wp 1.6
set l  0.5

# Gate on the middle site centre, source column left, drain column right
set xc 0.72
fev::nfet $xc $wn $l 1
fev::pfet $xc $wp $l 1
fev::flatten_devices

lassign [fev::columns $xc $l 1] source drain
set ntop [expr {$fev::ndiff_bottom + $wn}]
set pbot [expr {$fev::pdiff_top - $wp}]

# Source to the rails
fev::paint li [expr {$source - 0.085}] 0 [expr {$source + 0.085}] $fev::ndiff_bottom
fev::paint li [expr {$source - 0.085}] $fev::pdiff_top [expr {$source + 0.085}] $fev::row_height

# Gate and its contact in the gap
fev::gate_poly $xc $l $ntop $pbot
set gap_mid [expr {($ntop + $pbot) / 2.0}]
fev::poly_contact $xc $gap_mid

# A
set a_box [list [expr {$xc - 0.085}] 1.2 [expr {$xc + 0.085}] 2.45]
fev::paint li {*}$a_box
fev::pin A li {*}$a_box input

# Y, widened to reach the right site centre
set y_box [list [expr {$drain - 0.085}] [expr {$fev::ndiff_bottom - 0.02}] \
    [expr {$drain + 0.17}] [expr {$fev::pdiff_top + 0.02}]]
fev::paint li {*}$y_box
fev::pin Y li {*}$y_box output

fev::rails
fev::template_layers
