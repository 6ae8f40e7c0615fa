#------------------------------------------------------------------------------
# fev_arb_1.tcl  Cross-coupled NAND arbiter, mirrored halves
#------------------------------------------------------------------------------

fev::start_cell fev_arb_1 22

set l     0.5
set wn    0.65
set wpn   0.95
set wpi   1.6

# Left half: Q inverter at the side with its gate on a site centre, NAND1
# just over one MV diffusion space away from it
set xi    0.72
set xn    3.29

set ntop  [expr {$fev::ndiff_bottom + $wn}]
set pnand [expr {$fev::pdiff_top - $wpn}]
set pinv  [expr {$fev::pdiff_top - $wpi}]
set li_n  [expr {$ntop + $fev::rule_li1_overhang}]
set li_p  [expr {$pnand - $fev::rule_li1_overhang}]

# Heights of straps, contacts and crossing tracks
set strap_y  0.2
set bar_y    1.8
set t_y      2.33
set fb_y     2.22
set wire     0.23
set n1_track [fev::track 8]
set n2_track [fev::track 9]

#------------------------------------------------------------------------------
# Left half
#------------------------------------------------------------------------------

fev::start_half

fev::nfet $xi $wn  $l 1
fev::pfet $xi $wpi $l 1
fev::nfet $xn $wn  $l 4
fev::pfet $xn $wpn $l 4

lassign [fev::columns $xi $l 1] q_col inv_rail
lassign [fev::columns $xn $l 4] c0 c1 c2 c3 c4
lassign [fev::gates $xn $l 4] g0 g1 g2 g3

# Rails
foreach x [list $inv_rail $c0 $c4] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
}
foreach x [list $inv_rail $c0 $c2 $c4] {
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# Inverter gate
fev::gate_poly $xi $l $ntop $pinv
fev::poly_contact $xi $bar_y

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

# T strap and contact. The strap is as tall as the contact's own poly, so
# that no sliver is left between the contact and the gates. The T box
# reaches met1 only on track 6, which the cell keeps free of met1.
fev::paint poly [expr {$g1 - $l / 2.0}] [expr {$t_y - 0.165}] \
    [expr {$g2 + $l / 2.0}] [expr {$t_y + 0.165}]
fev::poly_contact $xn $t_y
set t_box [list [expr {$xn - 0.42}] [expr {$t_y - 0.165}] \
    [expr {$xn + 0.42}] [expr {$t_y + 0.17}]]
fev::paint li {*}$t_box

# n2 contact, its strip run up over the p gate to both crossing tracks
fev::poly_contact $g3 $fb_y
fev::paint li [expr {$g3 - 0.085}] $fb_y \
    [expr {$g3 + 0.085}] [expr {$n2_track + 0.085}]

# n1: NAND drains and inverter gate
fev::paint li [expr {$xi - 0.085}] [expr {$bar_y - 0.085}] \
    [expr {$c3 + 0.085}] [expr {$bar_y + 0.085}]
fev::paint li [expr {$c2 - 0.085}] $li_n [expr {$c2 + 0.085}] $bar_y
foreach x [list $c1 $c3] {
    fev::paint li [expr {$x - 0.085}] $bar_y [expr {$x + 0.085}] $li_p
}

# Q
set q_box [list [expr {$q_col - 0.17}] [expr {$fev::ndiff_bottom - 0.02}] \
    [expr {$q_col + 0.085}] [expr {$fev::pdiff_top + 0.02}]]
fev::paint li {*}$q_box

fev::mirror_halves

#------------------------------------------------------------------------------
# Cross coupling
#------------------------------------------------------------------------------

# n1 runs on track 8 from the c3 drain of NAND1 to the feedback gate of
# NAND2, and the mirror wire brings n2 back on track 9. Both tracks lie
# over the p diffusion, so the two wires see the same layers below.
set x_far [fev::mirror_x $g3]
fev::crossing_pair metal1 $c3 $x_far $n1_track $n2_track $wire
fev::mcon $c3 $n1_track
fev::mcon $x_far $n1_track
fev::mcon [fev::mirror_x $x_far] $n2_track
fev::mcon [fev::mirror_x $c3] $n2_track

# VPWR shields are the rail above track 9 and a line on track 7. The line
# is 15 nm closer to its wire than the rail is to its own, because the
# wide rail couples more at the same gap. Extracted, the two wires then
# differ by under 1 aF to VPWR. The line is tied down at the outer VPWR
# columns, clear of the pair and of the T and B access on track 6.
set shield_y [fev::track 7]
fev::paint metal1 [expr {$c0 - 0.145}] [expr {$shield_y - 0.07}] \
    [fev::mirror_x [expr {$c0 - 0.145}]] [expr {$shield_y + 0.07}]
foreach x [list $c0 [fev::mirror_x $c0]] {
    fev::mcon $x $shield_y
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

fev::pin T  li {*}$t_box input
fev::pin B  li {*}[fev::mirror_box $t_box] input
fev::pin Q  li {*}$q_box output
fev::pin QN li {*}[fev::mirror_box $q_box] output

fev::rails
fev::template_layers
