#------------------------------------------------------------------------------
# fev_inv_2.tcl  Inverter, two fingers
#------------------------------------------------------------------------------

fev::start_cell fev_inv_2 5

set wn 0.65
set wp 1.6
set l  0.5

# Device centre sits half a pitch right of a site centre, so that A fits
# between the left source and the drain column.
set xc 1.115
fev::nfet $xc $wn $l 2
fev::pfet $xc $wp $l 2
fev::flatten_devices

lassign [fev::columns $xc $l 2] left drain right
lassign [fev::gates $xc $l 2] gate_left gate_right
set ntop [expr {$fev::ndiff_bottom + $wn}]
set pbot [expr {$fev::pdiff_top - $wp}]

# Sources to the rails
foreach x [list $left $right] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# Gates joined by a poly bar in the gap
foreach x [list $gate_left $gate_right] {
    fev::gate_poly $x $l $ntop $pbot
}
set gap_mid [expr {($ntop + $pbot) / 2.0}]
fev::paint poly [expr {$gate_left - $l / 2.0}] [expr {$gap_mid - 0.2}] \
    [expr {$gate_right + $l / 2.0}] [expr {$gap_mid + 0.2}]
fev::poly_contact $gate_left $gap_mid

# A
fev::paint li [expr {$gate_left - 0.085}] 1.2 [expr {$gate_left + 0.085}] 2.45
fev::pin A li [expr {$gate_left - 0.085}] 1.2 [expr {$gate_left + 0.085}] 2.45 input

# Y
set y_box [list [expr {$drain - 0.085}] [expr {$fev::ndiff_bottom - 0.02}] \
    [expr {$drain + 0.17}] [expr {$fev::pdiff_top + 0.02}]]
fev::paint li {*}$y_box
fev::pin Y li {*}$y_box output

fev::rails
fev::template_layers
