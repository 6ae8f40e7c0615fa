#------------------------------------------------------------------------------
# specify.tcl  Verilog specify blocks from the tt Liberty
#------------------------------------------------------------------------------

namespace eval fev::char {
    # Every Verilog delay is the table delay at this input slew and load.
    variable specify_slew 0.1
    variable specify_load 0.01
}

#------------------------------------------------------------------------------
# Liberty reader
#------------------------------------------------------------------------------

# Parse Liberty text into nested lists {type args body} where body holds
# {attr name value} and {group type args body} items.
proc fev::char::parse_liberty {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.!&|^+\-\[\]']+|[{}():;,]} $text]
    set position 0
    set result [parse_items $tokens position]
    if {$position != [llength $tokens]} {
        error "liberty: unbalanced text near token $position"
    }
    return $result
}

proc fev::char::parse_items {tokens positionVar} {
    upvar 1 $positionVar position
    set items {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            return $items
        }
        set name $token
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < [llength $tokens] && [lindex $tokens $position] ne ";"} {
                lappend value [string trim [lindex $tokens $position] \"]
                incr position
            }
            if {$position >= [llength $tokens]} {
                error "liberty: attribute $name has no ';'"
            }
            incr position
            lappend items [list attr $name [join $value " "]]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "liberty: '$name (' is never closed"
                }
                set argument [lindex $tokens $position]
                if {$argument ne ","} {
                    lappend arguments [string trim $argument \"]
                }
                incr position
            }
            incr position
            set next [lindex $tokens $position]
            if {$next eq "\{"} {
                incr position
                set body [parse_items $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "liberty: group $name is never closed"
                }
                incr position
                lappend items [list group $name $arguments $body]
            } elseif {$next eq ";"} {
                incr position
                lappend items [list attr $name $arguments]
            } else {
                error "liberty: unexpected '$next' after $name (...)"
            }
        } else {
            error "liberty: unexpected '$next' after '$name'"
        }
    }
    return $items
}

proc fev::char::groups {items type} {
    set result {}
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend result $item
        }
    }
    return $result
}

proc fev::char::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "liberty: no attribute '$name'"
}

# Numbers of a Liberty index or values row, given as one or more strings.
proc fev::char::numbers {strings} {
    set result {}
    foreach value [split [string map {" " ""} [join $strings ,]] ,] {
        if {![string is double -strict $value]} {
            error "liberty: '$value' is not a number"
        }
        lappend result $value
    }
    return $result
}

#------------------------------------------------------------------------------
# Table lookup
#------------------------------------------------------------------------------

# Bilinear interpolation of a table group at (slew, load). A point outside
# the grid is refused rather than extrapolated.
proc fev::char::lookup {table slew load} {
    set body [lindex $table 3]
    set slews [numbers [attribute $body index_1]]
    set loads [numbers [attribute $body index_2]]
    set rows [lmap row [attribute $body values] {numbers [list $row]}]
    if {[llength $rows] != [llength $slews]} {
        error "liberty: table has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "liberty: table row has [llength $row] values for [llength $loads] loads"
        }
    }
    set i [bracket $slews $slew slew]
    set j [bracket $loads $load load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews $i+1]
    set c0 [lindex $loads $j]
    set c1 [lindex $loads $j+1]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $c0) / ($c1 - $c0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}
}

# Linear interpolation of a table over one index.
proc fev::char::lookup_line {table slew} {
    set body [lindex $table 3]
    set slews [numbers [attribute $body index_1]]
    set values [numbers [attribute $body values]]
    if {[llength $values] != [llength $slews]} {
        error "liberty: table has [llength $values] values for [llength $slews] slews"
    }
    set i [bracket $slews $slew slew]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews $i+1]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values $i+1]}
}

