#------------------------------------------------------------------------------
# spef.tcl  SPEF reader shared by the block and skew checks
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fev::spef {
    variable number    {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable c_units   {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 F 1.0}
    variable r_units   {OHM 1.0 KOHM 1e3 MOHM 1e6}
    variable errorcode {FEV SPEF}
}

proc fev::spef::fail {message} {
    variable errorcode
    return -code error -errorcode $errorcode $message
}

proc fev::spef::is_number {value} {
    variable number
    regexp "^$number\$" $value
}

# ODB and SPEF escape the same characters differently, so names are compared
# with every backslash removed.
proc fev::spef::plain {name} {
    regsub -all {\\(.)} $name {\1}
}

#------------------------------------------------------------------------------
# Reader
#------------------------------------------------------------------------------

# Every *D_NET with its total, connections, capacitors and resistors, in
# farads and ohms, and whether the header states PIN_CAP NONE. Node names
# keep their *N references until every net is known. Errors carry CODE.
proc fev::spef::read {path code} {
    variable c_units
    variable r_units
    variable errorcode $code
    set text [fev::common::read_file $path SPEF $code]

    set names {}
    set ports {}
    set nets {}
    set pin_cap_none 0
    set c_unit ""
    set r_unit ""
    set section header
    set net ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set where "$path line $line_number"
        switch -glob -- $keyword {
            *DESIGN_FLOW {
                set section header
                if {[string match {*"PIN_CAP NONE"*} $line]} {
                    set pin_cap_none 1
                }
            }
            *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION -
            *DIVIDER - *DELIMITER - *BUS_DELIMITER - *T_UNIT - *L_UNIT {
                set section header
            }
            *C_UNIT - *R_UNIT {
                set table [expr {$keyword eq "*C_UNIT" ? $c_units : $r_units}]
                set name [string toupper [lindex $words 2]]
                if {[llength $words] != 3 || ![is_number [lindex $words 1]]
                        || ![dict exists $table $name]} {
                    fail "$where: garbled $keyword: $line"
                }
                set value [expr {[lindex $words 1] * [dict get $table $name]}]
                if {$keyword eq "*C_UNIT"} {
                    set c_unit $value
                } else {
                    set r_unit $value
                }
            }
            *NAME_MAP - *PORTS - *POWER_NETS - *GROUND_NETS {
                set section [string range $keyword 1 end]
            }
            *D_NET {
                if {$net ne ""} {
                    fail "$where: *D_NET inside the *D_NET of $net"
                }
                if {[llength $words] != 3 || ![is_number [lindex $words 2]]} {
                    fail "$where: garbled *D_NET: $line"
                }
                if {$c_unit eq "" || $r_unit eq ""} {
                    fail "$where: *D_NET before *C_UNIT and *R_UNIT"
                }
                set net [lindex $words 1]
                if {[dict exists $nets $net]} {
                    fail "$where: a second *D_NET for $net"
                }
                dict set nets $net [dict create total [expr {[lindex $words 2] * $c_unit}] \
                    pins {} grounds {} couplings {} resistors {}]
                set section net
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    fail "$where: $keyword outside a *D_NET"
                }
                set section [string range $keyword 1 end]
            }
            *END {
                if {$net eq ""} {
                    fail "$where: *END outside a *D_NET"
                }
                set net ""
                set section body
            }
            default {
                set count [llength $words]
                switch -- $section {
                    NAME_MAP {
                        if {$count != 2 || ![regexp {^\*[0-9]+$} $keyword]} {
                            fail "$where: garbled name map line: $line"
                        }
                        dict set names $keyword [plain [lindex $words 1]]
                    }
                    PORTS {
                        if {$count < 2 || [lindex $words 1] ni {I O B}} {
                            fail "$where: garbled port: $line"
                        }
                        lappend ports $keyword
                    }
                    POWER_NETS - GROUND_NETS {
                    }
                    CONN {
                        if {$count < 3 || $keyword ni {*P *I} || [lindex $words 2] ni {I O B}} {
                            fail "$where: garbled connection: $line"
                        }
                        set cell [expr {[lindex $words 3] eq "*D" ? [lindex $words 4] : ""}]
                        dict with nets $net {
                            lappend pins [list [lindex $words 1] [lindex $words 2] $cell]
                        }
                    }
                    CAP {
                        if {!($count == 3 || $count == 4) || ![string is integer -strict $keyword]
                                || ![is_number [lindex $words end]] || [lindex $words end] < 0} {
                            fail "$where: garbled capacitor: $line"
                        }
                        set value [expr {[lindex $words end] * $c_unit}]
                        dict with nets $net {
                            if {$count == 3} {
                                lappend grounds [list [lindex $words 1] $value]
                            } else {
                                lappend couplings [list [lindex $words 1] [lindex $words 2] $value]
                            }
                        }
                    }
                    RES {
                        if {$count != 4 || ![string is integer -strict $keyword]
                                || ![is_number [lindex $words 3]] || [lindex $words 3] <= 0} {
                            fail "$where: garbled resistor: $line"
                        }
                        dict with nets $net {
                            lappend resistors [list [lindex $words 1] [lindex $words 2] \
                                [expr {[lindex $words 3] * $r_unit}]]
                        }
                    }
                    default {
                        fail "$where: garbled line in the [string tolower $section] section: $line"
                    }
                }
            }
        }
    }
    if {$net ne ""} {
        fail "$path ends inside the *D_NET of [expr {[dict exists $names $net]
            ? [dict get $names $net] : $net}]"
    }
    if {![dict size $nets]} {
        fail "$path holds no *D_NET"
    }
    return [dict replace [resolve $path $names $ports $nets] pin_cap_none $pin_cap_none]
}

