#------------------------------------------------------------------------------
# fev_pufsw_1.tcl  Arbiter-PUF switch, two crossed buffered muxes
#------------------------------------------------------------------------------

fev::start_cell fev_pufsw_1 21

set wn 0.42
set wp 1.07
set l  0.5

set width  $fev::width
set centre [expr {$width / 2.0}]
set ntop   [expr {$fev::ndiff_bottom + $wn}]
set pbot   [expr {$fev::pdiff_top - $wp}]
set n_li   [expr {$ntop + $fev::rule_li1_overhang}]
set p_li   [expr {$pbot - $fev::rule_li1_overhang}]

# Three li1 lanes cross the gap on met1 tracks 4, 5 and 6: OT and the n
# gate contacts low, M in the middle, IT and the p gate contacts high.
set low    [fev::track 4]
set middle [fev::track 5]
set high   [fev::track 6]

# The C bar joins the crossed-enable n gates, the CB inverter gates and the
# C contact; it keeps the poly-to-diffusion space above the n band.
set bar_bottom [expr {$ntop + 0.075}]
set bar_top    [expr {$bar_bottom + 0.15}]

# Pin tracks a and b: the met2 tracks at the second and third site centres
set track_a [expr {$fev::met2_offset + $fev::met2_pitch}]
set track_b [expr {$track_a + $fev::met2_pitch}]

