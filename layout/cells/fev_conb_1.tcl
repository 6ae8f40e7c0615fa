#------------------------------------------------------------------------------
# fev_conb_1.tcl  Tie-high and tie-low outputs
#------------------------------------------------------------------------------

fev::start_cell fev_conb_1 5

set wn 0.65
set wp 1.0
set l  0.5

# The nfet (gate HI, drain LO) sits left of the pfet (gate LO, drain HI).
# LO runs to the pfet gate on track 4 and HI to the nfet gate on track 6,
# which passes over the LO contact's poly, so the two never cross on li.
set xn 0.72
set xp 1.68
fev::nfet $xn $wn $l 1
fev::pfet $xp $wp $l 1
fev::flatten_devices

lassign [fev::columns $xn $l 1] vgnd_col lo_col
lassign [fev::columns $xp $l 1] vpwr_col hi_col
set ntop [expr {$fev::ndiff_bottom + $wn}]
set pbot [expr {$fev::pdiff_top - $wp}]
set lo_track [fev::track 4]
set hi_track [fev::track 6]

# Sources to the rails
fev::paint li [expr {$vgnd_col - 0.085}] 0 [expr {$vgnd_col + 0.085}] $fev::ndiff_bottom
fev::paint li [expr {$vpwr_col - 0.085}] $fev::pdiff_top [expr {$vpwr_col + 0.085}] $fev::row_height

# Gates, each run into the gap to its contact
fev::gate_poly $xn $l $ntop [expr {$hi_track + 0.165}]
fev::gate_poly $xp $l [expr {$lo_track - 0.165}] $pbot
fev::poly_contact $xn $hi_track
fev::poly_contact $xp $lo_track

# LO: nfet drain up to track 4, along to the pfet gate
fev::paint li [expr {$lo_col - 0.085}] [expr {$fev::ndiff_bottom - $fev::rule_li1_overhang}] \
    [expr {$lo_col + 0.085}] [expr {$lo_track + 0.085}]
set lo_box [list [expr {$lo_col - 0.085}] [expr {$lo_track - 0.085}] \
    [expr {$xp + 0.085}] [expr {$lo_track + 0.085}]]
fev::paint li {*}$lo_box

# HI: pfet drain down to track 6, along to the nfet gate and past the
# drain column to the last site centre
fev::paint li [expr {$hi_col - 0.085}] [expr {$hi_track - 0.085}] \
    [expr {$hi_col + 0.085}] [expr {$fev::pdiff_top + $fev::rule_li1_overhang}]
set hi_box [list [expr {$xn - 0.085}] [expr {$hi_track - 0.085}] \
    [expr {$hi_col + 0.17}] [expr {$hi_track + 0.085}]]
fev::paint li {*}$hi_box

fev::pin HI li {*}$hi_box output
fev::pin LO li {*}$lo_box output

fev::rails
fev::template_layers
