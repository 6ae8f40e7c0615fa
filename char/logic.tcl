#------------------------------------------------------------------------------
# logic.tcl  Boolean functions and the timing arcs they imply
#------------------------------------------------------------------------------

namespace eval fev::char {}

# Names that a Liberty function uses, in order of first use.
proc fev::char::function_inputs {function} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "char: garbled function '$function'"
    }
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Value (0 or 1) of a function for a dict of input values.
proc fev::char::evaluate {function values} {
    foreach name [function_inputs $function] {
        if {![dict exists $values $name]} {
            error "char: no value for input '$name'"
        }
    }
    set expression [string map {& && | ||} $function]
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values \0]}]
    if {[catch {expr $expression} result]} {
        error "char: cannot evaluate '$function': $result"
    }
    expr {$result ? 1 : 0}
}

# Every assignment of a list of inputs, as dicts, counting up in binary.
proc fev::char::assignments {inputs} {
    set result {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set values [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $values
    }
    return $result
}

# Arcs of a combinational output. Each arc lists the side states that let
# the related input switch the output, and the output edge that a rising
# input gives in each, so that a table can take the slowest of them.
proc fev::char::arcs {inputs output function} {
    set used [function_inputs $function]
    foreach name $used {
        if {$name ni $inputs} {
            error "char: function of $output uses '$name', which is not an input"
        }
    }
    set result {}
    foreach related $inputs {
        set others [lsearch -all -inline -not -exact $inputs $related]
        set states {}
        foreach side [assignments $others] {
            set low  [evaluate $function [dict merge $side [list $related 0]]]
            set high [evaluate $function [dict merge $side [list $related 1]]]
            if {$low != $high} {
                lappend states [list side $side edge [expr {$high ? "rise" : "fall"}]]
            }
        }
        if {$states eq {}} {
            continue
        }
        set edges [lsort -unique [lmap state $states {dict get $state edge}]]
        switch -- $edges {
            rise    {set sense positive_unate}
            fall    {set sense negative_unate}
            default {set sense non_unate}
        }
        lappend result [list related $related pin $output sense $sense states $states]
    }
    return $result
}

# Arcs of a cell: listed in its setup as {related pin side edge}, where the
# output has no combinational function, or else derived from the functions.
proc fev::char::cell_arcs {setup} {
    set inputs [dict get $setup inputs]
    if {[dict exists $setup arcs]} {
        set result {}
        foreach entry [dict get $setup arcs] {
            if {[llength $entry] != 4} {
                error "char: arc '$entry' is not {related pin side edge}"
            }
            lassign $entry related pin side edge
            if {$related ni $inputs || ![dict exists [dict get $setup outputs] $pin]} {
                error "char: arc '$entry' names an unknown pin"
            }
            if {$edge ni {rise fall}} {
                error "char: arc '$entry' has edge '$edge', not rise or fall"
            }
            set sense [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]
            lappend result [list related $related pin $pin sense $sense \
                states [list [list side $side edge $edge]]]
        }
        return $result
    }
    set result {}
    dict for {output function} [dict get $setup outputs] {
        lappend result {*}[arcs $inputs $output $function]
    }
    return $result
}

# Input states at which leakage is given: listed in the setup, or all.
proc fev::char::leakage_states {setup} {
    if {[dict exists $setup leakage_states]} {
        return [dict get $setup leakage_states]
    }
    assignments [dict get $setup inputs]
}