# Vertical li1 strip, 0.17 um wide, centred on x
proc fev_pufsw_1_strip {x y1 y2} {
    fev::paint li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Horizontal li1 lane, 0.17 um tall, centred on y
proc fev_pufsw_1_lane {x1 x2 y} {
    fev::paint li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Poly contact on a gate, its li1 0.08 um past the cut in x. The cut may
# sit up to 0.115 um off the gate centre to clear a neighbouring strip.
proc fev_pufsw_1_gate_contact {x y} {
    fev::paint li [expr {$x - 0.165}] [expr {$y - 0.085}] \
        [expr {$x + 0.165}] [expr {$y + 0.085}]
    fev::paint poly [expr {$x - 0.135}] [expr {$y - 0.165}] \
        [expr {$x + 0.135}] [expr {$y + 0.165}]
    fev::paint pc [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# mcon with a met1 pad that reaches 0.06 um past the cut along one axis:
# y for a wire end or a vertical approach, x for a wire with a close
# neighbour above or below
proc fev_pufsw_1_mcon {x y {along y}} {
    if {$along eq "x"} {
        lassign {0.145 0.115} half_x half_y
    } else {
        lassign {0.115 0.145} half_x half_y
    }
    fev::paint li [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}]
    fev::paint metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
    fev::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Horizontal met1 wire, 0.14 um tall, centred on y
proc fev_pufsw_1_wire {x1 x2 y} {
    fev::paint metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

#------------------------------------------------------------------------------
# Left half, output OT
#------------------------------------------------------------------------------

fev::start_half

# One diffusion per band, its last column on the centre line, shared with
# the mirror half as the CB node:
#   OT | out | rail | IT | x1 | enable | M | IB | x2 | enable | rail | C | CB
set xc [expr {$centre - 3 * [fev::finger_pitch $l]}]
fev::nfet $xc $wn $l 6
fev::pfet $xc $wp $l 6
lassign [fev::columns $xc $l 6] col_ot col_rail col_x1 col_m col_x2 col_rail_inner col_cb
lassign [fev::gates $xc $l 6] gate_out gate_it gate_straight gate_ib gate_crossed gate_inverter

# Rails
foreach x [list $col_rail $col_rail_inner] {
    fev_pufsw_1_strip $x 0 $fev::ndiff_bottom
    fev_pufsw_1_strip $x $fev::pdiff_top $fev::row_height
}

# Gates that run unbroken through the gap
foreach x [list $gate_out $gate_it $gate_ib $gate_inverter] {
    fev::gate_poly $x $l $ntop $pbot
}

# OT: column through the gap, lane to the pin tracks
fev_pufsw_1_strip $col_ot $n_li $p_li
fev_pufsw_1_lane [expr {$col_ot - 0.085}] [expr {$track_b + 0.085}] $low

# M: output inverter gate, contact moved off centre to clear the OT strip,
# lane to the M column, column through the gap
fev_pufsw_1_gate_contact [expr {$gate_out + 0.115}] $middle
fev_pufsw_1_lane [expr {$gate_out + 0.115}] [expr {$col_m + 0.085}] $middle
fev_pufsw_1_strip $col_m $n_li $p_li

# IT: contact on the high lane, lane back to the pin tracks, strip over
# the p gate to the crossing wire
fev_pufsw_1_gate_contact $gate_it $high
fev_pufsw_1_lane [expr {$track_a - 0.085}] $gate_it $high
fev_pufsw_1_strip $gate_it [expr {$high - 0.085}] [expr {[fev::track 9] + 0.085}]

# IB: contact on the high lane, off centre away from the M column, strip
# over the p gate to the crossing wire
fev_pufsw_1_gate_contact [expr {$gate_ib + 0.115}] $high
fev_pufsw_1_strip $gate_ib [expr {$high - 0.085}] [expr {[fev::track 9] + 0.085}]

# Straight enable, split: CB on the n gate (low contact), C on the p gate
# (high contact), both off centre away from the M column
set shifted [expr {$gate_straight - 0.115}]
fev::gate_poly $gate_straight $l $ntop [expr {$low + 0.165}]
fev::gate_poly $gate_straight $l [expr {$high - 0.165}] $pbot
fev_pufsw_1_gate_contact $shifted $low
fev_pufsw_1_gate_contact $shifted $high

# Crossed enable, split: C on the n gate through the C bar, CB on the p
# gate (middle contact) with a lane to the CB strip
fev::gate_poly $gate_crossed $l $ntop $bar_top
fev::gate_poly $gate_crossed $l [expr {$middle - 0.165}] $pbot
fev_pufsw_1_gate_contact $gate_crossed $middle
fev_pufsw_1_lane $gate_crossed $gate_inverter $middle

# CB: the centre column reaches the strip over the inverter gate through
# a flag in each band; the strip joins the bands round the C pin. The p
# flag height is trimmed with the shield line below.
set n_flag [expr {$fev::ndiff_bottom + $wn / 2.0}]
set p_flag [expr {$pbot + 0.13}]
fev_pufsw_1_strip $gate_inverter $n_flag $p_flag
foreach y [list $n_flag $p_flag] {
    fev_pufsw_1_lane [expr {$gate_inverter - 0.085}] [expr {$col_cb + 0.085}] $y
}

# C bar from the crossed enable to the centre
fev::paint poly [expr {$gate_crossed - $l / 2.0}] $bar_bottom $centre $bar_top

# C and CB met1 from the straight enable towards the centre
fev_pufsw_1_mcon $shifted $low
fev_pufsw_1_mcon $gate_inverter $low
fev_pufsw_1_wire $shifted $gate_inverter $low
fev_pufsw_1_mcon $shifted $high x
fev_pufsw_1_wire $shifted $centre $high

# VPWR shield under the IT wire. The IB wire has the rail above it
# instead, and the IT wire passes nearer the CB flags, so the line sits
# 20 nm below track 7 and the p flag 0.13 um into the p band. The line is
# tied down at the inner rail column only, because a tie at the outer one
# leaves no room for the via pads of the IT pin on track 6.
set shield_y     [fev::track 7]
set shield_left  [expr {$col_rail - 0.145}]
fev_pufsw_1_strip $col_rail_inner [expr {$shield_y - 0.085}] $fev::pdiff_top
fev_pufsw_1_mcon $col_rail_inner $shield_y
fev_pufsw_1_wire $shield_left $centre [expr {$shield_y - 0.02}]

fev::mirror_halves

#------------------------------------------------------------------------------
# Centre
#------------------------------------------------------------------------------

# C pin on the centre site, its contact on the C bar
set c_pin [list [expr {$centre - 0.085}] [expr {$low - 0.165}] \
    [expr {$centre + 0.085}] [expr {$p_li - 0.17}]]
fev::paint li {*}$c_pin
fev::paint poly [expr {$centre - 0.165}] $bar_bottom [expr {$centre + 0.165}] [expr {$low + 0.135}]
fev::paint pc [expr {$centre - 0.085}] [expr {$low - 0.085}] \
    [expr {$centre + 0.085}] [expr {$low + 0.085}]
fev_pufsw_1_mcon $centre $high x

# Crossing wires: IT on track 8 to the right half's crossed gate, IB on
# track 9 to the left half's crossed gate
set it_track [fev::track 8]
set ib_track [fev::track 9]
fev::crossing_pair metal1 [expr {$gate_it - 0.115}] [expr {[fev::mirror_x $gate_ib] + 0.115}] \
    $it_track $ib_track 0.14
fev_pufsw_1_mcon $gate_it $it_track
fev_pufsw_1_mcon [fev::mirror_x $gate_ib] $it_track
fev_pufsw_1_mcon $gate_ib $ib_track
fev_pufsw_1_mcon [fev::mirror_x $gate_it] $ib_track

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

# IT and OT each cover the same two site centres, on tracks 6 and 4, so a
# stacked column can reach either pin from either track.
set it_pin [list [expr {$track_a - 0.085}] [expr {$high - 0.085}] \
    [expr {$track_b + 0.085}] [expr {$high + 0.085}]]
set ot_pin [list [expr {$track_a - 0.085}] [expr {$low - 0.085}] \
    [expr {$track_b + 0.085}] [expr {$low + 0.085}]]

fev::pin IT li {*}$it_pin input
fev::pin IB li {*}[fev::mirror_box $it_pin] input
fev::pin C  li {*}$c_pin input
fev::pin OT li {*}$ot_pin output
fev::pin OB li {*}[fev::mirror_box $ot_pin] output

fev::rails
fev::template_layers
