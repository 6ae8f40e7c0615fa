#------------------------------------------------------------------------------
# place_groups.tcl  Fixed placement of the chain, rings and bits
#------------------------------------------------------------------------------

# ORFS sources this file inside a procedure, so its state lives in a
# namespace of its own.
namespace eval shuttle {
  variable site_width 0.48
  variable row_height 4.07

  # Column origins, in um from the core's left edge
  variable chain_x 27.36
  variable ring_x  41.28
  variable bit_x   66.24

  # Cross drivers sit left of each switch row's tap. C is reached through
  # the switch's own mcon on the axis (met1 track 6), Y at the driver's
  # third site centre.
  variable driver_x  [expr {$chain_x - 2.40}]
  variable c_landing 2.405
  variable y_access  1.20

  variable placed {}
  variable tap_count 0
}

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc shuttle::find_instance {name} {
  set inst [[ord::get_db_block] findInst [string map {[ \\[ ] \\]} $name]]
  if {$inst == "NULL"} {
    utl::error FLW 802 "place_groups.tcl: no instance $name"
  }
  return $inst
}

proc shuttle::row_origin {row} {
  variable row_height
  set core [[ord::get_db_block] getCoreArea]
  set dbu  [[ord::get_db_block] getDbUnitsPerMicron]
  return [list [$core xMin] [expr {[$core yMin] + round($row * $row_height * $dbu)}]]
}

proc shuttle::row_orient {row} {
  set origin [row_origin $row]
  foreach db_row [[ord::get_db_block] getRows] {
    if {[$db_row getOrigin] eq $origin} {
      return [$db_row getOrient]
    }
  }
  utl::error FLW 803 "place_groups.tcl: no row $row at the core's left edge"
}

# Places an instance in a core row at x um from the core's left edge. A
# mirrored cell is flipped about its own vertical axis.
proc shuttle::place {inst row x {mirrored 0}} {
  variable site_width
  variable placed
  set orient [row_orient $row]
  if {$mirrored} {
    set orient [dict get {R0 MY MX R180} $orient]
  }
  if {abs($x / $site_width - round($x / $site_width)) > 1e-6} {
    utl::error FLW 804 "place_groups.tcl: x $x um is off the site grid"
  }
  lassign [row_origin $row] x_min y_min
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  $inst setOrient $orient
  $inst setLocation [expr {$x_min + round($x * $dbu)}] $y_min
  $inst setPlacementStatus FIRM
  lappend placed $inst
}

proc shuttle::place_tap {row x} {
  variable tap_count
  set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
  set inst [odb::dbInst_create [ord::get_db_block] $master "group_tap_$tap_count"]
  incr tap_count
  place $inst $row $x
}

# A rectangle given in um within a placed cell, in the cell's own R0 frame,
# as block coordinates
proc shuttle::cell_box {inst left bottom right top} {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  lassign [$inst getLocation] x y
  set width [expr {[[$inst getMaster] getWidth] / double($dbu)}]
  set height [expr {[[$inst getMaster] getHeight] / double($dbu)}]
  if {[$inst getOrient] in {MX R180}} {
    lassign [list [expr {$height - $top}] [expr {$height - $bottom}]] bottom top
  }
  if {[$inst getOrient] in {MY R180}} {
    lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
  }
  return [list [expr {$x + round($left * $dbu)}] [expr {$y + round($bottom * $dbu)}] \
      [expr {$x + round($right * $dbu)}] [expr {$y + round($top * $dbu)}]]
}

# Blocks met1 over a rectangle within a placed cell, so that the router
# keeps off it
proc shuttle::block_met1 {inst left bottom right top} {
  set layer [[[ord::get_db] getTech] findLayer met1]
  odb::dbObstruction_create [ord::get_db_block] $layer \
      {*}[cell_box $inst $left $bottom $right $top]
}

# Blocks a layer over a rectangle given in um from the core's lower left
proc shuttle::block_core {layer_name left bottom right top} {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  lassign [row_origin 0] x y
  set layer [[[ord::get_db] getTech] findLayer $layer_name]
  odb::dbObstruction_create [ord::get_db_block] $layer \
      [expr {$x + round($left * $dbu)}] [expr {$y + round($bottom * $dbu)}] \
      [expr {$x + round($right * $dbu)}] [expr {$y + round($top * $dbu)}]
}

