#------------------------------------------------------------------------------
# fev_pufsw_1.tcl  Arbiter-PUF switch, two crossed inverting muxes
#------------------------------------------------------------------------------

fev::start_cell fev_pufsw_1 21

set wn  0.44
set wni 0.42
set wp  1.46
set l   0.5

set width  $fev::width
set centre [expr {$width / 2.0}]
set ntop   [expr {$fev::ndiff_bottom + $wn}]
set pbot   [expr {$fev::pdiff_top - $wp}]

# Two rows of gate contacts share the gap: n gates on the lower row, its
# licon 0.19 um above the n-diffusion, p gates on the upper row, its licon
# 0.235 um below the p-diffusion. The two poly ends of a split enable gate
# then clear the poly spacing by 5 nm, which is what bounds Wn + Wp.
set low  [expr {$ntop + 0.275}]
set high [expr {$pbot - 0.32}]

# Vertical li1 strip, 0.17 um wide, centred on x
proc fev_pufsw_1_strip {x y1 y2} {
    fev::paint li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Horizontal li1 run, 0.17 um tall, centred on y
proc fev_pufsw_1_run {x1 x2 y} {
    fev::paint li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

#------------------------------------------------------------------------------
# Left half, output OT
#------------------------------------------------------------------------------

fev::start_half

# Stack device: OT | IT | n1 | en | rail | en | n2 | IB | OT
set xc 1.905
fev::nfet $xc $wn $l 4
fev::pfet $xc $wp $l 4
lassign [fev::columns $xc $l 4] out_left node_straight rail node_crossed out_right
lassign [fev::gates $xc $l 4] gate_straight enable_straight enable_crossed gate_crossed

# C inverter, its source column on the centre line
set xi [expr {$centre - [fev::finger_pitch $l] / 2.0}]
fev::nfet $xi $wni $l 1
fev::pfet $xi $wp $l 1
lassign [fev::columns $xi $l 1] cb_drain centre_rail
set gate_inverter $xi

# Rails
foreach x [list $rail $centre_rail] {
    fev_pufsw_1_strip $x 0 $fev::ndiff_bottom
    fev_pufsw_1_strip $x $fev::pdiff_top $fev::row_height
}

# IT, straight data gate: through the gap, upper contact, strip over the
# p gate for the pin and the crossing wire
set strip_top 3.6
fev::gate_poly $gate_straight $l $ntop $pbot
fev::poly_contact $gate_straight $high
fev_pufsw_1_strip $gate_straight $high $strip_top

# IB, crossed data gate, drawn alike
fev::gate_poly $gate_crossed $l $ntop $pbot
fev::poly_contact $gate_crossed $high
fev_pufsw_1_strip $gate_crossed $high $strip_top

# C: p gate of the straight enable (upper contact) and n gate of the
# crossed enable (lower contact), joined on li1 round the rail column
fev::gate_poly $enable_straight $l $high $pbot
fev::poly_contact $enable_straight $high
fev::gate_poly $enable_crossed $l $ntop $low
fev::poly_contact $enable_crossed $low
fev_pufsw_1_run $enable_straight $rail $high
fev_pufsw_1_strip $rail [expr {$low - 0.085}] [expr {$high + 0.085}]
fev_pufsw_1_run [expr {$rail - 0.085}] [expr {$node_crossed + 0.085}] $low

# C: inverter gate, joined by poly to the centre contact, and met1 from
# the enables to the centre
set c_contact 1.75
fev::gate_poly $gate_inverter $l $ntop $pbot
fev::paint poly $gate_inverter [expr {$c_contact - 0.165}] \
    $centre [expr {$c_contact + 0.165}]
fev::poly_contact $centre $c_contact
fev::mcon $node_crossed $low
fev::mcon $centre $low
fev::paint metal1 [expr {$node_crossed - 0.145}] [expr {$low - 0.115}] \
    [expr {$centre + 0.145}] [expr {$low + 0.115}]

# CB: n gate of the straight enable, p gate of the crossed enable and the
# inverter drain, joined on met1
fev::gate_poly $enable_straight $l $ntop $low
fev::poly_contact $enable_straight $low
fev::gate_poly $enable_crossed $l $high $pbot
fev::poly_contact $enable_crossed $high
fev_pufsw_1_strip $cb_drain [expr {$fev::ndiff_bottom - 0.02}] [expr {$fev::pdiff_top + 0.02}]
fev::mcon $enable_straight $low
fev::mcon $enable_crossed $high
fev::mcon $cb_drain $high
fev::paint metal1 [expr {$enable_straight - 0.145}] [expr {$low - 0.115}] \
    [expr {$enable_straight + 0.145}] [expr {$high + 0.115}]
fev::paint metal1 [expr {$enable_straight - 0.145}] [expr {$high - 0.115}] \
    [expr {$cb_drain + 0.145}] [expr {$high + 0.115}]

# OT: both output columns through the gap, joined on met1 at track 2
set ot_track [fev::track 2]
foreach x [list $out_left $out_right] {
    fev_pufsw_1_strip $x [expr {$fev::ndiff_bottom - 0.02}] [expr {$fev::pdiff_top + 0.02}]
    fev::mcon $x $ot_track
}
fev::paint metal1 [expr {$out_left - 0.145}] [expr {$ot_track - 0.115}] \
    [expr {$out_right + 0.145}] [expr {$ot_track + 0.115}]

# OT flag over the n gate of IT, so that OT has access points at the x of IT
fev::paint li [expr {$out_left - 0.085}] [expr {$ot_track - 0.085}] \
    [expr {$gate_straight + 0.085}] [expr {$ot_track + 0.085}]
fev_pufsw_1_strip $gate_straight [expr {[fev::track 1] - 0.085}] \
    [expr {$ot_track + 0.085}]

fev::mirror_halves

#------------------------------------------------------------------------------
# Centre
#------------------------------------------------------------------------------

# C pin on the centre site, over both halves' gate contact
set c_pin [list [expr {$centre - 0.085}] [expr {$low - 0.085}] \
    [expr {$centre + 0.085}] [expr {$pbot - 0.02 - 0.17}]]
fev::paint li {*}$c_pin

# Crossing wires: IB to the left half's crossed gate, IT to the right
# half's, on tracks 7 and 8
set ib_track [fev::track 7]
set it_track [fev::track 8]
fev::crossing_pair metal1 $gate_crossed [fev::mirror_x $gate_straight] \
    $ib_track $it_track 0.14
fev::mcon $gate_crossed $ib_track
fev::mcon [fev::mirror_x $gate_straight] $ib_track
fev::mcon $gate_straight $it_track
fev::mcon [fev::mirror_x $gate_crossed] $it_track

# VPWR shields on tracks 6 and 9 give both crossing wires the same
# neighbours. Without them the IT wire sees the rail and the IB wire sees
# CB, which left the two nets 22 aF apart, near 0.5 ps of switch skew.
set shield_left  [expr {$gate_straight - 0.145}]
set shield_right [fev::mirror_x $shield_left]
foreach j {6 9} {
    set y [fev::track $j]
    fev::paint metal1 $shield_left [expr {$y - 0.07}] $shield_right [expr {$y + 0.07}]
    foreach x [list $rail [fev::mirror_x $rail]] {
        fev::mcon $x $y
    }
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

set it_pin [list [expr {$gate_straight - 0.085}] [expr {$high - 0.165}] \
    [expr {$gate_straight + 0.085}] $strip_top]
set ot_pin [list [expr {$gate_straight - 0.085}] [expr {[fev::track 1] - 0.085}] \
    [expr {$gate_straight + 0.085}] [expr {$ot_track + 0.085}]]

fev::pin IT li {*}$it_pin input
fev::pin IB li {*}[fev::mirror_box $it_pin] input
fev::pin C  li {*}$c_pin input
fev::pin OT li {*}$ot_pin output
fev::pin OB li {*}[fev::mirror_box $ot_pin] output

fev::rails
fev::template_layers
