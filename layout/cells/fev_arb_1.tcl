#------------------------------------------------------------------------------
# fev_arb_1.tcl  Cross-coupled NAND arbiter, mirrored halves
#------------------------------------------------------------------------------

fev::start_cell fev_arb_1 21

set l     0.5
set wn    0.65
set wpn   0.95
set wpi   1.6

set centre [expr {$fev::width / 2.0}]

# Left half: NAND1 at the side, T on its inner gates, the Q inverter
# against the centre line with its rail column shared with the mirror
set xn    [expr {$fev::keepout_diff + 2 * [fev::finger_pitch $l] + 0.145}]
set xi    [expr {$centre - [fev::finger_pitch $l] / 2.0}]

set ntop  [expr {$fev::ndiff_bottom + $wn}]
set pnand [expr {$fev::pdiff_top - $wpn}]
set pinv  [expr {$fev::pdiff_top - $wpi}]
set li_n  [expr {$ntop + $fev::rule_li1_overhang}]
set li_p  [expr {$pnand - $fev::rule_li1_overhang}]

# Heights of straps, contacts and tracks. T runs on track 5 below the n1
# bar on track 6, so that it reaches the pin tracks past the n1 column.
set strap_y   0.2
set t_y       [fev::track 5]
set bar_y     [fev::track 6]
set fb_y      2.22
set inv_y     [expr {$ntop + 0.19 + 0.085}]
set wire      0.23
set n1_track  [fev::track 8]
set n2_track  [fev::track 9]

# Pin tracks a and b, the same offsets from the centre line as the outputs
# of fev_pufsw_1
set track_a [expr {$fev::met2_offset + $fev::met2_pitch}]
set track_b [expr {$track_a + $fev::met2_pitch}]

#------------------------------------------------------------------------------
# Left half
#------------------------------------------------------------------------------

fev::start_half

fev::nfet $xn $wn  $l 4
fev::pfet $xn $wpn $l 4
fev::nfet $xi $wn  $l 1
fev::pfet $xi $wpi $l 1

lassign [fev::columns $xn $l 4] c0 c1 c2 c3 c4
lassign [fev::gates $xn $l 4] g0 g1 g2 g3
lassign [fev::columns $xi $l 1] q_col inv_rail

# Rails
foreach x [list $c0 $c4 $inv_rail] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
}
foreach x [list $c0 $c2 $c4 $inv_rail] {
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# NAND gates straight through the gap
foreach x [list $g0 $g1 $g2 $g3] {
    fev::gate_poly $x $l $ntop $pnand
}

# The inner gates carry T, so that T switches the device next to n1. The
# outer pair (n2) is joined by a poly strap under the n diffusion, below the
# inner gate ends by the poly spacing.
set strap_top [expr {$fev::ndiff_bottom - 0.13 - $fev::rule_poly_spacing}]
foreach x [list $g0 $g3] {
    fev::gate_poly $x $l $strap_y $fev::ndiff_bottom
}
fev::paint poly [expr {$g0 - $l / 2.0}] $strap_y [expr {$g3 + $l / 2.0}] $strap_top

# T strap, contact moved off the gate centre to clear the n1 strip, and a
# lane out over the n2 gate to the pin tracks
fev::paint poly [expr {$g1 - $l / 2.0}] [expr {$t_y - 0.165}] \
    [expr {$g2 + $l / 2.0}] [expr {$t_y + 0.165}]
set t_contact [expr {$g1 - 0.115}]
fev::paint pc [expr {$t_contact - 0.085}] [expr {$t_y - 0.085}] \
    [expr {$t_contact + 0.085}] [expr {$t_y + 0.085}]
set t_box [list [expr {$track_a - 0.085}] [expr {$t_y - 0.085}] \
    [expr {$t_contact + 0.165}] [expr {$t_y + 0.085}]]
fev::paint li {*}$t_box

# n2 contact, its strip run up over the p gate to both crossing tracks
fev::poly_contact $g3 $fb_y
fev::paint li [expr {$g3 - 0.085}] $fb_y \
    [expr {$g3 + 0.085}] [expr {$n2_track + 0.085}]

# n1: NAND drains on a bar above T
fev::paint li [expr {$c1 - 0.085}] [expr {$bar_y - 0.085}] \
    [expr {$c3 + 0.085}] [expr {$bar_y + 0.085}]
fev::paint li [expr {$c2 - 0.085}] $li_n [expr {$c2 + 0.085}] [expr {$bar_y + 0.085}]
foreach x [list $c1 $c3] {
    fev::paint li [expr {$x - 0.085}] [expr {$bar_y - 0.085}] [expr {$x + 0.085}] $li_p
}

# Inverter gate: contact in the gap, strip over the p gate to both
# crossing tracks, where the latch node of its own side reaches it
fev::gate_poly $xi $l $ntop $pinv
fev::poly_contact $xi $inv_y
fev::paint li [expr {$xi - 0.085}] $inv_y \
    [expr {$xi + 0.085}] [expr {$n2_track + 0.085}]

# Q, widened to reach the site centre
set q_box [list [expr {$q_col - 0.255}] [expr {$fev::ndiff_bottom - 0.02}] \
    [expr {$q_col + 0.085}] [expr {$fev::pdiff_top + 0.02}]]
fev::paint li {*}$q_box

fev::mirror_halves

#------------------------------------------------------------------------------
# Cross coupling
#------------------------------------------------------------------------------

# n1 runs on track 8 from the c3 drain of NAND1 over the Q inverter gate to
# the feedback gate of NAND2, and the mirror wire brings n2 back on track 9
# over the QN inverter gate. Both tracks lie over the p diffusion, so the
# two wires see the same layers below.
set x_far [fev::mirror_x $g3]
fev::crossing_pair metal1 $c3 $x_far $n1_track $n2_track $wire
fev::mcon $c3 $n1_track
fev::mcon $xi $n1_track
fev::mcon $x_far $n1_track
fev::mcon [fev::mirror_x $x_far] $n2_track
fev::mcon [fev::mirror_x $xi] $n2_track
fev::mcon [fev::mirror_x $c3] $n2_track

# VPWR shields are the rail above track 9 and a line on track 7. The line
# is 15 nm closer to its wire than the rail is to its own, because the
# wide rail couples more at the same gap. The line is tied down at the
# outer VPWR columns, whose li1 reaches down to it.
set shield_y [fev::track 7]
foreach x [list $c0 [fev::mirror_x $c0]] {
    fev::paint li [expr {$x - 0.085}] [expr {$shield_y - 0.085}] [expr {$x + 0.085}] $li_p
    fev::mcon $x $shield_y
}
fev::paint metal1 [expr {$c0 - 0.145}] [expr {$shield_y - 0.07}] \
    [fev::mirror_x [expr {$c0 - 0.145}]] [expr {$shield_y + 0.07}]

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

fev::pin T  li {*}$t_box input
fev::pin B  li {*}[fev::mirror_box $t_box] input
fev::pin Q  li {*}$q_box output
fev::pin QN li {*}[fev::mirror_box $q_box] output

fev::rails
fev::template_layers