# The met3 track nearest to y, both in block coordinates
proc shuttle::met3_track {y} {
  set layer [[[ord::get_db] getTech] findLayer met3]
  set nearest ""
  foreach track [[[ord::get_db_block] findTrackGrid $layer] getGridY] {
    if {$nearest eq "" || abs($track - $y) < abs($nearest - $y)} {
      set nearest $track
    }
  }
  return $nearest
}

# A special wire segment of minimum width between two points, extended by
# half its width at both ends as a regular route would be
proc shuttle::special_segment {wire layer_name x1 y1 x2 y2} {
  set layer [[[ord::get_db] getTech] findLayer $layer_name]
  set half [expr {[$layer getWidth] / 2}]
  odb::dbSBox_create $wire $layer \
      [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
      [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}] NONE
}

# Draws the net from a cross driver's Y to its switch's C as special
# routing: a via stack on Y, met3 across the whole switch and mirrored about
# its axis, and a via stack on the axis down to C, whose last cut doubles
# the cell's own mcon there. The router never touches a special net, and
# both halves of the switch see the same met3 crossing.
proc shuttle::draw_cross {driver switch} {
  variable c_landing
  variable y_access

  set net [[$switch findITerm C] getNet]
  if {$net eq "NULL" || [[$driver findITerm Y] getNet] ne $net} {
    utl::error FLW 807 "place_groups.tcl: [$driver getName] does not drive C of [$switch getName]"
  }
  set tech [[ord::get_db] getTech]
  lassign [cell_box $switch 5.04 $c_landing 5.04 $c_landing] axis landing
  set start [lindex [cell_box $driver $y_access 0 $y_access 0] 0]
  set end [expr {2 * $axis - $start}]
  set track [met3_track $landing]

  $net setSpecial
  set wire [odb::dbSWire_create $net ROUTED]

  # Driver stack
  foreach via {L1M1_PR M1M2_PR M2M3_PR} {
    odb::dbSBox_create $wire [$tech findVia $via] $start $track NONE
  }

  # Crossing
  special_segment $wire met3 $start $track $end $track

  # Axis stack
  odb::dbSBox_create $wire [$tech findVia M2M3_PR] $axis $track NONE
  special_segment $wire met2 $axis $track $axis $landing
  foreach via {M1M2_PR L1M1_PR} {
    odb::dbSBox_create $wire [$tech findVia $via] $axis $landing NONE
  }
}

# Blocks a layer across a band given in um from the core's lower left, except
# in the slots, a flat list of left and right edges
proc shuttle::block_band {layer_name left right bottom top slots} {
  set edges [lsort -real $slots]
  foreach {slot_left slot_right} [concat [list $left] $edges [list $right]] {
    if {$slot_right > $slot_left} {
      block_core $layer_name $slot_left $bottom $slot_right $top
    }
  }
}

proc shuttle::overlaps {first second} {
  set a [$first getBBox]
  set b [$second getBBox]
  return [expr {[$a xMin] < [$b xMax] && [$b xMin] < [$a xMax] &&
                [$a yMin] < [$b yMax] && [$b yMin] < [$a yMax]}]
}

#------------------------------------------------------------------------------
# Groups
#------------------------------------------------------------------------------

