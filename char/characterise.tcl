#------------------------------------------------------------------------------
# characterise.tcl  One ngspice deck per cell and corner
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here logic.tcl]
source [file join $here corners.tcl]
source [file join $here cells.tcl]
source [file join $here sequential.tcl]

namespace eval fev::char {
    # A step that grew with the input slew (up to 20 ps) put the fast output
    # edge of fev_pufsw_1 more than 5 % off a 1 ps reference at large input
    # slews and small loads, so every run takes one fixed step.
    variable time_step      5e-12
    variable start          0.1e-9
    variable settle_base    1.5e-9
    variable settle_per_pf  40e-9
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

# Port order of the cell's subcircuit in the extracted netlist.
proc fev::char::netlist_ports {path cell} {
    set text [read_text $path "extracted netlist (run signoff extract)"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.+)$" $text -> ports]} {
        error "char: $path has no subcircuit $cell"
    }
    return [string toupper [string trim $ports]]
}

#------------------------------------------------------------------------------
# Simulation list
#------------------------------------------------------------------------------

# The ss corner is about 1.5 times slower; give its edges room to settle.
proc fev::char::slowdown {corner} {
    expr {[dict get $corner process] eq "tt" ? 1.0 : 1.6}
}

# Time for an edge to finish: slew in s, load in pF.
proc fev::char::settle {slew load slowdown} {
    variable settle_base
    variable settle_per_pf
    expr {$slowdown * ($settle_base + $settle_per_pf * $load) + $slew / 0.6}
}

# One transient per arc, side state, slew and load. The related input rises
# at t1 and falls at t2, so both input edges come from one run.
proc fev::char::timing_runs {cell slowdown} {
    variable slews
    variable start
    set setup [cell_setup $cell]
    set runs {}
    foreach arc [cell_arcs $setup] {
        set output [dict get $arc pin]
        foreach state [dict get $arc states] {
                foreach slew $slews {
                    foreach load [loads $cell] {
                        set slew_s [expr {$slew * 1e-9}]
                        set t2 [expr {$start + [settle $slew_s $load $slowdown]}]
                        set stop [expr {$t2 + [settle $slew_s $load $slowdown]}]
                        lappend runs [dict create kind timing \
                            related [dict get $arc related] pin $output \
                            side [dict get $state side] edge [dict get $state edge] \
                            slew $slew load $load t2 $t2 stop $stop]
                    }
                }
            }
    }
    return $runs
}

