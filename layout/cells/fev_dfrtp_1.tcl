#------------------------------------------------------------------------------
# fev_dfrtp_1.tcl  D flip-flop with active-low reset, drive 1
#------------------------------------------------------------------------------

fev::start_cell fev_dfrtp_1 31

set l        0.5
set wn       0.42
set wp       1.07
set wn_wide  0.65
set wp_clock 1.6
set wn_out   0.6
set wp_out   1.6

# End column to end column across a diffusion break
set break_step [expr {0.29 + $fev::rule_mv_diff_spacing}]

# Band edges and li1 strip ends
set ntop       [expr {$fev::ndiff_bottom + $wn}]
set ntop_wide  [expr {$fev::ndiff_bottom + $wn_wide}]
set ntop_out   [expr {$fev::ndiff_bottom + $wn_out}]
set pbot       [expr {$fev::pdiff_top - $wp}]
set pbot_clock [expr {$fev::pdiff_top - $wp_clock}]
set pbot_out   [expr {$fev::pdiff_top - $wp_out}]
set n_li       [expr {$ntop + $fev::rule_li1_overhang}]
set n_li_wide  [expr {$ntop_wide + $fev::rule_li1_overhang}]
set p_li       [expr {$pbot - $fev::rule_li1_overhang}]
set p_li_clock [expr {$pbot_clock - $fev::rule_li1_overhang}]

# Gate contact heights. The low contact keeps the poly-contact space to
# the wide n band, the high one the wider space to the p band, which puts
# it on met1 track 6. The clock gates have their contacts the same space
# below the taller clock p band.
set low           [expr {$ntop_wide + 0.19 + 0.085}]
set high          [expr {$pbot - 0.235 - 0.085}]
set clock_contact [expr {$pbot_clock - 0.235 - 0.085}]

# met1 tracks. x and u share track 9, on either side of the slave input.
set reset_track [fev::track 2]
set clkn_low    [fev::track 3]
set clkp_low    [fev::track 4]
set pin_track   [fev::track 5]
set clkn_high   [fev::track 6]
set clkp_high   [fev::track 7]
set y_track     [fev::track 8]
set x_track     [fev::track 9]
set u_track     [fev::track 9]

# m_r runs on li1 between the VGND rail and the n band
set mr_lane 0.34

