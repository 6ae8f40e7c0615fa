#------------------------------------------------------------------------------
# fev_nand2_1.tcl  Two-input NAND with enable, drive 1
#------------------------------------------------------------------------------

fev::start_cell fev_nand2_1 8

set wn 0.65
set wp 1.1
set l  0.5

# Both devices have four fingers with the gates in the order EN A A EN, so
# every gate runs straight from the n band to the p band. The n columns are
# VGND mid Y mid VGND (A next to Y), the p columns VPWR Y VPWR Y VPWR.
set xc 1.92
fev::nfet $xc $wn $l 4
fev::pfet $xc $wp $l 4
fev::flatten_devices

lassign [fev::columns $xc $l 4] outer_left mid_left centre mid_right outer_right
lassign [fev::gates $xc $l 4] en_left a_left a_right en_right
set ntop [expr {$fev::ndiff_bottom + $wn}]
set pbot [expr {$fev::pdiff_top - $wp}]
set half_l [expr {$l / 2.0}]

# Rails
foreach x [list $outer_left $outer_right] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
}
foreach x [list $outer_left $centre $outer_right] {
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# Gates
foreach x [list $en_left $a_left $a_right $en_right] {
    fev::paint poly [expr {$x - $half_l}] $ntop [expr {$x + $half_l}] $pbot
}

# A gates joined in the gap
fev::paint poly [expr {$a_left - $half_l}] 1.75 [expr {$a_right + $half_l}] 2.15
fev::poly_contact $a_left 1.95

# The EN gates are joined under the n diffusion, because the A gates and
# the Y wire close off the gap between the bands.
set en_bar_top [expr {$fev::ndiff_bottom - 0.13 - $fev::rule_poly_spacing}]
foreach x [list $en_left $en_right] {
    fev::paint poly [expr {$x - $half_l}] 0.2 [expr {$x + $half_l}] $fev::ndiff_bottom
}
fev::paint poly [expr {$en_left - $half_l}] 0.2 [expr {$en_right + $half_l}] $en_bar_top
fev::poly_contact $en_left 2.035

# Y
set y_bar [list [expr {$mid_left - 0.085}] 2.31 [expr {$mid_right + 0.085}] 2.5]
fev::paint li {*}$y_bar
fev::paint li [expr {$centre - 0.085}] [expr {$ntop + 0.02}] [expr {$centre + 0.085}] 2.31
foreach x [list $mid_left $mid_right] {
    fev::paint li [expr {$x - 0.085}] 2.5 [expr {$x + 0.085}] [expr {$pbot - 0.02}]
}

# Pins
set a_box [list 1.115 1.785 [expr {$a_left + 0.085}] 2.12]
fev::paint li {*}$a_box
fev::pin A li {*}$a_box input

set en_box [list 0.635 1.87 [expr {$en_left + 0.085}] 2.2]
fev::paint li {*}$en_box
fev::pin EN li {*}$en_box input

fev::pin Y li {*}$y_bar output

fev::rails
fev::template_layers
