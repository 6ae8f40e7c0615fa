#------------------------------------------------------------------------------
# cross_routes.tcl  Challenge nets written back as regular routes
#------------------------------------------------------------------------------

# place_groups.tcl draws every challenge net as special routing, so that the
# router leaves it alone. OpenRCX extracts no special signal net, which
# would drop the challenge nets from the SPEF and their coupling from the
# stage nets, so after detailed routing each one is written again as a
# regular route over the same wires and vias.
namespace eval cross_routes {}

# Centres of the special vias of a net, keyed by via name
proc cross_routes::via_points {net} {
  set points {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia]} {
        dict lappend points [[$box getTechVia] getName] \
            [list [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
      }
    }
  }
  return $points
}

proc cross_routes::rewrite {net} {
  set tech [[ord::get_db] getTech]
  set stacks [via_points $net]
  foreach via {L1M1_PR M1M2_PR M2M3_PR} {
    if {![dict exists $stacks $via] || [llength [dict get $stacks $via]] != 2} {
      utl::error FLW 808 "cross_routes.tcl: [$net getName] is not a challenge net as drawn by place_groups.tcl"
    }
  }

  # The driver's stack holds all three vias, the axis has met2 to met3 at
  # the crossing and the two lower vias at the landing on C.
  lassign [dict get $stacks M2M3_PR] first second
  if {$first in [dict get $stacks L1M1_PR]} {
    lassign [list $first $second] driver crossing
  } else {
    lassign [list $second $first] driver crossing
  }
  lassign $driver start track
  set axis [lindex $crossing 0]
  foreach point [dict get $stacks L1M1_PR] {
    if {$point ne $driver} {
      set landing [lindex $point 1]
    }
  }
  set end [expr {2 * $axis - $start}]

  foreach swire [$net getSWires] {
    odb::dbSWire_destroy $swire
  }
  $net clearSpecial

  # Each via and each straight wire is a path of its own, branching from
  # the junction where the last one ended, as the router writes them.
  set encoder [odb::dbWireEncoder]
  $encoder begin [odb::dbWire_create $net]
  $encoder newPath [$tech findLayer li1] ROUTED
  $encoder addPoint $start $track
  set joint [$encoder addTechVia [$tech findVia L1M1_PR]]
  foreach via {M1M2_PR M2M3_PR} {
    $encoder newPath $joint ROUTED
    set joint [$encoder addTechVia [$tech findVia $via]]
  }
  $encoder newPath $joint ROUTED
  set crossing [$encoder addPoint $axis $track]
  $encoder addPoint $end $track
  $encoder newPath $crossing ROUTED
  set joint [$encoder addTechVia [$tech findVia M2M3_PR]]
  $encoder newPath $joint ROUTED
  set joint [$encoder addPoint $axis $landing]
  foreach via {M1M2_PR L1M1_PR} {
    $encoder newPath $joint ROUTED
    set joint [$encoder addTechVia [$tech findVia $via]]
  }
  $encoder end

  # final_report.tcl estimates parasitics from global routes, and stops if a
  # routed net has no guide, so the route is given guides over its extent.
  set extent [odb::Rect]
  $extent init [expr {min($start, $end)}] [expr {min($track, $landing)}] \
      [expr {max($start, $end)}] [expr {max($track, $landing)}]
  foreach layer_name {li1 met1 met2 met3} {
    set layer [$tech findLayer $layer_name]
    odb::dbGuide_create $net $layer $layer $extent 0
  }
}

proc cross_routes::rewrite_all {} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "fev_pufsw_1"} {
      continue
    }
    set net [[$inst findITerm C] getNet]
    if {$net eq "NULL" || ![$net isSpecial]} {
      utl::error FLW 809 "cross_routes.tcl: C of [$inst getName] was not drawn by place_groups.tcl"
    }
    rewrite $net
    incr count
  }
  puts "cross_routes.tcl: $count challenge nets written as regular routes"
}

cross_routes::rewrite_all
