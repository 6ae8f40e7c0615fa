#------------------------------------------------------------------------------
# sequential.tcl  Flip-flop runs, constraint searches and figures
#------------------------------------------------------------------------------

namespace eval fev::char {
    # Edges that only bring the cell to a state, and the times around them
    # (s). A race that starts 0.8 ns after the last of them still sees the
    # master's stack nodes move, which shifted a hold of the extracted flop
    # by 42 ps; after 1.2 ns it is within 2 ps of one started 3.2 ns after.
    variable quick_slew     0.05
    variable release        0.1e-9
    variable capture        0.5e-9
    variable lead           1.2e-9

    # A constraint holds where Q is within 10 % of its new rail no later
    # than 10 % past its clock-to-90 % time with the data long settled, and
    # stays there to the end of the run. An output that must stand may not
    # leave the 10 % band at all.
    variable push_out       1.1
    variable band           0.1
    variable search_margin  0.3e-9
    variable search_reach   0.8e-9
    variable search_window  1.0e-9
    variable search_tail    0.3e-9
    variable search_guess   24
    variable search_limit   40

    # Leakage is the mean supply current over the second half of a long
    # run, since stack nodes between two off devices settle over hundreds
    # of nanoseconds and trapezoidal steps make the current ring.
    variable leakage_stop   1e-3
    variable leakage_step   5e-6
}

#------------------------------------------------------------------------------
# Setup
#------------------------------------------------------------------------------

# Pins of a flip-flop setup: clock, data, clear and the clear's active level.
proc fev::char::flop_pins {setup} {
    if {![dict exists $setup ff] || [llength [dict get $setup ff]] < 2} {
        error "char: flip-flop setup has no ff {STATE STATE_N ...}"
    }
    set ff [lrange [dict get $setup ff] 2 end]
    foreach key {next_state clocked_on} {
        if {![dict exists $ff $key]} {
            error "char: ff has no $key"
        }
    }
    set inputs [dict get $setup inputs]
    set clock [dict get $ff clocked_on]
    set data [dict get $ff next_state]
    set clear {}
    set active 1
    if {[dict exists $ff clear]} {
        set clear [dict get $ff clear]
        if {[string index $clear 0] eq "!"} {
            set clear [string range $clear 1 end]
            set active 0
        }
    }
    foreach {name value} [list clocked_on $clock next_state $data clear $clear] {
        if {$value ne "" && $value ni $inputs} {
            error "char: ff $name '$value' is not a plain input"
        }
    }
    if {$clear eq ""} {
        error "char: a flip-flop without clear is not characterised here"
    }
    if {[llength [dict get $setup outputs]] != 2} {
        error "char: a flip-flop must have exactly one output"
    }
    dict create clock $clock data $data clear $clear active $active \
        output [lindex [dict get $setup outputs] 0] state [lindex [dict get $setup ff] 0]
}

#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

proc fev::char::ramp {slew} {
    expr {$slew * 1e-9 / 0.6}
}

# PWL points of an input that starts at a level (0 or 1) and makes the
# given edges, each {time level slew} with the time at its 50 % point.
proc fev::char::pwl_points {initial edges vdd} {
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set last 0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time target slew
        if {$target == $level} {
            error "char: an edge at $time s leaves the input at $level"
        }
        set begin [expr {$time - [ramp $slew] / 2}]
        if {$begin <= $last} {
            error "char: an edge at $time s overlaps the one before it"
        }
        set last [expr {$begin + [ramp $slew]}]
        lappend points $begin [expr {$level * $vdd}] $last [expr {$target * $vdd}]
        set level $target
    }
    return $points
}

# Edges of each input, by name, from a list of {pin time level slew}.
proc fev::char::edges_by_pin {inputs events} {
    set result [dict create]
    foreach input $inputs {
        dict set result $input {}
    }
    foreach event $events {
        lassign $event pin time level slew
        if {![dict exists $result $pin]} {
            error "char: an edge on '$pin', which is not an input"
        }
        dict lappend result $pin [list $time $level $slew]
    }
    return $result
}

# Level of an input after its last edge.
proc fev::char::final_level {initial edges} {
    if {$edges eq {}} {
        return $initial
    }
    lindex [lsort -real -index 0 $edges] end 1
}

#------------------------------------------------------------------------------
# Preambles
#------------------------------------------------------------------------------

