#------------------------------------------------------------------------------
# timing_report.tcl  Slack report of the routed block at one corner
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fev::timing {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable generator checks/timing_report.tcl
    variable number    {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # OpenSTA prints four decimals, so each sum may be off by half a digit
    # for every term.
    variable rounding  0.00005
    # sta::worst_slack gives about 1e30 when nothing is timed.
    variable untimed   1e6
}

proc fev::timing::fail {message} {
    return -code error -errorcode {FEV TIMING} $message
}

proc fev::timing::is_number {value} {
    variable number
    regexp "^$number\$" $value
}

# Numbered lines of a report, without blank and comment lines
proc fev::timing::report_lines {path what} {
    fev::common::data_lines $path $what {FEV TIMING}
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# The key-value lines that block_sta.tcl writes, each key once
proc fev::timing::read_figures {path} {
    variable untimed
    set figures {}
    foreach entry [report_lines $path "STA figures"] {
        lassign $entry line_number line
        if {![regexp {^(\w+) (\S+)$} $line -> key value]} {
            fail "$path line $line_number: unreadable line: $line"
        }
        if {[dict exists $figures $key]} {
            fail "$path line $line_number: $key is given twice"
        }
        dict set figures $key $value
    }
    foreach key {library clock period setup hold} {
        if {![dict exists $figures $key]} {
            fail "$path gives no $key"
        }
    }
    foreach key {period setup hold} {
        set value [dict get $figures $key]
        if {![is_number $value]} {
            fail "$path: $key '$value' is not a number"
        }
        if {abs($value) >= $untimed} {
            fail "$path: $key is $value, so no path was timed"
        }
    }
    if {[dict get $figures period] <= 0} {
        fail "$path: the period [dict get $figures period] is not positive"
    }
    return $figures
}

#------------------------------------------------------------------------------
# Worst setup paths
#------------------------------------------------------------------------------

# Each path of an OpenSTA full report as a dict: endpoint, arrival and
# required increments, the printed arrival, required and slack.
proc fev::timing::read_paths {path} {
    set paths {}
    set current {}
    set section ""
    set line_number 0
    foreach line [split [fev::common::read_file $path "setup path report" {FEV TIMING}] \n] {
        incr line_number
        set trimmed [string trim $line]
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
            set current [dict create start $start end "" arrival_steps {} required_steps {}]
            set section ""
            continue
        }
        if {![llength $current]} {
            if {$trimmed ne "" && [string index $trimmed 0] ne "#"} {
                fail "$path line $line_number: text before the first path: $trimmed"
            }
            continue
        }
        if {[regexp {^Endpoint: (\S+)} $trimmed -> end]} {
            dict set current end $end
        } elseif {[regexp {^Delay\s+Time\s+Description$} $trimmed]} {
            set section arrival
        } elseif {[regexp {^(\S+)\s+data arrival time$} $trimmed -> value]} {
            if {$section eq "arrival"} {
                dict set current arrival $value
                set section required
            }
        } elseif {[regexp {^(\S+)\s+data required time$} $trimmed -> value]} {
            if {$section eq "required"} {
                dict set current required $value
                set section done
            }
        } elseif {[regexp {^(\S+)\s+slack \((MET|VIOLATED)\)$} $trimmed -> value]} {
            dict set current slack $value
            lappend paths $current
            set current {}
        } elseif {$section in {arrival required}
                  && [regexp {^(\S+)\s+(\S+)\s+(.*)$} $trimmed -> step time description]
                  && [is_number $step] && [is_number $time]} {
            dict lappend current ${section}_steps [list $step $time $description]
        }
    }
    if {[llength $current]} {
        fail "$path ends inside the path from [dict get $current start]"
    }
    if {![llength $paths]} {
        fail "$path holds no path"
    }
    foreach entry $paths {
        foreach key {arrival required slack} {
            if {![dict exists $entry $key] || ![is_number [dict get $entry $key]]} {
                fail "$path: the path to [dict get $entry end] has no $key"
            }
        }
        if {![llength [dict get $entry arrival_steps]] || ![llength [dict get $entry required_steps]]} {
            fail "$path: the path to [dict get $entry end] has no delay steps"
        }
    }
    return $paths
}

# The path with the least slack, recomputed from its own steps
proc fev::timing::worst_path {paths figures} {
    variable rounding
    set worst [lindex [lsort -real -index 1 [lmap entry $paths {list $entry [dict get $entry slack]}]] 0 0]
    set end [dict get $worst end]

    foreach kind {arrival required} {
        set sum 0.0
        set steps [dict get $worst ${kind}_steps]
        foreach step $steps {
            set sum [expr {$sum + [lindex $step 0]}]
        }
        set printed [dict get $worst $kind]
        if {abs($sum - $printed) > $rounding * ([llength $steps] + 1)} {
            fail "the $kind steps of the path to $end add up to [format %.4f $sum], not $printed"
        }
        dict set worst ${kind}_sum $sum
    }
    set slack [expr {[dict get $worst required_sum] - [dict get $worst arrival_sum]}]
    set terms [expr {[llength [dict get $worst arrival_steps]] + [llength [dict get $worst required_steps]] + 1}]
    if {abs($slack - [dict get $worst slack]) > $rounding * $terms} {
        fail "the path to $end has slack [dict get $worst slack], but its steps give [format %.4f $slack]"
    }
    set edge [lindex [dict get $worst required_steps] 0 0]
    if {abs($edge - [dict get $figures period]) > $rounding} {
        fail "the path to $end is captured at $edge ns, not at the period [dict get $figures period] ns"
    }
    if {abs([dict get $worst slack] - [dict get $figures setup]) > 2 * $rounding} {
        fail "the worst path has slack [dict get $worst slack], but the worst setup slack is\
            [dict get $figures setup]"
    }
    dict set worst recomputed $slack
    return $worst
}

#------------------------------------------------------------------------------
# Pulse widths
#------------------------------------------------------------------------------

proc fev::timing::read_pulses {path} {
    variable rounding
    set rows {}
    foreach entry [report_lines $path "pulse-width report"] {
        lassign $entry line_number line
        set trimmed [string trim $line]
        if {[regexp {^(Required|Pin|-+$)} $trimmed]} {
            continue
        }
        if {![regexp {^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $trimmed \
                -> pin level required actual slack verdict]} {
            fail "$path line $line_number: unreadable line: $trimmed"
        }
        foreach value [list $required $actual $slack] {
            if {![is_number $value]} {
                fail "$path line $line_number: '$value' is not a number"
            }
        }
        if {abs($actual - $required - $slack) > 3 * $rounding} {
            fail "$path line $line_number: $actual less $required is not the slack $slack"
        }
        lappend rows [list $pin $level $required $actual $slack]
    }
    if {![llength $rows]} {
        fail "$path holds no pulse-width check, so the Liberty gives no minimum pulse width"
    }
    return [lindex [lsort -real -index 4 $rows] 0]
}

#------------------------------------------------------------------------------
# Arbiter race
#------------------------------------------------------------------------------

# Latest arrival (ns) at a capture flop's D pin, from OpenSTA's
# report_arrival, whose lines give rise and fall arrivals as min:max
proc fev::timing::read_race {path} {
    set latest ""
    foreach entry [report_lines $path "race arrival report"] {
        lassign $entry line_number line
        set trimmed [string trim $line]
        if {![regexp {^\(\S+ [\^v]\) r (\S+):(\S+) f (\S+):(\S+)$} $trimmed -> rise_min rise_max fall_min fall_max]} {
            fail "$path line $line_number: unreadable line: $trimmed"
        }
        foreach value [list $rise_min $rise_max $fall_min $fall_max] {
            if {![is_number $value]} {
                fail "$path line $line_number: '$value' is not a number"
            }
        }
        set worst [expr {max($rise_max, $fall_max)}]
        set latest [expr {$latest eq "" ? $worst : max($latest, $worst)}]
    }
    if {$latest eq ""} {
        fail "$path gives no arrival"
    }
    return $latest
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

proc fev::timing::verdict {slack} {
    expr {$slack < 0 ? "violated" : "met"}
}

proc fev::timing::main {arguments} {
    variable root
    variable generator
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/timing_report.tcl STA_FOLDER CORNER OUTPUT_MD"
        exit 2
    }
    lassign $arguments folder corner output

    set figures [read_figures [file join $folder figures.txt]]
    set worst [worst_path [read_paths [file join $folder setup_path.txt]] $figures]
    lassign [read_pulses [file join $folder pulse_width.txt]] pin level required actual pulse
    set races {}
    foreach name {chain_capture_q chain_capture_qn} {
        lappend races [list $name [read_race [file join $folder race_$name.txt]]]
    }
    lassign [lindex [lsort -real -decreasing -index 1 $races] 0] race_pin race

    set checks [list \
        [list "Setup and recovery" [dict get $figures setup] [dict get $worst end]] \
        [list "Hold and removal" [dict get $figures hold] ""] \
        [list "Pulse width" $pulse "$pin ($level)"] \
        [list "Arbiter race before the next edge" [expr {[dict get $figures period] - $race}] "$race_pin/D"]]
    set rows {}
    set misses {}
    foreach check $checks {
        lassign $check name slack where
        lappend rows [list $name [format %.3f $slack] $where [verdict $slack]]
        if {$slack < 0} {
            lappend misses "$name slack [format %.3f $slack] ns"
        }
    }

    set text {}
    lappend text "Generated by $generator from `tclsh $generator [fev::common::display_command $root $arguments]` at\
        [fev::common::commit $root]. Do not edit."
    lappend text "" "# fev_shuttle timing at $corner" ""
    lappend text "The routed block was timed by OpenSTA with [dict get $figures library], the\
        extracted parasitics and propagated clocks, on clock [dict get $figures clock] at a\
        period of [format %g [dict get $figures period]] ns. The worst slack of each kind of\
        check is listed below in ns."
    lappend text "" [fev::common::table {Check {Slack (ns)} Endpoint Verdict} $rows {1}]
    lappend text "" "The worst setup path ends at [dict get $worst end]. Its arrival steps add up\
        to [format %.4f [dict get $worst arrival_sum]] ns and its required steps to\
        [format %.4f [dict get $worst required_sum]] ns, so its slack is\
        [format %.4f [dict get $worst recomputed]] ns, as OpenSTA reports."
    lappend text "" "The arbiter race is not timed as a path, because the arbiter can stay\
        undecided. Its latest arrival at a capture flop, [format %.3f $race] ns after the\
        clock edge, must still come before the next edge, so that a decided race is captured\
        one period after launch. The margin leaves out the capture flop's setup time and the\
        clock's latency at the two flops."

    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts $handle [join $text \n]
    close $handle
    file rename -force $output.part $output

    if {[llength $misses]} {
        fail "at $corner: [join $misses {, }]"
    }
    puts "Timing at $corner: every slack is met"
}

fev::common::run timing_report {FEV TIMING} fev::timing::main $argv