# One transient per input for its capacitance, at 0.1 ns and no load.
proc fev::char::capacitance_runs {cell slowdown} {
    variable start
    set setup [cell_setup $cell]
    set inputs [dict get $setup inputs]
    set runs {}
    foreach input $inputs {
        set side {}
        foreach other $inputs {
            if {$other ne $input} {
                dict set side $other 0
            }
        }
        foreach arc [cell_arcs $setup] {
            if {[dict get $arc related] eq $input} {
                set side [dict get [lindex [dict get $arc states] 0] side]
                break
            }
        }
        set t2 [expr {$start + [settle 0.1e-9 0 $slowdown]}]
        lappend runs [dict create kind capacitance related $input side $side \
            slew 0.1 load 0 t2 $t2 stop [expr {$t2 + [settle 0.1e-9 0 $slowdown]}]]
    }
    return $runs
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# Title, models, netlist, supplies, an idle source on every input and a
# load on every output, whose values change by alter between runs
proc fev::char::deck_head {cell corner netlist models inputs outputs} {
    set ports [netlist_ports $netlist $cell]
    foreach port [concat $inputs $outputs VGND VPWR] {
        if {$port ni $ports} {
            error "char: $netlist has no port $port on $cell"
        }
    }
    set lines {}
    lappend lines "* $cell [dict get $corner name], written by char/characterise.tcl"
    lappend lines {*}$models
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vvpwr vpwr 0 [dict get $corner vdd]" "vvgnd vgnd 0 0"
    foreach input $inputs {
        set name [string tolower $input]
        lappend lines "v$name $name 0 pwl(0 0 1n 0)"
    }
    lappend lines "xdut [string tolower $ports] $cell"
    foreach output $outputs {
        set name [string tolower $output]
        lappend lines "cload_$name $name 0 1e-18"
    }
    return $lines
}

proc fev::char::deck {cell corner netlist models} {
    variable start
    variable time_step
    set setup [cell_setup $cell]
    set inputs [dict get $setup inputs]
    set outputs [dict keys [dict get $setup outputs]]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set slowdown [slowdown $corner]

    set lines [deck_head $cell $corner $netlist $models $inputs $outputs]

    # Sources and loads change by alter between runs, which needs no reset
    # and so no second parse of the netlist.
    lappend lines ".control" "set num_threads=1"

    # Leakage at each listed input state
    set index 0
    foreach state [leakage_states $setup] {
        foreach input $inputs {
            set level [expr {[dict get $state $input] * $vdd}]
            lappend lines "alter @v[string tolower $input]\[pwl\] = \[ 0 $level 1e-9 $level \]"
        }
        lappend lines "op" "let leak = -vvpwr#branch * $vdd" \
            "echo \"RESULT leakage $index \$&leak\"" "destroy all"
        incr index
    }

    # Transients
    set runs [concat [timing_runs $cell $slowdown] [capacitance_runs $cell $slowdown]]
    set index 0
    foreach run $runs {
        set related [string tolower [dict get $run related]]
        set t2 [dict get $run t2]
        set stop [dict get $run stop]
        set ramp [expr {[dict get $run slew] * 1e-9 / 0.6}]
        foreach input $inputs {
            set name [string tolower $input]
            if {$name eq $related} {
                set points [list 0 0 $start 0 [expr {$start + $ramp}] $vdd $t2 $vdd \
                    [expr {$t2 + $ramp}] 0]
            } else {
                set level [expr {[dict get [dict get $run side] $input] * $vdd}]
                set points [list 0 $level 1e-9 $level]
            }
            lappend lines "alter @v$name\[pwl\] = \[ $points \]"
        }
        foreach output $outputs {
            set load [expr {[dict get $run kind] eq "timing" && [dict get $run pin] eq $output ?
                [dict get $run load] * 1e-12 : 1e-18}]
            lappend lines "alter cload_[string tolower $output] $load"
        }
        lappend lines "tran $time_step $stop"
        if {[dict get $run kind] eq "timing"} {
            set out [string tolower [dict get $run pin]]
            set first [dict get $run edge]
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            foreach {tag edge from to} [list 1 $first $start $t2 2 $second $t2 $stop] {
                set input_edge [expr {$tag == 1 ? "rise" : "fall"}]
                set begin [expr {$edge eq "rise" ? $low : $high}]
                set end [expr {$edge eq "rise" ? $high : $low}]
                lappend lines \
                    "meas tran d$tag trig v($related) val=$half td=$from $input_edge=1 targ v($out) val=$half td=$from $edge=1" \
                    "meas tran a$tag when v($out)=$begin td=$from $edge=1" \
                    "meas tran b$tag when v($out)=$end td=$from $edge=1" \
                    "meas tran q$tag integ i(vvpwr) from=$from to=$to"
            }
            lappend lines "echo \"RESULT timing $index \$&d1 \$&a1 \$&b1 \$&q1 \$&d2 \$&a2 \$&b2 \$&q2\""
        } else {
            lappend lines \
                "meas tran q1 integ i(v$related) from=$start to=$t2" \
                "meas tran q2 integ i(v$related) from=$t2 to=$stop" \
                "echo \"RESULT capacitance $index \$&q1 \$&q2\""
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $runs]
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

# Indices and widths of the RESULT lines that a deck must print.
proc fev::char::expected {cell runs} {
    set states [llength [leakage_states [cell_setup $cell]]]
    set result [dict create \
        leakage     [dict create indices [lsearch -all [lrepeat $states x] x] width 1] \
        timing      [dict create indices {} width 8] \
        capacitance [dict create indices {} width 2]]
    set index 0
    foreach run $runs {
        dict with result [dict get $run kind] {
            lappend indices $index
        }
        incr index
    }
    return $result
}

# RESULT lines of an ngspice log, checked against the runs expected of each
# kind (their indices and the number of values each prints).
proc fev::char::read_results {log expected} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![string match "RESULT *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        lassign $fields kind index
        if {![dict exists $expected $kind] || ![string is integer -strict $index]
                || $index ni [dict get $expected $kind indices]} {
            error "char: garbled result line: $line"
        }
        set values [lrange $fields 2 end]
        set width [dict get $expected $kind width]
        if {[llength $values] != $width} {
            error "char: $kind run $index gave [llength $values] of $width values (a failed measure): $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "char: $kind run $index has a non-number '$value': $line"
            }
        }
        if {[dict exists $found $kind $index]} {
            error "char: $kind run $index reported twice"
        }
        dict set found $kind $index $values
    }
    dict for {kind count} $expected {
        foreach index [dict get $count indices] {
            if {![dict exists $found $kind $index]} {
                error "char: $kind run $index gave no result (a failed measure)"
            }
        }
    }
    return $found
}

# Tables of one arc, in Liberty units (ns, pJ), over the slowest side state.
proc fev::char::tables {cell corner runs results leakage_mean} {
    variable slews
    set vdd [dict get $corner vdd]
    set loads [loads $cell]
    set arcs [dict create]
    set index 0
    foreach run $runs {
        if {[dict get $run kind] ne "timing"} {
            incr index
            continue
        }
        lassign [dict get $results timing $index] d1 a1 b1 q1 d2 a2 b2 q2
        set key [list [dict get $run related] [dict get $run pin]]
        set first [dict get $run edge]
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        set point [list [lsearch -exact $slews [dict get $run slew]] \
            [lsearch -exact $loads [dict get $run load]]]
        set load [expr {[dict get $run load] * 1e-12}]
        foreach {edge delay begin end charge from to} \
            [list $first $d1 $a1 $b1 $q1 0.1e-9 [dict get $run t2] \
                  $second $d2 $a2 $b2 $q2 [dict get $run t2] [dict get $run stop]] {
            if {$delay <= 0} {
                error "char: $cell [join $key " to "] $edge delay $delay s is not positive"
            }
            set transition [expr {abs($end - $begin)}]
            set energy [expr {-$charge * $vdd - $leakage_mean * ($to - $from)}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * $vdd * $vdd}]
            }
            foreach {name value} [list delay $delay transition $transition] {
                set path [list $key $edge $name $point]
                if {![dict exists $arcs {*}$path] || $value > [dict get $arcs {*}$path]} {
                    dict set arcs {*}$path $value
                }
            }
            set path [list $key $edge energy $point]
            set pieces [expr {[dict exists $arcs {*}$path] ? [dict get $arcs {*}$path] : {}}]
            dict set arcs {*}$path [linsert $pieces end $energy]
        }
        incr index
    }
    return $arcs
}

