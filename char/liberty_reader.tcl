#------------------------------------------------------------------------------
# liberty_reader.tcl  Liberty parser and table lookup
#------------------------------------------------------------------------------

namespace eval fev::char {
    # Text and token offsets of the parse under way, for line numbers
    variable liberty_text    ""
    variable liberty_offsets {}
}

#------------------------------------------------------------------------------
# Parser
#------------------------------------------------------------------------------

# Parse Liberty text into nested lists {type args body} where body holds
# {attr name value} and {group type args body} items. An error names the
# line at which the text stops making sense.
proc fev::char::parse_liberty {text} {
    variable liberty_text
    variable liberty_offsets

    # Comments and line continuations are dropped here; any character that
    # is no token is kept, so that the parser refuses it.
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|\\\n|"[^"\n]*"|[A-Za-z0-9_.!&|^+\-\[\]']+|[{}():;,]|\S}
    set tokens {}
    set liberty_offsets {}
    foreach pair [regexp -all -inline -indices $pattern $text] {
        set token [string range $text {*}$pair]
        if {[string range $token 0 1] eq "/*" || $token eq "\\\n"} {
            continue
        }
        lappend tokens $token
        lappend liberty_offsets [lindex $pair 0]
    }
    set liberty_text $text

    set position 0
    set result [parse_items $tokens position]
    if {$position != [llength $tokens]} {
        liberty_fail $position "'\}' closes no group"
    }
    return $result
}

proc fev::char::liberty_fail {position message} {
    variable liberty_text
    variable liberty_offsets
    if {$position >= [llength $liberty_offsets]} {
        set line [expr {[regexp -all \n $liberty_text] + 1}]
        error "liberty: line $line (end of text): $message"
    }
    set offset [lindex $liberty_offsets $position]
    set line [expr {[regexp -all \n [string range $liberty_text 0 $offset-1]] + 1}]
    error "liberty: line $line: $message"
}

proc fev::char::liberty_word {token} {
    regexp {^(?:"[^"]*"|[A-Za-z0-9_.!&|^+\-\[\]']+)$} $token
}

proc fev::char::parse_items {tokens positionVar} {
    upvar 1 $positionVar position
    set count [llength $tokens]
    set items {}
    while {$position < $count} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            return $items
        }
        if {![liberty_word $token]} {
            liberty_fail $position "expected a name, found '$token'"
        }
        set name $token
        set start $position
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < $count && [liberty_word [lindex $tokens $position]]} {
                lappend value [string trim [lindex $tokens $position] \"]
                incr position
            }
            if {[lindex $tokens $position] ne ";"} {
                liberty_fail $start "attribute $name has no ';' (found '[lindex $tokens $position]' next)"
            }
            incr position
            lappend items [list attr $name [join $value " "]]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= $count} {
                    liberty_fail $start "'$name (' is never closed"
                }
                set argument [lindex $tokens $position]
                if {$argument ne "," && ![liberty_word $argument]} {
                    liberty_fail $position "unexpected '$argument' in the arguments of $name"
                }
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
                    liberty_fail $start "group $name is never closed"
                }
                incr position
                lappend items [list group $name $arguments $body]
            } elseif {$next eq ";"} {
                incr position
                lappend items [list attr $name $arguments]
            } else {
                liberty_fail $position "unexpected '$next' after $name (...)"
            }
        } else {
            liberty_fail $position "unexpected '$next' after '$name'"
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