# Names of nets and nodes with *N references replaced and escapes removed,
# and the net of every node that any capacitor or resistor names
proc fev::spef::resolve {path names ports nets} {
    set mapped {}
    set owner {}
    set direction {}
    set master {}
    dict for {reference record} $nets {
        set net [expand $names $reference]
        if {[dict exists $mapped $net]} {
            fail "$path: two *D_NETs for $net"
        }
        set pins {}
        foreach pin [dict get $record pins] {
            lassign $pin node pin_direction cell
            set node [expand $names $node]
            if {[dict exists $owner $node]} {
                fail "$path: $node is connected to [dict get $owner $node] and to $net"
            }
            dict set owner $node $net
            dict set direction $node $pin_direction
            if {$cell ne ""} {
                dict set master [lindex [split_node $node] 0] $cell
            }
            lappend pins $node
        }
        dict set record pins $pins
        dict set record grounds [lmap entry [dict get $record grounds] {
            lassign $entry node value
            list [expand $names $node] $value
        }]
        dict set record couplings [lmap entry [dict get $record couplings] {
            lassign $entry first second value
            list [expand $names $first] [expand $names $second] $value
        }]
        dict set record resistors [lmap entry [dict get $record resistors] {
            lassign $entry first second value
            list [expand $names $first] [expand $names $second] $value
        }]
        dict set mapped $net $record
    }

    # Internal nodes belong to the net they are named after
    dict for {net record} $mapped {
        foreach entry [concat [dict get $record grounds] [dict get $record resistors]] {
            foreach node [lrange $entry 0 end-1] {
                if {![dict exists $owner $node]} {
                    lassign [split_node $node] prefix
                    if {$prefix ne $net} {
                        fail "$path: node $node in the *D_NET of $net belongs to no net"
                    }
                    dict set owner $node $net
                }
            }
        }
    }
    dict for {net record} $mapped {
        foreach entry [dict get $record couplings] {
            foreach node [lrange $entry 0 1] {
                if {![dict exists $owner $node]} {
                    lassign [split_node $node] prefix
                    if {![dict exists $mapped $prefix]} {
                        fail "$path: coupled node $node in the *D_NET of $net belongs to no net"
                    }
                    dict set owner $node $prefix
                }
            }
        }
    }
    return [dict create nets $mapped owner $owner direction $direction master $master]
}

proc fev::spef::expand {names token} {
    if {[regexp {^(\*[0-9]+)(.*)$} $token -> reference rest]} {
        if {![dict exists $names $reference]} {
            fail "the SPEF uses $reference, which is not in its *NAME_MAP"
        }
        return "[dict get $names $reference][plain $rest]"
    }
    plain $token
}

# Instance or net, and pin or node index, of a node name
proc fev::spef::split_node {node} {
    set index [string last : $node]
    if {$index < 0} {
        return [list $node ""]
    }
    list [string range $node 0 [expr {$index - 1}]] [string range $node [expr {$index + 1}] end]
}