# Vertical li1 strip, 0.17 um wide, centred on x
proc fev_dfrtp_1_strip {x y1 y2} {
    fev::paint li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Horizontal li1 lane, 0.17 um tall, centred on y
proc fev_dfrtp_1_lane {x1 x2 y} {
    fev::paint li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Horizontal met1 wire, 0.14 um tall, centred on y
proc fev_dfrtp_1_wire {x1 x2 y} {
    fev::paint metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# Gate contact at y, tied on li1 to an mcon on a met1 track above it
proc fev_dfrtp_1_gate_up {x y track} {
    fev::poly_contact $x $y
    fev_dfrtp_1_strip $x $y [expr {$track + 0.085}]
    fev::mcon $x $track
}

# First site centre at or right of x
proc fev_dfrtp_1_site {x} {
    set site $fev::site_width
    expr {(ceil(($x - $site / 2.0) / $site - 1e-6) + 0.5) * $site}
}

# Place an n and p device pair whose first column is at x0; return the
# centre and the first column of the next diffusion
proc fev_dfrtp_1_pair {x0 fingers wn wp l step} {
    set pitch [fev::finger_pitch $l]
    set xc [expr {$x0 + $fingers * $pitch / 2.0}]
    fev::nfet $xc $wn $l $fingers
    fev::pfet $xc $wp $l $fingers
    list $xc [expr {$x0 + $fingers * $pitch + $step}]
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# Five diffusions, left to right. Each column is given as its p node over
# its n node, and each gate as its p signal over its n signal where they
# differ.
#   master  x     RESET_B  VPWR  D  m_p1  clkp  x  clkn  m_p2  y  VPWR
#           VGND           m_r      m_n1  clkn     clkp  m_n2     m_r
#   clock   clkn  CLK  rail  clkn  clkp
#   slave   y  x  rail  y  s_p1  clkn  u  clkp  s_p2  v  VPWR  RESET_B  u
#                          s_n1  clkp     clkn  s_n2     s_r            VGND
#   v       v     u  rail
#   output  rail  u  Q
set x0 [expr {$fev::keepout_diff + 0.145}]
lassign [fev_dfrtp_1_pair $x0 5 $wn $wp $l $break_step] master_xc x0
lassign [fev_dfrtp_1_pair $x0 2 $wn_wide $wp_clock $l $break_step] clock_xc x0
lassign [fev_dfrtp_1_pair $x0 6 $wn_wide $wp $l $break_step] slave_xc x0
lassign [fev_dfrtp_1_pair $x0 1 $wn $wp $l $break_step] v_xc x0
lassign [fev_dfrtp_1_pair $x0 1 $wn_out $wp_out $l $break_step] out_xc x0
fev::flatten_devices

lassign [fev::columns $master_xc $l 5] \
    col_x_outer col_mr_outer col_master_1 col_x col_master_2 col_mr_inner
lassign [fev::gates $master_xc $l 5] \
    gate_master_reset gate_d gate_master_input gate_master_keeper gate_master_y
lassign [fev::columns $clock_xc $l 2] col_clkn col_clock_rail col_clkp
lassign [fev::gates $clock_xc $l 2] gate_clk gate_clkn
lassign [fev::columns $slave_xc $l 6] \
    col_y col_slave_rail col_slave_1 col_u col_slave_2 col_sr col_u_outer
lassign [fev::gates $slave_xc $l 6] \
    gate_x gate_slave_y gate_slave_input gate_slave_keeper gate_v gate_slave_reset
lassign [fev::columns $v_xc $l 1] col_v col_v_rail
lassign [fev::gates $v_xc $l 1] gate_v_inverter
lassign [fev::columns $out_xc $l 1] col_output_rail col_q
lassign [fev::gates $out_xc $l 1] gate_output

#------------------------------------------------------------------------------
# Rails
#------------------------------------------------------------------------------

foreach x [list $col_x_outer $col_clock_rail $col_slave_rail $col_u_outer \
               $col_v_rail $col_output_rail] {
    fev_dfrtp_1_strip $x 0 $fev::ndiff_bottom
}
foreach x [list $col_mr_outer $col_mr_inner $col_clock_rail $col_slave_rail $col_sr \
               $col_v_rail $col_output_rail] {
    fev_dfrtp_1_strip $x $fev::pdiff_top $fev::row_height
}

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------

# Straight gates
foreach x [list $gate_master_reset $gate_d $gate_master_y $gate_v_inverter] {
    fev::gate_poly $x $l $ntop $pbot
}
foreach x [list $gate_clk $gate_clkn] {
    fev::gate_poly $x $l $ntop_wide $pbot_clock
}
foreach x [list $gate_x $gate_slave_y $gate_v $gate_slave_reset] {
    fev::gate_poly $x $l $ntop_wide $pbot
}
fev::gate_poly $gate_output $l $ntop_out $pbot_out

# Split enable gates: the n gate has its contact low, the p gate high.
# Each n contact reaches its clock on track 3 or 4, each p contact on
# track 6 or 7, so both phases run on both sides of the gap. Track 4 lies
# just below the low contact, inside its li1.
foreach {x bottom} [list $gate_master_input $ntop $gate_master_keeper $ntop \
                        $gate_slave_input $ntop_wide $gate_slave_keeper $ntop_wide] {
    fev::gate_poly $x $l $bottom [expr {$low + 0.165}]
    fev::poly_contact $x $low
    fev::gate_poly $x $l [expr {$high - 0.165}] $pbot
    fev::poly_contact $x $high
}
foreach x [list $gate_master_input $gate_slave_keeper] {
    fev_dfrtp_1_strip $x [expr {$clkn_low - 0.085}] $low
    fev::mcon $x $clkn_low
    fev_dfrtp_1_strip $x $high [expr {$clkp_high + 0.085}]
    fev::mcon $x $clkp_high
}
foreach x [list $gate_master_keeper $gate_slave_input] {
    fev::mcon $x $clkp_low
    fev::mcon $x $clkn_high
}

#------------------------------------------------------------------------------
# Clock phases
#------------------------------------------------------------------------------

# clkn on tracks 3 and 6, clkp on tracks 4 and 7
fev_dfrtp_1_strip $col_clkn $n_li_wide $p_li_clock
fev_dfrtp_1_strip $col_clkp $n_li_wide $p_li_clock
fev::mcon $col_clkn $clkn_low
fev::mcon $col_clkn $clkn_high
fev::mcon $col_clkp $clkp_low
fev::mcon $col_clkp $clkp_high

fev_dfrtp_1_gate_up $gate_clkn $clock_contact $clkn_high

set outer_left  [expr {$gate_master_input - 0.145}]
set outer_right [expr {$gate_slave_keeper + 0.145}]
set inner_left  [expr {$gate_master_keeper - 0.145}]
set inner_right [expr {$gate_slave_input + 0.145}]
fev_dfrtp_1_wire $outer_left $outer_right $clkn_low
fev_dfrtp_1_wire $outer_left $outer_right $clkp_high
fev_dfrtp_1_wire $inner_left $inner_right $clkp_low
fev_dfrtp_1_wire $inner_left $inner_right $clkn_high

#------------------------------------------------------------------------------
# Master
#------------------------------------------------------------------------------

# x: centre column through the gap, outer p column and the x inverter gate
# on track 9
fev_dfrtp_1_strip $col_x $n_li $p_li
fev::mcon $col_x_outer $x_track
fev::mcon $col_x $x_track
fev_dfrtp_1_gate_up $gate_x $high $x_track
fev_dfrtp_1_wire [expr {$col_x_outer - 0.145}] [expr {$gate_x + 0.145}] $x_track

# m_r: both end n columns down to the lane
foreach x [list $col_mr_outer $col_mr_inner] {
    fev_dfrtp_1_strip $x [expr {$mr_lane - 0.085}] $fev::ndiff_bottom
}
fev_dfrtp_1_lane [expr {$col_mr_outer - 0.085}] [expr {$col_mr_inner + 0.085}] $mr_lane

#------------------------------------------------------------------------------
# y
#------------------------------------------------------------------------------

# Slave end column through the gap; track 8 to the keeper gate of the
# master and the input gate of the slave
fev_dfrtp_1_strip $col_y $n_li_wide $p_li
fev::mcon $col_y $y_track
foreach x [list $gate_master_y $gate_slave_y] {
    fev_dfrtp_1_gate_up $x $high $y_track
}
fev_dfrtp_1_wire [expr {$gate_master_y - 0.145}] [expr {$gate_slave_y + 0.145}] $y_track

#------------------------------------------------------------------------------
# u and v
#------------------------------------------------------------------------------

# u: centre column through the gap, outer p column and both inverter gates
# on track 9
fev_dfrtp_1_strip $col_u $n_li_wide $p_li
fev::mcon $col_u $u_track
fev::mcon $col_u_outer $u_track
fev_dfrtp_1_gate_up $gate_v_inverter $high $u_track
set out_contact [expr {($ntop_out + $pbot_out) / 2.0}]
fev_dfrtp_1_gate_up $gate_output $out_contact $u_track
fev_dfrtp_1_wire [expr {$col_u - 0.145}] [expr {$gate_output + 0.145}] $u_track

# v: column through the gap, lane back to the keeper gate. The lane runs
# above track 5 to keep li1 spacing from the slave reset contact.
set v_lane [expr {$low + 0.165 + $fev::rule_li1_spacing + 0.085}]
fev_dfrtp_1_strip $col_v $n_li $p_li
fev::poly_contact $gate_v $v_lane
fev_dfrtp_1_lane $gate_v [expr {$col_v + 0.085}] $v_lane

#------------------------------------------------------------------------------
# RESET_B
#------------------------------------------------------------------------------

# Both reset gates reach track 2 through strips over their n gates
fev::poly_contact $gate_master_reset $pin_track
fev_dfrtp_1_strip $gate_master_reset [expr {$reset_track - 0.085}] $pin_track
fev::poly_contact $gate_slave_reset $low
fev_dfrtp_1_strip $gate_slave_reset [expr {$reset_track - 0.085}] $low
foreach x [list $gate_master_reset $gate_slave_reset] {
    fev::mcon $x $reset_track
}
fev_dfrtp_1_wire [expr {$gate_master_reset - 0.145}] [expr {$gate_slave_reset + 0.145}] \
    $reset_track

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

# Each pin box covers a site centre on track 5, which no met1 of the cell
# crosses. D and RESET_B cover the site centres either side of their gates;
# the clkn column leaves CLK only the one to its right.
set reset_box [list [expr {[fev_dfrtp_1_site [expr {$gate_master_reset - 0.48}]] - 0.085}] \
    [expr {$pin_track - 0.085}] \
    [expr {[fev_dfrtp_1_site $gate_master_reset] + 0.085}] [expr {$pin_track + 0.085}]]
fev::paint li {*}$reset_box

fev::poly_contact $gate_d $pin_track
set d_box [list [expr {[fev_dfrtp_1_site [expr {$gate_d - 0.48}]] - 0.085}] \
    [expr {$pin_track - 0.085}] \
    [expr {[fev_dfrtp_1_site $gate_d] + 0.085}] [expr {$pin_track + 0.085}]]
fev::paint li {*}$d_box

# The clock contact reaches the CLK box. The VPWR column of the tall clock
# pfets is cut back to li1 spacing above the box, and keeps all four cuts.
fev::poly_contact $gate_clk $clock_contact
fev::erase li [expr {$col_clock_rail - 0.085}] $p_li_clock \
    [expr {$col_clock_rail + 0.085}] [expr {$pin_track + 0.085 + $fev::rule_li1_spacing}]
set clk_site [fev_dfrtp_1_site $gate_clk]
set clk_box [list [expr {$gate_clk - 0.085}] [expr {$pin_track - 0.085}] \
    [expr {$clk_site + 0.085}] [expr {$pin_track + 0.085}]]
fev::paint li {*}$clk_box

set q_site [fev_dfrtp_1_site $col_q]
set q_box [list [expr {$col_q - 0.085}] [expr {$fev::ndiff_bottom - 0.02}] \
    [expr {$q_site + 0.085}] [expr {$fev::pdiff_top + 0.02}]]
fev::paint li {*}$q_box

fev::pin CLK     li {*}$clk_box input
fev::pin D       li {*}$d_box input
fev::pin RESET_B li {*}$reset_box input
fev::pin Q       li {*}$q_box output

fev::rails
fev::template_layers