proc fev::char::bracket {index value name} {
    set count [llength $index]
    if {$count < 2} {
        error "liberty: a $name index needs two points"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "liberty: $name $value lies outside the table ([lindex $index 0] to [lindex $index end])"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value <= [lindex $index $i+1]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

#------------------------------------------------------------------------------
# Verilog
#------------------------------------------------------------------------------

# The one table of a kind in a timing group, looked up at the specify slew
# (and load), in ns.
proc fev::char::table_value {body kind what} {
    variable specify_slew
    variable specify_load
    set tables [groups $body $kind]
    if {[llength $tables] != 1} {
        error "liberty: $what has [llength $tables] $kind tables"
    }
    set table [lindex $tables 0]
    if {[catch {attribute [lindex $table 3] index_2}]} {
        set value [lookup_line $table $specify_slew]
    } elseif {[string match *_constraint $kind]} {
        set value [lookup $table $specify_slew $specify_slew]
    } else {
        set value [lookup $table $specify_slew $specify_load]
    }
    format %.4f $value
}

proc fev::char::timing_type {body} {
    if {[catch {attribute $body timing_type} type]} {
        return combinational
    }
    return $type
}

# Specify lines of one cell: a path per delay arc with its rise and fall
# delay, and the timing checks of a flip-flop's inputs.
proc fev::char::specify_lines {library cell} {
    set found {}
    foreach group [groups [lindex $library 0 3] cell] {
        if {[lindex $group 2] eq $cell} {
            set found $group
        }
    }
    if {$found eq {}} {
        return -code error -errorcode {FEV NOCELL} "specify: no cell $cell in the Liberty"
    }
    set data {}
    foreach ff [groups [lindex $found 3] ff] {
        set data [attribute [lindex $ff 3] next_state]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $data]} {
            error "specify: $cell stores '$data', which is not one pin"
        }
    }
    set lines {}
    set checks {}
    foreach pin [groups [lindex $found 3] pin] {
        set name [lindex $pin 2]
        set limits [dict create]
        foreach timing [groups [lindex $pin 3] timing] {
            set body [lindex $timing 3]
            set related [attribute $body related_pin]
            set type [timing_type $body]
            set what "$cell $related to $name"
            switch -- $type {
                combinational {
                    set delays [lmap edge {cell_rise cell_fall} {table_value $body $edge $what}]
                    lappend lines "        ($related => $name) = ([join $delays ", "]);"
                }
                rising_edge - falling_edge {
                    if {$data eq ""} {
                        error "specify: $cell has a $type arc and no ff group"
                    }
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    set delays [lmap kind {cell_rise cell_fall} {table_value $body $kind $what}]
                    lappend lines "        ($edge $related => ($name +: $data)) = ([join $delays ", "]);"
                }
                clear - preset {
                    set out [expr {$type eq "clear" ? "cell_fall" : "cell_rise"}]
                    set sense [attribute $body timing_sense]
                    if {$sense ni {positive_unate negative_unate}} {
                        error "specify: $what is $type with timing_sense '$sense'"
                    }
                    set edge [expr {($type eq "clear") == ($sense eq "positive_unate") ? "negedge" : "posedge"}]
                    set polarity [expr {$sense eq "positive_unate" ? "+" : "-"}]
                    lappend lines "        ($edge $related => ($name $polarity: $related)) = [table_value $body $out $what];"
                }
                setup_rising - hold_rising - recovery_rising - removal_rising {
                    set kind [lindex [split $type _] 0]
                    foreach edge {rise fall} {
                        if {[groups $body ${edge}_constraint] ne {}} {
                            dict set limits [list $related $edge] $kind \
                                [table_value $body ${edge}_constraint "$what $kind"]
                        }
                    }
                }
                min_pulse_width {
                    foreach edge {rise fall} word {posedge negedge} {
                        if {[groups $body ${edge}_constraint] ne {}} {
                            lappend checks "        \$width ($word $name, [table_value $body ${edge}_constraint "$what width"]);"
                        }
                    }
                }
                default {
                    error "specify: $what has timing_type $type, which is not written"
                }
            }
        }
        dict for {key kinds} $limits {
            lassign $key related edge
            set word [expr {$edge eq "rise" ? "posedge" : "negedge"}]
            foreach {pair call} {{setup hold} setuphold {recovery removal} recrem} {
                lassign $pair first second
                set have [lmap kind $pair {dict exists $kinds $kind}]
                if {$have eq {0 0}} {
                    continue
                }
                if {$have ne {1 1}} {
                    error "specify: $cell $name has [lindex $pair [lsearch $have 1]] and no\
                        [lindex $pair [lsearch $have 0]] against $related"
                }
                set values [list [dict get $kinds $first] [dict get $kinds $second]]
                if {$call eq "setuphold"} {
                    lappend checks "        \$setuphold (posedge $related, $word $name, [join $values ", "]);"
                } else {
                    lappend checks "        \$recrem ($word $name, posedge $related, [join $values ", "]);"
                }
            }
        }
    }
    return [concat $lines $checks]
}

# A Verilog model with its specify block replaced by the given lines.
proc fev::char::with_specify {verilog lines} {
    regsub {\n[ \t]*// Timing from the tt Liberty[^\n]*\n[ \t]*specify\n.*?endspecify\n} $verilog "\n" verilog
    if {$lines eq {}} {
        return $verilog
    }
    set block "    // Timing from the tt Liberty, written by char/specify.tcl\n    specify\n[join $lines \n]\n    endspecify\n"
    if {![regsub {\n(endmodule)} $verilog "\n\n$block\\1" verilog]} {
        error "specify: no endmodule in the Verilog model"
    }
    regsub -all {\n\n\n+} $verilog "\n\n" verilog
    return $verilog
}

proc fev::char::write_specify {liberty_path source output} {
    foreach path [list $liberty_path $source] {
        if {![file isfile $path]} {
            error "specify: no such file $path"
        }
    }
    set handle [open $liberty_path]
    set library [parse_liberty [read $handle]]
    close $handle
    if {[llength $library] != 1 || [lindex $library 0 1] ne "library"} {
        error "specify: $liberty_path holds no library group"
    }
    set cell [file rootname [file tail $source]]
    set handle [open $source]
    set verilog [read $handle]
    close $handle
    if {[catch {specify_lines $library $cell} lines options]} {
        if {[dict get $options -errorcode] ne {FEV NOCELL} || [regexp {\moutput\M} $verilog]} {
            error "specify: $cell has outputs but no cell in $liberty_path"
        }
        set lines {}
    }
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle [with_specify $verilog $lines]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/specify.tcl LIBERTY SOURCE_V OUTPUT_V"
        exit 1
    }
    if {[catch {fev::char::write_specify {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