# Liberty-ready figures of a cell: tables as 7 x 7 lists in ns and pJ.
proc fev::char::figures {cell corner runs results} {
    variable slews
    set setup [cell_setup $cell]
    set inputs [dict get $setup inputs]
    set vdd [dict get $corner vdd]

    # A tie cell drives no table, so it has no load index.
    set loads {}
    if {[dict exists $setup max_capacitance]} {
        set loads [loads $cell]
    }

    set leakage {}
    set states [leakage_states $setup]
    foreach state $states index [lsort -integer [dict keys [dict get $results leakage]]] {
        lappend leakage $state [expr {[lindex [dict get $results leakage $index] 0]}]
    }
    set total 0.0
    foreach {state watts} $leakage {
        set total [expr {$total + $watts}]
    }
    set leakage_mean [expr {$total / [llength $states]}]

    set arcs {}
    if {[cell_arcs $setup] ne {}} {
        set arcs [tables $cell $corner $runs $results $leakage_mean]
    }
    set timing {}
    dict for {key edges} $arcs {
        lassign $key related pin
        set arc [dict create related $related pin $pin]
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "char: $cell $related to $pin has no $edge edge"
            }
            foreach name {delay transition energy} {
                set table {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set point [list $i $j]
                        if {![dict exists $edges $edge $name $point]} {
                            error "char: $cell $related to $pin $edge $name misses point $point"
                        }
                        set value [dict get $edges $edge $name $point]
                        if {$name eq "energy"} {
                            set sum 0.0
                            foreach piece $value {
                                set sum [expr {$sum + $piece}]
                            }
                            set value [expr {$sum / [llength $value] * 1e12}]
                        } else {
                            set value [expr {$value * 1e9}]
                        }
                        lappend row $value
                    }
                    lappend table $row
                }
                dict set arc $edge $name $table
            }
        }
        lappend timing $arc
    }

    set capacitance {}
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "capacitance"} {
            lassign [dict get $results capacitance $index] q1 q2
            dict set capacitance [dict get $run related] \
                [list rise [expr {abs($q1) / $vdd * 1e12}] fall [expr {abs($q2) / $vdd * 1e12}]]
        }
        incr index
    }

    dict create cell $cell corner [dict get $corner name] slews $slews loads $loads \
        timing $timing capacitance $capacitance \
        leakage [lmap {state watts} $leakage {list $state [expr {$watts * 1e9}]}]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::char::main {argv} {
    if {[llength $argv] != 4} {
        error "usage: tclsh char/characterise.tcl CELL CORNER NETLIST OUTDIR"
    }
    lassign $argv cell corner_name netlist outdir
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "char: $name is not set"
        }
    }
    set root [file dirname $::here]
    set corners [read_corners [file join $root signoff fevrin.limits.toml]]
    if {![dict exists $corners $corner_name]} {
        error "char: no corner '$corner_name'"
    }
    set corner [dict get $corners $corner_name]
    set library [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set models [model_lines $library [dict get $corner process]]

    set sequential [dict exists [cell_setup $cell] ff]
    set writer [expr {$sequential ? "flop_deck" : "deck"}]
    lassign [$writer $cell $corner [file normalize $netlist] $models] text runs
    file mkdir $outdir
    set deck_path [file join $outdir $cell.sp]
    set handle [open $deck_path w]
    puts $handle $text
    close $handle

    set log_path [file join $outdir $cell.out]
    if {[catch {exec ngspice -b $deck_path > $log_path 2>@1} message]} {
        error "char: ngspice failed on $deck_path, see $log_path: $message"
    }
    set handle [open $log_path]
    set log [read $handle]
    close $handle

    if {$sequential} {
        set results [read_results $log [flop_expected $runs]]
        set figures [flop_figures $cell $corner $runs $results]
    } else {
        set results [read_results $log [expected $cell $runs]]
        set figures [figures $cell $corner $runs $results]
    }

    set handle [open [file join $outdir $cell.result] w]
    puts $handle $figures
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fev::char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
