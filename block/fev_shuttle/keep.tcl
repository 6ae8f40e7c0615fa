#------------------------------------------------------------------------------
# keep.tcl  Protect hand-instantiated cells from repair
#------------------------------------------------------------------------------

# Repair may resize, swap or remove cells and buffer nets. The chain, rings
# and bits are instantiated by hand with exact loads, so every named
# instance is kept, and so is every net that joins only such instances.
set block [ord::get_db_block]

# global_connect passes over dont_touch cells, so supplies are joined first
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
global_connect

proc is_hand_placed {inst} {
  return [expr {![regexp {^_[0-9]+_$} [$inst getName]]}]
}

set kept_cells 0
foreach inst [$block getInsts] {
  if {[is_hand_placed $inst]} {
    $inst setDoNotTouch 1
    incr kept_cells
  }
}

set kept_nets 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [llength [$net getBTerms]] > 0} {
    continue
  }
  set iterms [$net getITerms]
  if {[llength $iterms] == 0} {
    continue
  }
  set all_hand 1
  foreach iterm $iterms {
    if {![is_hand_placed [$iterm getInst]]} {
      set all_hand 0
      break
    }
  }
  if {$all_hand} {
    $net setDoNotTouch 1
    incr kept_nets
  }
}

puts "keep.tcl: $kept_cells cells and $kept_nets nets marked dont_touch"