# Edges that bring the flop to Q at a level, with the clock and data at
# the levels asked for, and the time by which they have settled. Q = 0 is
# reached from clear, which is released unless the run stays in clear. Q =
# 1 is captured by the first clock edge from the operating point with the
# data high, whatever the slave latch held there, and a load (pF) on Q
# holds the next run back until Q has risen.
proc fev::char::preamble {pins q clock_level data_level released slowdown {load 0}} {
    variable quick_slew
    variable release
    variable capture
    variable lead
    variable settle_per_pf
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set clear [dict get $pins clear]
    set active [dict get $pins active]
    if {$q && !$released} {
        error "char: Q = 1 needs the flop released from clear"
    }
    set events {}
    set time $release
    if {$q} {
        set initial [dict create $clock 0 $data 1 $clear [expr {1 - $active}]]
        lappend events [list $clock $time 1 $quick_slew]
        if {!$clock_level || !$data_level} {
            set time [expr {$time + $slowdown * $capture}]
        }
        if {!$clock_level} {
            lappend events [list $clock $time 0 $quick_slew]
        }
        if {!$data_level} {
            lappend events [list $data $time 0 $quick_slew]
        }
        set time [expr {max($time + $slowdown * $lead,
                            $release + $slowdown * ($capture + $settle_per_pf * $load))}]
    } else {
        set initial [dict create $clock $clock_level $data $data_level $clear $active]
        if {$released} {
            lappend events [list $clear $time [expr {1 - $active}] $quick_slew]
            set time [expr {$time + $slowdown * $lead}]
        }
    }
    dict create initial $initial events $events done $time
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

proc fev::char::flop_run {kind pre events args} {
    dict create kind $kind initial [dict get $pre initial] \
        events [concat [dict get $pre events] $events] {*}$args
}

# One long run per leakage state, each state listed as levels of the
# inputs and Q.
proc fev::char::flop_leakage_runs {cell slowdown} {
    variable leakage_stop
    set setup [cell_setup $cell]
    set pins [flop_pins $setup]
    set output [dict get $pins output]
    set off [expr {1 - [dict get $pins active]}]
    set runs {}
    foreach state [leakage_states $setup] {
        foreach pin [concat [dict get $setup inputs] $output] {
            if {![dict exists $state $pin] || [dict get $state $pin] ni {0 1}} {
                error "char: leakage state '$state' gives no level of $pin"
            }
        }
        set released [expr {[dict get $state [dict get $pins clear]] == $off}]
        set pre [preamble $pins [dict get $state $output] [dict get $state [dict get $pins clock]] \
            [dict get $state [dict get $pins data]] $released $slowdown]
        lappend runs [flop_run leakage $pre {} state $state q [dict get $state $output] \
            load [lindex [loads $cell] 0] stop $leakage_stop]
    }
    return $runs
}

# Clock to Q over the table: Q rises at the first clock edge and falls at
# the second, and the data changes only while the clock is low and long
# before each edge.
proc fev::char::flop_clock_runs {cell slowdown} {
    variable slews
    variable lead
    variable quick_slew
    set pins [flop_pins [cell_setup $cell]]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set runs {}
    foreach slew $slews {
        foreach load [loads $cell] {
            set pre [preamble $pins 0 0 1 1 $slowdown]
            set ramp [ramp $slew]
            set settle [settle [expr {$slew * 1e-9}] $load $slowdown]
            set t1 [expr {[dict get $pre done] + $ramp / 2}]
            set fall [expr {$t1 + $settle}]
            set change [expr {$fall + $ramp / 2 + $slowdown * $lead}]
            set t2 [expr {$change + $slowdown * $lead + $ramp / 2}]
            set stop [expr {$t2 - $ramp / 2 + $settle}]
            lappend runs [flop_run clock $pre [list \
                [list $clock $t1 1 $slew] [list $clock $fall 0 $slew] \
                [list $data $change 0 $quick_slew] [list $clock $t2 1 $slew]] \
                slew $slew load $load t1 $t1 t2 $t2 \
                windows [list [expr {$t1 - $ramp / 2}] [expr {$fall - $ramp / 2}] \
                              [expr {$t2 - $ramp / 2}] $stop] \
                stop $stop]
        }
    }
    return $runs
}

# Clear to Q over the table, from Q = 1 in each listed side state.
proc fev::char::flop_clear_runs {cell slowdown} {
    variable slews
    set setup [cell_setup $cell]
    set pins [flop_pins $setup]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    if {![dict exists $setup clear_states] || [dict get $setup clear_states] eq {}} {
        error "char: $cell lists no clear_states"
    }
    set runs {}
    foreach slew $slews {
        foreach load [loads $cell] {
            foreach side [dict get $setup clear_states] {
                if {[lsort [dict keys $side]] ne [lsort [list $clock $data]]} {
                    error "char: clear state '$side' does not give $clock and $data"
                }
                set pre [preamble $pins 1 [dict get $side $clock] [dict get $side $data] 1 \
                    $slowdown $load]
                set ramp [ramp $slew]
                set t1 [expr {[dict get $pre done] + $ramp / 2}]
                set stop [expr {$t1 - $ramp / 2 + [settle [expr {$slew * 1e-9}] $load $slowdown]}]
                lappend runs [flop_run clear $pre \
                    [list [list [dict get $pins clear] $t1 [dict get $pins active] $slew]] \
                    side $side slew $slew load $load t1 $t1 \
                    windows [list [expr {$t1 - $ramp / 2}] $stop] stop $stop]
            }
        }
    }
    return $runs
}

# The clock's own energy at each slew, with Q and the data low throughout.
proc fev::char::flop_own_runs {cell slowdown} {
    variable slews
    set pins [flop_pins [cell_setup $cell]]
    set clock [dict get $pins clock]
    set load [lindex [loads $cell] 0]
    set runs {}
    foreach slew $slews {
        set pre [preamble $pins 0 0 0 1 $slowdown]
        set ramp [ramp $slew]
        set settle [settle [expr {$slew * 1e-9}] $load $slowdown]
        set t1 [expr {[dict get $pre done] + $ramp / 2}]
        set t2 [expr {$t1 + $settle}]
        set stop [expr {$t2 - $ramp / 2 + $settle}]
        lappend runs [flop_run own $pre [list [list $clock $t1 1 $slew] [list $clock $t2 0 $slew]] \
            slew $slew load $load \
            windows [list [expr {$t1 - $ramp / 2}] [expr {$t2 - $ramp / 2}] \
                          [expr {$t2 - $ramp / 2}] $stop] \
            stop $stop]
    }
    return $runs
}

# Each input's charge over a rise and a fall at 0.1 ns with Q low: the
# clock with the flop released, the clear from clear, and the data at each
# level of the clock, since the open master adds a third to its charge.
proc fev::char::flop_capacitance_runs {cell slowdown} {
    set pins [flop_pins [cell_setup $cell]]
    set clear [dict get $pins clear]
    set runs {}
    foreach input [dict get [cell_setup $cell] inputs] {
        set released [expr {$input ne $clear}]
        set levels [expr {$input eq [dict get $pins data] ? {0 1} : {0}}]
        foreach clock_level $levels {
            set pre [preamble $pins 0 $clock_level 0 $released $slowdown]
            set level [dict get $pre initial $input]
            set ramp [ramp 0.1]
            set settle [settle 0.1e-9 0 $slowdown]
            set t1 [expr {[dict get $pre done] + $ramp / 2}]
            set t2 [expr {$t1 + $settle}]
            set stop [expr {$t2 + $settle}]
            lappend runs [flop_run capacitance $pre \
                [list [list $input $t1 [expr {1 - $level}] 0.1] [list $input $t2 $level 0.1]] \
                related $input first [expr {$level ? "fall" : "rise"}] load 0 \
                windows [list [expr {$t1 - $ramp / 2}] [expr {$t2 - $ramp / 2}] \
                              [expr {$t2 - $ramp / 2}] $stop] \
                stop $stop]
        }
    }
    return $runs
}

#------------------------------------------------------------------------------
# Constraint searches
#------------------------------------------------------------------------------

# One search: the preamble, the two edges whose spacing (the second's time
# less the first's) is sought, what Q must do, and the bracket in ps. A
# family is one race over all points of its table. Its figures so far
# guess the next, and its deadline at a clock slew serves every point there.
proc fev::char::flop_search {pins pre first second expect low high slowdown args} {
    variable search_window
    variable search_tail
    set rmax [expr {max([ramp [lindex $first 2]], [ramp [lindex $second 2]])}]
    set search [dict create kind search initial [dict get $pre initial] events [dict get $pre events] \
        first $first second $second expect $expect low $low high $high \
        start [expr {[dict get $pre done] + $rmax / 2}] \
        window [expr {$slowdown * $search_window}] tail [expr {$slowdown * $search_tail}] {*}$args]

    set clock [dict get $pins clock]
    set clock_edges [dict get [edges_by_pin [dict keys [dict get $pre initial]] [dict get $pre events]] $clock]
    set family [string tolower [join [list [dict get $search table] [dict get $search pin] \
        [dict get $search edge] q[dict get $expect level] \
        c[final_level [dict get $pre initial $clock] $clock_edges]] _]]
    dict set search family $family
    dict set search lag "k_lag_${family}_[lindex [dict get $search point] 0]"
    return $search
}

# Bracket of a two-pin race in ps: the far end has the edges well apart in
# the working order, the near end has them in the other order.
proc fev::char::race_bracket {slew1 slew2 near slowdown} {
    variable search_reach
    set half [expr {([ramp $slew1] + [ramp $slew2]) / 2}]
    list [expr {-round(($half + $slowdown * $near) * 1e12)}] \
         [expr {round(($half + $slowdown * $search_reach) * 1e12)}]
}

# Every search: setup and hold of the data for each edge, recovery and
# removal of the clear, on the constraint grid, and the pulse widths at each
# slew of the pin. Pulses are searched from each state that they can
# change, since the table must serve for all.
proc fev::char::flop_searches {cell slowdown} {
    variable constraint_slews
    variable search_margin
    variable search_reach
    set setup [cell_setup $cell]
    set pins [flop_pins $setup]
    set clock [dict get $pins clock]
    set data [dict get $pins data]
    set clear [dict get $pins clear]
    set active [dict get $pins active]
    set off [expr {1 - $active}]
    set near $search_margin
    set far_near [expr {2 * $search_margin}]

    # Setup, hold, recovery and removal
    set result {}
    foreach i [lsearch -all $constraint_slews *] {
        set clock_slew [lindex $constraint_slews $i]
        foreach j [lsearch -all $constraint_slews *] {
            set slew [lindex $constraint_slews $j]
            set where [list related $clock point [list $i $j]]

            lassign [race_bracket $slew $clock_slew $near $slowdown] low high
            lappend result \
                [flop_search $pins [preamble $pins 0 0 0 1 $slowdown] \
                    [list $data 1 $slew] [list $clock 1 $clock_slew] {level 1 switches 1 reference second} \
                    $low $high $slowdown table setup pin $data edge rise {*}$where] \
                [flop_search $pins [preamble $pins 1 0 1 1 $slowdown] \
                    [list $data 0 $slew] [list $clock 1 $clock_slew] {level 0 switches 1 reference second} \
                    $low $high $slowdown table setup pin $data edge fall {*}$where] \
                [flop_search $pins [preamble $pins 0 0 1 0 $slowdown] \
                    [list $clear $off $slew] [list $clock 1 $clock_slew] {level 1 switches 1 reference second} \
                    $low $high $slowdown table recovery pin $clear edge rise {*}$where]

            lassign [race_bracket $clock_slew $slew $far_near $slowdown] low high
            lappend result \
                [flop_search $pins [preamble $pins 1 0 0 1 $slowdown] \
                    [list $clock 1 $clock_slew] [list $data 1 $slew] {level 0 switches 1 reference first} \
                    $low $high $slowdown table hold pin $data edge rise {*}$where] \
                [flop_search $pins [preamble $pins 0 0 1 1 $slowdown] \
                    [list $clock 1 $clock_slew] [list $data 0 $slew] {level 1 switches 1 reference first} \
                    $low $high $slowdown table hold pin $data edge fall {*}$where] \
                [flop_search $pins [preamble $pins 0 0 1 0 $slowdown] \
                    [list $clock 1 $clock_slew] [list $clear $off $slew] {level 0 switches 0 reference first} \
                    $low $high $slowdown table removal pin $clear edge rise {*}$where]
        }
    }

    # Pulse widths
    foreach i [lsearch -all $constraint_slews *] {
        set slew [lindex $constraint_slews $i]
        set high [expr {round(([ramp $slew] + $slowdown * $search_reach) * 1e12)}]
        set where [list table pulse point [list $i]]
        foreach {q clock_level data_level} {0 0 1  1 0 0} {
            lappend result [flop_search $pins [preamble $pins $q $clock_level $data_level 1 $slowdown] \
                [list $clock 1 $slew] [list $clock 0 $slew] \
                [list level [expr {1 - $q}] switches 1 reference first] \
                1 $high $slowdown pin $clock related $clock edge rise {*}$where]
        }
        foreach {q clock_level data_level} {0 1 1  1 1 0} {
            lappend result [flop_search $pins [preamble $pins $q $clock_level $data_level 1 $slowdown] \
                [list $clock 0 $slew] [list $clock 1 $slew] \
                [list level [expr {1 - $q}] switches 1 reference second] \
                1 $high $slowdown pin $clock related $clock edge fall {*}$where]
        }
        foreach clock_level {0 1} {
            lappend result [flop_search $pins [preamble $pins 1 $clock_level 1 1 $slowdown] \
                [list $clear $active $slew] [list $clear $off $slew] {level 0 switches 1 reference first} \
                1 $high $slowdown pin $clear related $clear edge [expr {$active ? "rise" : "fall"}] {*}$where]
        }
    }

    set load [lindex [loads $cell] 0]
    lmap search $result {dict replace $search load $load}
}

# PWL text of a race input: its fixed points, then one edge of the race at
# the time held in a control vector, or two edges that may overlap.
proc fev::char::race_pwl {name fixed level edges vdd} {
    set from [expr {$level * $vdd}]
    set lines {}
    set points $fixed
    if {[llength $edges] == 1} {
        lassign [lindex $edges 0] vector target slew
        set half [expr {[ramp $slew] / 2}]
        lappend lines "let s_a = $vector - $half" "let s_b = $vector + $half"
        lappend points {$&s_a} $from {$&s_b} [expr {$target * $vdd}]
    } else {
        lassign [lindex $edges 0] vector1 target slew
        lassign [lindex $edges 1] vector2
        set ramp [ramp $slew]
        set half [expr {$ramp / 2}]
        set to [expr {$target * $vdd}]

        # A pulse shorter than its ramps is the sum of both, a trapezoid
        # that stops short of the other rail.
        lappend lines "let s_a = $vector1 - $half" "let s_d = $vector2 + $half" \
            "if $vector2 - $vector1 ge $ramp" \
            "  let s_b = $vector1 + $half" "  let s_c = $vector2 - $half" "  let s_level = $to" \
            "else" \
            "  let s_b = $vector2 - $half" "  let s_c = $vector1 + $half" \
            "  let s_level = $from + ($to - $from) * ($vector2 - $vector1) / $ramp" \
            "end"
        lappend points {$&s_a} $from {$&s_b} {$&s_level} {$&s_c} {$&s_level} {$&s_d} $from
    }
    lappend lines "alter @v$name\[pwl\] = \[ [join $points] \]"
    return $lines
}

# Control vector that keeps the figure of a search, in ps.
proc fev::char::search_name {family point} {
    return "k_${family}_[join $point _]"
}

# Expected figure of a search, as a control expression, from those of its
# family found before it: each slew is taken to add its own shift, linear
# in the slew. Empty where nothing is known yet.
proc fev::char::search_guess {family point} {
    variable constraint_slews
    if {[llength $point] == 1} {
        set k [lindex $point 0]
        set previous [list [expr {$k - 1}]]
        set before [list [expr {$k - 2}]]
    } else {
        lassign $point i j
        if {$i > 0 && $j > 0} {
            return "[search_name $family [list $i [expr {$j - 1}]]]\
                + [search_name $family [list [expr {$i - 1}] $j]]\
                - [search_name $family [list [expr {$i - 1}] [expr {$j - 1}]]]"
        }
        set k [expr {$i + $j}]
        set previous [expr {$i ? [list [expr {$k - 1}] 0] : [list 0 [expr {$k - 1}]]}]
        set before [expr {$i ? [list [expr {$k - 2}] 0] : [list 0 [expr {$k - 2}]]}]
    }
    if {$k == 0} {
        return ""
    }
    if {$k == 1} {
        return [search_name $family $previous]
    }
    set ratio [expr {([lindex $constraint_slews $k] - [lindex $constraint_slews $k-1]) /
                     ([lindex $constraint_slews $k-1] - [lindex $constraint_slews $k-2])}]
    return "[search_name $family $previous]\
        + ([search_name $family $previous] - [search_name $family $before]) * $ratio"
}

# Control lines of one search. A search whose family has no deadline yet
# for this clock slew first runs the far end of its bracket, where Q must
# do what is expected and sets the deadline by its clock-to-90 % time. The
# bisection then halves the bracket in whole ps, its first two splits
# placed either side of the guess. An end of the bracket that no split has
# tried is run last: the near end must fail and the far end must work. The
# status printed is 1 when done; -1 the far end fails, -2 the near end
# works, -3 the deadline lies past the end of the run, -4 too many runs,
# -5 a failed measure.
proc fev::char::search_lines {search index inputs output vdd guess known} {
    variable time_step
    variable push_out
    variable band
    variable search_limit
    variable search_guess
    set initial [dict get $search initial]
    set edges [edges_by_pin $inputs [dict get $search events]]
    lassign [dict get $search first] pin1 level1 slew1
    lassign [dict get $search second] pin2 level2 slew2
    set rmax [expr {max([ramp $slew1], [ramp $slew2])}]
    set start [dict get $search start]
    set window [dict get $search window]
    set expect [dict get $search expect]
    set switches [dict get $expect switches]
    set level [dict get $expect level]
    set out [string tolower $output]
    set target [expr {$level ? (1 - $band) * $vdd : $band * $vdd}]
    set within [expr {$level ? "ge" : "le"}]
    set extreme [expr {$level ? "min" : "max"}]
    set reference [expr {[dict get $expect reference] eq "first" ? "s_first" : "s_second"}]
    set lag [dict get $search lag]

    set lines [list "* search $index: [dict get $search family] at [dict get $search point]"]
    foreach input $inputs {
        if {$input ni [list $pin1 $pin2]} {
            set points [pwl_points [dict get $initial $input] [dict get $edges $input] $vdd]
            lappend lines "alter @v[string tolower $input]\[pwl\] = \[ $points \]"
        }
    }
    set first_stage [expr {$switches && !$known ? 0 : 1}]
    lappend lines "alter cload_$out [expr {[dict get $search load] * 1e-12}]" \
        "let s_lo = [dict get $search low]" "let s_hi = [dict get $search high]" \
        "let s_stage = $first_stage" "let s_status = 0" "let s_count = 0" "let s_step = 0" \
        "let s_passseen = 0" "let s_failseen = 0" \
        "let s_lag = [expr {$switches && $known ? $lag : 0}]"
    if {$guess ne ""} {
        lappend lines "let s_guess = $guess"
    }

    # Spacing of this run
    lappend lines "while s_status eq 0" \
        "  if s_stage eq 0" "    let s_tau = s_hi" "  end" \
        "  if s_stage eq 1" "    let s_tau = floor((s_lo + s_hi) / 2)"
    if {$guess ne ""} {
        foreach step {0 1} sign {+ -} {
            lappend lines \
                "    if s_step eq $step" \
                "      let s_try = floor(s_guess $sign $search_guess)" \
                "      if (s_try gt s_lo) and (s_try lt s_hi)" "        let s_tau = s_try" "      end" \
                "    end"
        }
    }
    lappend lines "  end" \
        "  if s_stage eq 2" "    let s_tau = s_lo" "  end" \
        "  if s_stage eq 3" "    let s_tau = s_hi" "  end" \
        "  let s_early = s_tau lt 0" \
        "  let s_first = $start - s_tau * 1e-12 * s_early" \
        "  let s_second = s_first + s_tau * 1e-12" \
        "  let s_last = s_second + (s_first - s_second) * s_early" \
        "  let s_due = $reference + s_lag" \
        "  let s_end = s_last + [expr {$rmax / 2 + $window}]"
    if {$switches} {
        # Once the deadline is known, a run ends shortly after it.
        lappend lines \
            "  if s_stage gt 0" \
            "    let s_later = s_due gt s_last" \
            "    let s_end = s_last + (s_due - s_last) * s_later + [dict get $search tail]" \
            "  end"
    }

    # Race inputs
    set race [dict create]
    dict lappend race $pin1 [list s_first $level1 $slew1]
    dict lappend race $pin2 [list s_second $level2 $slew2]
    dict for {pin race_edges} $race {
        set fixed [pwl_points [dict get $initial $pin] [dict get $edges $pin] $vdd]
        set before [final_level [dict get $initial $pin] [dict get $edges $pin]]
        if {$before == [lindex $race_edges 0 1]} {
            error "char: search $index starts $pin at the level its race edge goes to"
        }
        foreach line [race_pwl [string tolower $pin] $fixed $before $race_edges $vdd] {
            lappend lines "  $line"
        }
    }

    # Run and judge
    lappend lines "  tran $time_step \$&s_end" "  let s_edge = -1e3"
    if {$switches} {
        lappend lines \
            "  if s_stage eq 0" \
            "    let s_cross = -1" \
            "    meas tran s_cross when v($out)=$target [expr {$level ? "rise" : "fall"}]=last" \
            "    let s_edge = v($out)\[length(v($out)) - 1\]" \
            "    let s_good = (s_cross gt $reference) and (s_edge $within $target)" \
            "    set s_crossv = \"\$&s_cross\"" \
            "  else" \
            "    meas tran s_edge $extreme v($out) from=\$&s_due to=\$&s_end" \
            "    let s_good = s_edge $within $target" \
            "  end"
    } else {
        lappend lines \
            "  meas tran s_edge $extreme v($out) from=[expr {$start - $rmax / 2}] to=\$&s_end" \
            "  let s_good = s_edge $within $target"
    }
    lappend lines \
        "  let s_failed = s_edge lt -100" \
        "  set s_goodv = \"\$&s_good\"" "  set s_failedv = \"\$&s_failed\"" \
        "  destroy all"

    # Next step
    lappend lines \
        "  let s_count = s_count + 1" \
        "  if \$s_failedv" "    let s_status = -5" "  end" \
        "  if s_status eq 0" \
        "    if s_stage eq 0" \
        "      if \$s_goodv" \
        "        let s_lag = $push_out * (\$s_crossv - $reference)" \
        "        let $lag = s_lag" \
        "        let s_passseen = 1" \
        "        let s_stage = 1" \
        "        if s_lag ge [expr {$rmax / 2 + $window}]" "          let s_status = -3" "        end" \
        "      else" "        let s_status = -1" "        let $lag = 0" "      end" \
        "    else" \
        "      if s_stage eq 1" \
        "        if \$s_goodv" \
        "          let s_hi = s_tau" "          let s_passseen = 1" \
        "        else" \
        "          let s_lo = s_tau" "          let s_failseen = 1" \
        "        end" \
        "        let s_step = s_step + 1" \
        "        if s_hi - s_lo le 1" \
        "          let s_stage = 4" \
        "          if s_passseen eq 0" "            let s_stage = 3" "          end" \
        "          if s_failseen eq 0" "            let s_stage = 2" "          end" \
        "        end" \
        "      else" \
        "        if s_stage eq 2" \
        "          if \$s_goodv" "            let s_status = -2" "          end" \
        "          let s_failseen = 1" \
        "        else" \
        "          if \$s_goodv eq 0" "            let s_status = -1" "          end" \
        "          let s_passseen = 1" \
        "        end" \
        "        let s_stage = 4" \
        "        if s_passseen eq 0" "          let s_stage = 3" "        end" \
        "      end" \
        "    end" \
        "    if s_stage eq 4" "      if s_status eq 0" "        let s_status = 1" "      end" "    end" \
        "  end" \
        "  if s_status eq 0" "    if s_count ge $search_limit" "      let s_status = -4" "    end" "  end" \
        "end" \
        "let [search_name [dict get $search family] [dict get $search point]] = s_hi" \
        "echo \"RESULT search $index \$&s_status \$&s_hi \$&s_lo\""
    return $lines
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

proc fev::char::flop_runs {cell slowdown} {
    concat [flop_leakage_runs $cell $slowdown] [flop_clock_runs $cell $slowdown] \
        [flop_clear_runs $cell $slowdown] [flop_own_runs $cell $slowdown] \
        [flop_capacitance_runs $cell $slowdown] [flop_searches $cell $slowdown]
}

# Measure lines of one edge of Q: delay from an input edge, the 20 and
# 80 % crossings, and the supply charge over a window.
proc fev::char::edge_measures {tag related input_edge out edge from window vdd} {
    set half [expr {$vdd / 2.0}]
    set begin [expr {$edge eq "rise" ? 0.2 * $vdd : 0.8 * $vdd}]
    set end [expr {$edge eq "rise" ? 0.8 * $vdd : 0.2 * $vdd}]
    list \
        "meas tran d$tag trig v($related) val=$half td=$from $input_edge=1 targ v($out) val=$half td=$from $edge=1" \
        "meas tran a$tag when v($out)=$begin td=$from $edge=1" \
        "meas tran b$tag when v($out)=$end td=$from $edge=1" \
        "meas tran q$tag integ i(vvpwr) from=[lindex $window 0] to=[lindex $window 1]"
}

# The deck of a flip-flop, with all of its runs or the ones given.
proc fev::char::flop_deck {cell corner netlist models {runs {}}} {
    variable time_step
    variable leakage_step
    set setup [cell_setup $cell]
    set pins [flop_pins $setup]
    set inputs [dict get $setup inputs]
    set output [dict get $pins output]
    set vdd [dict get $corner vdd]
    set out [string tolower $output]
    set clock [string tolower [dict get $pins clock]]
    set clear [string tolower [dict get $pins clear]]
    set clear_edge [expr {[dict get $pins active] ? "rise" : "fall"}]

    set lines [deck_head $cell $corner $netlist $models $inputs [list $output]]
    lappend lines ".control" "set num_threads=1"

    if {$runs eq {}} {
        set runs [flop_runs $cell [slowdown $corner]]
    }
    set index 0
    foreach run $runs {
        set kind [dict get $run kind]
        if {$kind eq "search"} {
            set family [dict get $run family]
            set guess [search_guess $family [dict get $run point]]
            set lag [dict get $run lag]
            lappend lines {*}[search_lines $run $index $inputs $output $vdd $guess [info exists known($lag)]]
            set known($lag) 1
            incr index
            continue
        }
        set edges [edges_by_pin $inputs [dict get $run events]]
        foreach input $inputs {
            set points [pwl_points [dict get $run initial $input] [dict get $edges $input] $vdd]
            lappend lines "alter @v[string tolower $input]\[pwl\] = \[ $points \]"
        }
        lappend lines "alter cload_$out [expr {[dict get $run load] * 1e-12}]"
        set stop [dict get $run stop]
        set windows [expr {[dict exists $run windows] ? [dict get $run windows] : {}}]
        switch -- $kind {
            leakage {
                set from [expr {$stop / 2}]
                lappend lines "tran $time_step $stop 0 $leakage_step" \
                    "meas tran l_i avg i(vvpwr) from=$from to=$stop" \
                    "meas tran l_q avg v($out) from=$from to=$stop" \
                    "let l_w = -l_i * $vdd" \
                    "echo \"RESULT leakage $index \$&l_w \$&l_q\""
            }
            clock {
                lappend lines "tran $time_step $stop" \
                    {*}[edge_measures 1 $clock rise $out rise [lindex $windows 0] \
                        [lrange $windows 0 1] $vdd] \
                    {*}[edge_measures 2 $clock rise $out fall [lindex $windows 2] \
                        [lrange $windows 2 3] $vdd] \
                    "echo \"RESULT clock $index \$&d1 \$&a1 \$&b1 \$&q1 \$&d2 \$&a2 \$&b2 \$&q2\""
            }
            clear {
                lappend lines "tran $time_step $stop" \
                    {*}[edge_measures 1 $clear $clear_edge $out fall [lindex $windows 0] \
                        $windows $vdd] \
                    "echo \"RESULT clear $index \$&d1 \$&a1 \$&b1 \$&q1\""
            }
            own {
                lappend lines "tran $time_step $stop" \
                    "meas tran q1 integ i(vvpwr) from=[lindex $windows 0] to=[lindex $windows 1]" \
                    "meas tran q2 integ i(vvpwr) from=[lindex $windows 2] to=[lindex $windows 3]" \
                    "echo \"RESULT own $index \$&q1 \$&q2\""
            }
            capacitance {
                set source "v[string tolower [dict get $run related]]"
                lappend lines "tran $time_step $stop" \
                    "meas tran q1 integ i($source) from=[lindex $windows 0] to=[lindex $windows 1]" \
                    "meas tran q2 integ i($source) from=[lindex $windows 2] to=[lindex $windows 3]" \
                    "echo \"RESULT capacitance $index \$&q1 \$&q2\""
            }
            default {
                error "char: unknown run kind '$kind'"
            }
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n] $runs]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

proc fev::char::flop_expected {runs} {
    set widths {leakage 2 clock 8 clear 4 own 2 capacitance 2 search 3}
    set result [dict create]
    dict for {kind width} $widths {
        dict set result $kind [dict create indices {} width $width]
    }
    set index 0
    foreach run $runs {
        set kind [dict get $run kind]
        if {![dict exists $widths $kind]} {
            error "char: unknown run kind '$kind'"
        }
        dict with result $kind {
            lappend indices $index
        }
        incr index
    }
    return $result
}

# Value of a search in s, or an error that says why it has none.
proc fev::char::search_value {search index values} {
    lassign $values status high low
    set what "search $index ([dict get $search table] of [dict get $search pin]\
        [dict get $search edge] at slews [dict get $search point])"
    switch -- [expr {int($status)}] {
        1  {}
        -1 {error "char: $what: the cell fails even at the far end, [dict get $search high] ps"}
        -2 {error "char: $what never brackets: the cell still works at the near end, $low ps"}
        -3 {error "char: $what: the deadline lies past the end of the run"}
        -4 {error "char: $what took too many runs"}
        -5 {error "char: $what: a failed measure"}
        default {error "char: $what ended with status $status"}
    }
    if {![string is integer -strict $high] || ![string is integer -strict $low] || $high - $low != 1} {
        error "char: $what ended at $low to $high ps, not 1 ps apart"
    }
    expr {$high * 1e-12}
}

# Largest value at each key and point of {key point value} entries.
proc fev::char::largest {entries} {
    set result [dict create]
    foreach entry $entries {
        lassign $entry key point value
        if {![dict exists $result $key $point] || $value > [dict get $result $key $point]} {
            dict set result $key $point $value
        }
    }
    return $result
}

# A table (list of rows) from a dict of points, with every point required.
proc fev::char::grid {points shape what scale} {
    set rows {}
    if {[llength $shape] == 1} {
        set row {}
        for {set i 0} {$i < [lindex $shape 0]} {incr i} {
            if {![dict exists $points [list $i]]} {
                error "char: $what misses point $i"
            }
            lappend row [expr {[dict get $points [list $i]] * $scale}]
        }
        return [list $row]
    }
    lassign $shape count_i count_j
    for {set i 0} {$i < $count_i} {incr i} {
        set row {}
        for {set j 0} {$j < $count_j} {incr j} {
            if {![dict exists $points [list $i $j]]} {
                error "char: $what misses point $i $j"
            }
            lappend row [expr {[dict get $points [list $i $j]] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

proc fev::char::mean {values} {
    if {$values eq {}} {
        error "char: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# Liberty-ready figures of a flip-flop: delay tables in ns, energies in
# pJ, constraints in ns.
proc fev::char::flop_figures {cell corner runs results} {
    variable slews
    variable constraint_slews
    variable band
    set setup [cell_setup $cell]
    set pins [flop_pins $setup]
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set output [dict get $pins output]
    set vdd [dict get $corner vdd]
    set loads [loads $cell]

    # Leakage
    set leakage {}
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "leakage"} {
            lassign [dict get $results leakage $index] watts volts
            set expected [expr {[dict get $run q] * $vdd}]
            if {abs($volts - $expected) > $band * $vdd} {
                error "char: leakage state [dict get $run state] ends with $output at $volts V"
            }
            lappend leakage [dict get $run state] $watts
        }
        incr index
    }
    set leakage_mean [mean [dict values $leakage]]

    # Clock's own energy, Q standing
    set own [dict create]
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "own"} {
            lassign [dict get $results own $index] q1 q2
            lassign [dict get $run windows] a b c d
            dict set own [dict get $run slew] [list \
                [expr {-$q1 * $vdd - $leakage_mean * ($b - $a)}] \
                [expr {-$q2 * $vdd - $leakage_mean * ($d - $c)}]]
        }
        incr index
    }

    # Clock to Q and clear to Q
    set entries {}
    set energies [dict create]
    set index 0
    foreach run $runs {
        set kind [dict get $run kind]
        if {$kind ni {clock clear}} {
            incr index
            continue
        }
        set slew [dict get $run slew]
        set load [dict get $run load]
        set point [list [lsearch -exact $slews $slew] [lsearch -exact $loads $load]]
        set windows [dict get $run windows]
        if {$kind eq "clock"} {
            lassign [dict get $results clock $index] d1 a1 b1 q1 d2 a2 b2 q2
            set rise_own [lindex [dict get $own $slew] 0]
            set edges [list rise $d1 $a1 $b1 $q1 [lrange $windows 0 1] \
                            fall $d2 $a2 $b2 $q2 [lrange $windows 2 3]]
            set key $clock
        } else {
            lassign [dict get $results clear $index] d1 a1 b1 q1
            set rise_own 0.0
            set edges [list fall $d1 $a1 $b1 $q1 $windows]
            set key $clear
        }
        foreach {edge delay begin end charge window} $edges {
            if {$delay <= 0} {
                error "char: $cell $key to $output $edge delay $delay s is not positive"
            }
            lassign $window from to
            set energy [expr {-$charge * $vdd - $leakage_mean * ($to - $from) - $rise_own}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            lappend entries [list [list $key $edge delay] $point $delay] \
                [list [list $key $edge transition] $point [expr {abs($end - $begin)}]]
            dict lappend energies [list $key $edge energy $point] $energy
        }
        incr index
    }
    set worst [largest $entries]
    set timing {}
    foreach {key type edges} [list $clock rising_edge {rise fall} $clear clear {fall}] {
        set arc [dict create related $key pin $output type $type]
        foreach edge $edges {
            foreach name {delay transition} {
                if {![dict exists $worst [list $key $edge $name]]} {
                    error "char: $cell $key to $output has no $edge $name"
                }
                dict set arc $edge $name [grid [dict get $worst [list $key $edge $name]] \
                    [list [llength $slews] [llength $loads]] "$key to $output $edge $name" 1e9]
            }
            set points [dict create]
            dict for {path values} $energies {
                lassign $path path_key path_edge name point
                if {$path_key eq $key && $path_edge eq $edge} {
                    dict set points $point [mean $values]
                }
            }
            dict set arc $edge energy [grid $points [list [llength $slews] [llength $loads]] \
                "$key to $output $edge energy" 1e12]
        }
        lappend timing $arc
    }

    set power [dict create]
    foreach edge {rise fall} position {0 1} {
        dict set power $clock $edge [lmap slew $slews {
            if {![dict exists $own $slew]} {
                error "char: $cell has no energy of $clock at slew $slew"
            }
            expr {[lindex [dict get $own $slew] $position] * 1e12}
        }]
    }

    # Capacitance, the mean over each pin's runs
    set charges [dict create]
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "capacitance"} {
            lassign [dict get $results capacitance $index] q1 q2
            set first [expr {abs($q1) / $vdd * 1e12}]
            set second [expr {abs($q2) / $vdd * 1e12}]
            lassign [expr {[dict get $run first] eq "rise" ? [list $first $second] : [list $second $first]}] \
                rise fall
            dict lappend charges [list [dict get $run related] rise] $rise
            dict lappend charges [list [dict get $run related] fall] $fall
        }
        incr index
    }
    set capacitance [dict create]
    dict for {key values} $charges {
        dict set capacitance {*}$key [mean $values]
    }

    # Constraints
    set entries {}
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "search"} {
            set value [search_value $run $index [dict get $results search $index]]
            lappend entries [list [list [dict get $run pin] [dict get $run related] \
                [dict get $run table] [dict get $run edge]] [dict get $run point] $value]
        }
        incr index
    }
    set found [largest $entries]
    set constraints {}
    set count [llength $constraint_slews]
    dict for {key points} $found {
        lassign $key pin related table edge
        set shape [expr {$table eq "pulse" ? [list $count] : [list $count $count]}]
        lappend constraints [dict create pin $pin related $related table $table edge $edge \
            values [grid $points $shape "$table of $pin $edge" 1e9]]
    }

    dict create cell $cell corner [dict get $corner name] sequential 1 \
        slews $slews loads $loads constraint_slews $constraint_slews \
        timing $timing power $power constraints $constraints capacitance $capacitance \
        leakage [lmap {state watts} $leakage {list $state [expr {$watts * 1e9}]}]
}
