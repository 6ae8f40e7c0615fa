#------------------------------------------------------------------------------
# fev_buf_4.tcl  Buffer, two stages, drive 4
#------------------------------------------------------------------------------

fev::start_cell fev_buf_4 10

set wn 0.6
set wp 1.6
set l  0.5

# Both stages share one diffusion of five fingers, the input stage on the
# left. The columns are mid A rail X rail X rail, where mid is the input
# stage's output and the last four gates are the output stage.
set xc 2.3
fev::nfet $xc $wn $l 5
fev::pfet $xc $wp $l 5
fev::flatten_devices

lassign [fev::columns $xc $l 5] mid_col rail_first x_left rail_mid x_right rail_last
set gates [fev::gates $xc $l 5]
set a_gate [lindex $gates 0]
set out_gates [lrange $gates 1 end]
set ntop [expr {$fev::ndiff_bottom + $wn}]
set pbot [expr {$fev::pdiff_top - $wp}]
set gap_mid [expr {($ntop + $pbot) / 2.0}]
set li_low [expr {$fev::ndiff_bottom - $fev::rule_li1_overhang}]
set li_high [expr {$fev::pdiff_top + $fev::rule_li1_overhang}]

# Sources to the rails
foreach x [list $rail_first $rail_mid $rail_last] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# Gates
foreach x $gates {
    fev::gate_poly $x $l $ntop $pbot
}

# A
fev::poly_contact $a_gate $gap_mid
set a_box [list [expr {$a_gate - 0.085}] 1.2 [expr {$a_gate + 0.085}] 2.45]
fev::paint li {*}$a_box
fev::pin A li {*}$a_box input

# Output-stage gates joined by a poly bar in the gap
set first_out [lindex $out_gates 0]
fev::paint poly [expr {$first_out - $l / 2.0}] [expr {$gap_mid - 0.2}] \
    [expr {[lindex $out_gates end] + $l / 2.0}] [expr {$gap_mid + 0.2}]
fev::poly_contact $first_out $gap_mid

# Mid: input-stage drains, over A on met1 track 4 to the output-stage gates
set mid_track [fev::track 4]
fev::paint li [expr {$mid_col - 0.085}] $li_low [expr {$mid_col + 0.085}] $li_high
fev::mcon $mid_col $mid_track
fev::mcon $first_out $mid_track
fev::paint metal1 [expr {$mid_col - 0.145}] [expr {$mid_track - 0.115}] \
    [expr {$first_out + 0.145}] [expr {$mid_track + 0.115}]

# X: both drain columns joined across the gap, the right one widened to
# reach a site centre
set x_box [list [expr {$x_right - 0.085}] $li_low [expr {$x_right + 0.2}] $li_high]
fev::paint li {*}$x_box
fev::paint li [expr {$x_left - 0.085}] $li_low [expr {$x_left + 0.085}] $li_high
fev::paint li [expr {$x_left - 0.085}] [expr {$gap_mid - 0.085}] \
    [expr {$x_right + 0.085}] [expr {$gap_mid + 0.085}]
fev::pin X li {*}$x_box output

fev::rails
fev::template_layers
