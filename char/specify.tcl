#------------------------------------------------------------------------------
# specify.tcl  Verilog specify blocks from the tt Liberty
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval fev::char {
    # Every Verilog delay is the table delay at this input slew and load.
    variable specify_slew 0.1
    variable specify_load 0.01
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
