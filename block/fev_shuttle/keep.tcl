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

# The chain, rings and bits are the only hand-instantiated groups, and their
# names start with the group's name. Yosys names inferred registers after
# their RTL signals, so no other name pattern marks them apart.
proc is_hand_placed {inst} {
  return [regexp {^(chain|rings|bits)[_\\\[]} [$inst getName]]
}

# Clock tree synthesis must reconnect the clock pins of every flop, so the
# hand-placed flops are kept by their FIRM placement and their nets only.
set kept_cells 0
foreach inst [$block getInsts] {
  if {[is_hand_placed $inst] && [[$inst getMaster] getName] ne "fev_dfrtp_1"} {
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