proc shuttle::place_groups {} {
  variable row_height
  variable chain_x
  variable driver_x
  variable ring_x
  variable bit_x
  variable placed

  # Capture row
  # The two capture flops sit in the row above the arbiter, mirrored about
  # the column's axis, with a pair of taps and one empty site between them.
  set axis [expr {$chain_x + 5.04}]
  set flop_width [expr {[[[ord::get_db] findMaster fev_dfrtp_1] getWidth] / \
                        double([[ord::get_db_block] getDbUnitsPerMicron])}]
  set capture_left  [expr {$axis - 2.16 - $flop_width}]
  set capture_right [expr {$axis + 2.16 + $flop_width}]

  # Every group keeps 1.5 um clear of the met4 straps, which are 1.6 um wide
  # and alternate VGND and VPWR every half pitch from the offset
  set half_pitch [expr {$::env(FEVRIN_STRAP_PITCH) / 2.0}]
  set core_width [expr {[[[ord::get_db_block] getCoreArea] dx] / \
                        double([[ord::get_db_block] getDbUnitsPerMicron])}]
  for {set strap $::env(FEVRIN_STRAP_OFFSET)} {$strap < $core_width} \
      {set strap [expr {$strap + $half_pitch}]} {
    foreach {left right} [list $driver_x [expr {$chain_x + 11.04}] \
        $capture_left $capture_right $ring_x [expr {$ring_x + 11.52}] \
        $bit_x [expr {$bit_x + 12.00}]] {
      if {$left < $strap + 2.3 && $right > $strap - 2.3} {
        utl::error FLW 801 "place_groups.tcl: the group at x $left um meets the strap at $strap um"
      }
    }
  }

  # Chain column
  # The launch buffer sits below stage 0 with the one access point of its
  # output X (3.60 um into the buffer) on the column's axis, 10.5 sites from
  # the switch's left edge, so that the feed splits into mirrored branches.
  place_tap 0 [expr {$chain_x - 0.96}]
  place [find_instance chain_launch] 0 [expr {$chain_x + 1.44}]
  place_tap 0 [expr {$chain_x + 10.08}]

  # met1 tracks 6 and 4 of the switch's IT and OT pins
  set it_track 2.405
  set ot_track 1.665
  for {set stage 0} {$stage < 16} {incr stage} {
    set row [expr {$stage + 1}]
    set driver [find_instance "chain\[$stage\].cross_driver"]
    place $driver $row $driver_x
    place_tap $row [expr {$chain_x - 0.96}]
    set switch [find_instance "chain\[$stage\].switch"]
    place $switch $row $chain_x
    draw_cross $driver $switch

    # The router would reach OT and OB on the site next to the cell's side,
    # or land on the met1 wires of IT and IB that cross the cell, and jog on
    # met1 to do either. met1 is blocked there, so each stage net leaves and
    # arrives on tracks a and b.
    block_met1 $switch 0.00 0.48 0.30 3.59
    block_met1 $switch 9.78 0.48 10.08 3.59
    block_met1 $switch 0.50 2.95 9.58 3.70

    # Each stage net changes track at every stage: in an MX row IT is
    # reached on a and OT leaves on b, in an R0 row the other way round.
    # met1 is blocked over the via pad of the other track of each pin, and
    # of its mirror, so that the router cannot pick a side of its own.
    if {[$switch getOrient] eq "MX"} {
      set closed [list 1.02 1.45 $it_track 0.45 0.90 $ot_track]
    } else {
      set closed [list 0.45 0.90 $it_track 1.02 1.45 $ot_track]
    }
    foreach {left right track} $closed {
      block_met1 $switch $left [expr {$track - 0.2}] $right [expr {$track + 0.2}]
      block_met1 $switch [expr {10.08 - $right}] [expr {$track - 0.2}] \
          [expr {10.08 - $left}] [expr {$track + 0.2}]
    }
    place_tap $row [expr {$chain_x + 10.08}]
  }

  place_tap 17 [expr {$chain_x - 0.96}]
  place [find_instance chain_arbiter] 17 $chain_x
  place_tap 17 [expr {$chain_x + 10.08}]

  place_tap 18 $capture_left
  place [find_instance chain_capture_q] 18 [expr {$axis - 1.20 - $flop_width}] 1
  place_tap 18 [expr {$axis - 1.20}]
  place_tap 18 [expr {$axis + 0.24}]
  place [find_instance chain_capture_qn] 18 [expr {$axis + 1.20}]
  place_tap 18 [expr {$axis + 1.20 + $flop_width}]

  # Capture routes
  # The router drew Q and QN to different met2 tracks. Between the arbiter's
  # output track and the flops' pin track only the met2 tracks 2.40 um either
  # side of the axis stay open, under both D pins, so that each net is one
  # met1 stub and one met2 riser, the two mirror images of each other.
  if {[row_orient 17] ne "MX"} {
    utl::error FLW 806 "place_groups.tcl: the capture routes expect the arbiter's row flipped"
  }
  set bottom [expr {17 * $row_height + 2.60}]
  set top    [expr {18 * $row_height + 1.45}]
  foreach {left right} {-4.20 -2.61 -2.19 2.19 2.61 4.20} {
    block_core met2 [expr {$axis + $left}] $bottom [expr {$axis + $right}] $top
  }

  # A met1 wire under one riser only, such as the reset feed of the two
  # flops, loads Q or QN alone. met1 is blocked over the risers' span on
  # both sides of the rail between the rows, which stays clear of it.
  set rail_room [expr {0.24 + 0.14}]
  foreach {low high} [list $bottom [expr {18 * $row_height - $rail_room}] \
      [expr {18 * $row_height + $rail_room}] $top] {
    block_core met1 [expr {$axis - 4.20}] $low [expr {$axis + 4.20}] $high
  }

  # Stage-net band
  # OpenRCX gives a met2 wire the same coupling to a met2 neighbour anywhere
  # from 1.68 um, the last distance of its rules, out to 4.3 um, and none at
  # 4.8 um. A foreign wire beside one side of the column then loads one net
  # of a stage only, as the challenge feeds to the cross drivers did. met2
  # is blocked from 4.8 um left of the stage tracks to 4.8 um right of
  # their mirrors, from the first stage row up to the capture routes, except
  # over the stage tracks and, in the arbiter's row, the two risers. The
  # detailed router keeps 0.28 um, the wide-metal spacing, from a blockage
  # wider than 3 um even when it is given an effective width, so each slot
  # leaves 0.45 um beside its via pads.
  set track_a   0.72
  set track_b   1.20
  set reach     4.80
  set via_room  0.45
  set band_left  [expr {$chain_x + $track_a - $reach}]
  set band_right [expr {2 * $axis - $band_left}]
  set slot_left  [expr {$chain_x + $track_a - $via_room}]
  set slot_right [expr {$chain_x + $track_b + $via_room}]
  set stage_slots [list $slot_left $slot_right \
      [expr {2 * $axis - $slot_right}] [expr {2 * $axis - $slot_left}]]
  set riser_slots {}
  foreach offset {-2.40 2.40} {
    lappend riser_slots [expr {$axis + $offset - $via_room}] [expr {$axis + $offset + $via_room}]
  }
  block_band met2 $band_left $band_right $row_height [expr {17 * $row_height}] $stage_slots
  block_band met2 $band_left $band_right [expr {17 * $row_height}] $bottom \
      [concat $stage_slots $riser_slots]

  # Rings
  for {set ring 0} {$ring < 8} {incr ring} {
    set x $ring_x
    place_tap $ring $x
    set x [expr {$x + 0.96}]
    place [find_instance "rings\[$ring\].gate"] $ring $x
    set x [expr {$x + 3.84}]
    foreach stage {inv0 inv1 inv2 inv3} {
      place [find_instance "rings\[$ring\].$stage"] $ring $x
      set x [expr {$x + 1.44}]
    }
    place_tap $ring $x
  }

  # Bits, each loaded by two mirrored inverters
  for {set index 0} {$index < 8} {incr index} {
    place_tap $index $bit_x
    place [find_instance "bits\[$index\].load_q"] $index [expr {$bit_x + 0.96}] 1
    place [find_instance "bits\[$index\].cell"] $index [expr {$bit_x + 2.40}]
    place [find_instance "bits\[$index\].load_qn"] $index [expr {$bit_x + 9.60}]
    place_tap $index [expr {$bit_x + 11.04}]
  }

  # Taps under the groups
  # tapcell ran before the groups were placed. Its taps and end caps that
  # overlap a group are removed, because each group row has its own taps at
  # both ends.
  set tap_master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
  set removed 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $placed $inst] >= 0} {
      continue
    }
    foreach group_inst $placed {
      if {[overlaps $inst $group_inst]} {
        if {[$inst getMaster] ne $tap_master} {
          utl::error FLW 805 "place_groups.tcl: [$inst getName] lies under a group"
        }
        odb::dbInst_destroy $inst
        incr removed
        break
      }
    }
  }

  puts "place_groups.tcl: [llength $placed] cells placed FIRM, $removed taps removed under groups"
}

shuttle::place_groups
