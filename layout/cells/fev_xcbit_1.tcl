#------------------------------------------------------------------------------
# fev_xcbit_1.tcl  Equalised cross-coupled pair, random bit
#------------------------------------------------------------------------------

fev::start_cell fev_xcbit_1 15

set l          0.5
set wn         0.65
set wp_pair    1.3
set wp_out     1.65
set centre     [expr {$fev::width / 2.0}]

# Output inverter on the outside, pair stack against the centre line
set out_xc     0.715
set pair_xc    2.515

# Cross-coupling tracks, A on the lower one, and shield tracks either side
set track_a     2.775
set track_b     3.145
set wire_width  0.23
set shield_low  [expr {$track_a - $fev::met1_pitch}]
set shield_high [expr {$track_b + $fev::met1_pitch}]

set ntop       [expr {$fev::ndiff_bottom + $wn}]
set pbot_out   [expr {$fev::pdiff_top - $wp_out}]
set pbot_pair  [expr {$fev::pdiff_top - $wp_pair}]
set nli_top    [expr {$ntop + $fev::rule_li1_overhang}]
set pli_top    [expr {$fev::pdiff_top + $fev::rule_li1_overhang}]

#------------------------------------------------------------------------------
# Left half
#------------------------------------------------------------------------------

fev::start_half

# The stack keeps the pair gate (B) on its outer finger and EQ on the inner
# one. n columns are VGND A VGND, p columns are A HA VPWR, so the header
# and the pair pfet are in series through the middle column.
fev::nfet $out_xc  $wn      $l 1
fev::pfet $out_xc  $wp_out  $l 1
fev::nfet $pair_xc $wn      $l 2
fev::pfet $pair_xc $wp_pair $l 2

lassign [fev::columns $out_xc $l 1] q_x out_source
lassign [fev::gates $out_xc $l 1] out_gate
lassign [fev::columns $pair_xc $l 2] pair_left pair_mid pair_right
lassign [fev::gates $pair_xc $l 2] gate_b gate_eq

# Sources to the rails
foreach x [list $out_source $pair_left $pair_right] {
    fev::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $fev::ndiff_bottom
}
foreach x [list $out_source $pair_right] {
    fev::paint li [expr {$x - 0.085}] $fev::pdiff_top [expr {$x + 0.085}] $fev::row_height
}

# Gate poly through the gap
fev::gate_poly $out_gate $l $ntop $pbot_out
foreach x [list $gate_b $gate_eq] {
    fev::gate_poly $x $l $ntop $pbot_pair
}

# Two li rows fit in the gap of the stack: A low, gate contacts high.
# Each contact is centred so its cut keeps 0.285 um or more from diffusion.
set a_low      [expr {$nli_top + 0.17}]
set a_high     [expr {$a_low + 0.17}]
set out_pc_y   [expr {($ntop + $pbot_out) / 2.0}]
set pair_pc_y  [expr {$pbot_pair - 0.3 - 0.085}]

# A: pair drains, output inverter gate
fev::poly_contact $out_gate $out_pc_y
fev::paint li [expr {$out_gate - 0.085}] $a_low [expr {$pair_mid + 0.085}] $a_high
fev::paint li [expr {$out_gate - 0.085}] $a_low [expr {$out_gate + 0.085}] \
    [expr {$out_pc_y + 0.165}]
fev::paint li [expr {$pair_mid - 0.085}] $nli_top [expr {$pair_mid + 0.085}] $a_high
fev::paint li [expr {$pair_left - 0.085}] $a_low [expr {$pair_left + 0.085}] \
    [expr {$pbot_pair - $fev::rule_li1_overhang}]

# B gate: contact in the gap, li up over the pfet gate to both tracks
fev::poly_contact $gate_b $pair_pc_y
fev::paint li [expr {$gate_b - 0.085}] [expr {$pair_pc_y - 0.165}] \
    [expr {$gate_b + 0.085}] [expr {$track_b + 0.085}]

# EQ gate: poly bar to the centre line, where it meets its mirror
fev::paint poly [expr {$gate_eq - $l / 2.0}] [expr {$pair_pc_y - 0.165}] \
    $centre [expr {$pair_pc_y + 0.165}]

# Q: widened to reach the site centre
set q_box [list [expr {$fev::site_width / 2.0 - 0.085}] \
    [expr {$fev::ndiff_bottom - $fev::rule_li1_overhang}] \
    [expr {$q_x + 0.085}] $pli_top]
fev::paint li {*}$q_box

# VPWR shields on tracks 6 and 9, tied to the output pfet source, give the
# A and B wires the same neighbours. Without them only B saw the rail, and
# the extracted bit needed -108 nA on A at tt to release evenly.
# Each shield stops 0.07 um short of the centre line to keep the crossing
# pair the only met1 across it, which the cross-cut fault probe counts on.
set shield_far [expr {$centre - $fev::rule_met_spacing / 2.0}]
foreach y [list $shield_low $shield_high] {
    fev::paint metal1 [expr {$out_source - 0.145}] [expr {$y - $wire_width / 2.0}] \
        $shield_far [expr {$y + $wire_width / 2.0}]
    fev::mcon $out_source $y
}

fev::mirror_halves

#------------------------------------------------------------------------------
# Cross-coupling
#------------------------------------------------------------------------------

# The track_a wire runs from the outer p column of the left stack (A) to
# the gate strip of the right stack, and its mirror on track_b carries B.
# Each wire spans its mcon pads, so that it is one whole piece of met1.
set a_near [expr {$pair_left - 0.145}]
set a_far  [expr {[fev::mirror_x $gate_b] + 0.145}]
fev::crossing_pair metal1 $a_near $a_far $track_a $track_b $wire_width

fev::mcon $pair_left $track_a
fev::mcon [fev::mirror_x $gate_b] $track_a
fev::mcon $gate_b $track_b
fev::mcon [fev::mirror_x $pair_left] $track_b

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

fev::poly_contact $centre $pair_pc_y
fev::pin EQ li [expr {$centre - 0.085}] [expr {$pair_pc_y - 0.165}] \
    [expr {$centre + 0.085}] [expr {$pair_pc_y + 0.165}] input

fev::pin Q li {*}$q_box output
lassign $q_box x1 y1 x2 y2
fev::pin QN li [fev::mirror_x $x2] $y1 [fev::mirror_x $x1] $y2 output

fev::rails
fev::template_layers
