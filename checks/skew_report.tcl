#------------------------------------------------------------------------------
# skew_report.tcl  Per-switch skew and arbiter bias of the routed chain
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] chain_netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char corners.tcl]

namespace eval fev::skew {
    variable generator   checks/skew_report.tcl
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable launches    {straight_rise straight_fall crossed_rise crossed_fall}
    variable pins        {it ib ot ob}

    # The planted load must move its stage's skew by the bench sensitivity
    # times the load within this fraction. A planted offset at T must move
    # the bias by itself within this many ps, about three times the final
    # bracket of the bisection.
    variable cross_tolerance 0.30
    variable bias_tolerance  0.02
}

interp alias {} fev::skew::fail {} fev::chain::fail
interp alias {} fev::skew::is_number {} fev::chain::is_number
interp alias {} fev::skew::write {} fev::chain::write

proc fev::skew::ps {value} {
    format %.3f [expr {$value * 1e12}]
}

#------------------------------------------------------------------------------
# Vector files
#------------------------------------------------------------------------------

# The "name = value" lines that ngspice's print writes, as a dict. Every line
# must parse, no name may repeat, and the file must end with its closing
# count, so that a garbled or cut file never passes.
proc fev::skew::read_vectors {path closing} {
    set text [fev::chain::read_file $path "vector file"]
    set values {}
    set line_number 0
    set last ""
    foreach line [split [string trimright $text] \n] {
        incr line_number
        set line [string trim $line]
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![is_number $value]} {
            fail "$path line $line_number is garbled: $line"
        }
        if {[dict exists $values $name]} {
            fail "$path line $line_number: $name appears a second time"
        }
        dict set values $name $value
        set last $name
    }
    if {$last ne $closing} {
        fail "$path ends without its closing $closing line, so it is truncated"
    }
    return $values
}

proc fev::skew::value {values name path} {
    if {![dict exists $values $name]} {
        fail "$path has no $name"
    }
    dict get $values $name
}

# Arrival times in s by launch, stage and pin, with the arbiter's pins as
# stage "arbiter" and the decision of each pattern
proc fev::skew::read_arrivals {path stages} {
    variable launches
    variable pins
    set values [read_vectors $path arrivals]
    set count [value $values arrivals $path]
    if {$count < 0 || $count != round($count)} {
        fail "$path closes with a count of $count arrivals"
    }
    set count [expr {int(round($count))}]
    set found [llength [lsearch -all -glob [dict keys $values] arrival_*]]
    if {$count != $found} {
        fail "$path closes with $count arrivals but holds $found"
    }

    set result [dict create arrivals {} slews {} decisions {} \
        supply [value $values supply $path] step [value $values step_ps $path]]
    foreach launch $launches {
        set start [value $values launch_$launch $path]
        set labels {}
        for {set index 0} {$index < $stages} {incr index} {
            foreach pin $pins {
                lappend labels [list $index $pin [format s%02d_%s $index $pin]]
            }
        }
        lappend labels {arbiter t arb_t} {arbiter b arb_b}
        foreach entry $labels {
            lassign $entry stage pin label
            set time [value $values arrival_${launch}_$label $path]
            set where [expr {$stage eq "arbiter" ? "the arbiter" : "stage $stage"}]
            if {$time < 0} {
                fail "$path: [string toupper $pin] of $where has no crossing in the\
                    [string map {_ " "} $launch] launch"
            }
            if {$time <= $start} {
                fail "$path: [string toupper $pin] of $where crosses before the\
                    [string map {_ " "} $launch] launch"
            }
            dict set result arrivals $launch $stage $pin $time
        }
    }
    foreach key [lsearch -all -inline -glob [dict keys $values] arrival_*] {
        if {![regexp {^arrival_([a-z]+_[a-z]+)_(s([0-9]+)_(it|ib|ot|ob)|arb_(t|b))$} $key \
                -> launch - stage - -] || $launch ni $launches
                || ($stage ne "" && [scan $stage %d] >= $stages)} {
            fail "$path holds $key, which belongs to no launch and pin of the chain"
        }
    }

    set supply [dict get $result supply]
    foreach pattern {straight crossed} {
        foreach pin {t b} {
            dict set result slews $pattern $pin [value $values slew_${pattern}_$pin $path]
        }
        set q [value $values level_${pattern}_q $path]
        set qn [value $values level_${pattern}_qn $path]
        dict set result decisions $pattern [expr {$q > 0.5 * $supply && $qn < 0.5 * $supply ? "Q"
            : $qn > 0.5 * $supply && $q < 0.5 * $supply ? "QN" : "none"}]
    }
    return $result
}

# Bias in s from a bisection's vector file, with its ramp and planted offset
proc fev::skew::read_bias {path} {
    set values [read_vectors $path trials]
    set below [value $values bias_below_ps $path]
    set above [value $values bias_above_ps $path]
    if {$above < $below} {
        fail "$path ends with its bracket reversed ($below ps to $above ps)"
    }
    dict create bias [expr {($below + $above) * 0.5e-12}] width [expr {($above - $below) * 1e-12}] \
        ramp [expr {[value $values ramp_ps $path] * 1e-12}] \
        plant [expr {[value $values plant $path] * 1e-12}] \
        trials [value $values trials $path]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# A stage's skew in s, IT path minus IB path, for every launch
proc fev::skew::stage_skews {arrivals stage} {
    variable launches
    set skews {}
    foreach launch $launches {
        set times [dict get $arrivals $launch $stage]
        dict with times {}
        if {[string match straight_* $launch]} {
            dict set skews $launch [expr {($ot - $it) - ($ob - $ib)}]
        } else {
            dict set skews $launch [expr {($ob - $it) - ($ot - $ib)}]
        }
    }
    return $skews
}

# Largest magnitude of a dict of skews and the launch that gives it
proc fev::skew::worst {skews} {
    set largest -1
    set where ""
    dict for {launch value} $skews {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set where $launch
        }
    }
    list $largest $where
}

# Every stage's skews and figure, and the switches over the limit
proc fev::skew::figures {map arrivals limit} {
    set rows {}
    set misses {}
    foreach stage [dict get $map stage] {
        lassign $stage index instance
        set skews [stage_skews [dict get $arrivals arrivals] $index]
        lassign [worst $skews] figure where
        lappend rows [dict create index $index instance $instance skews $skews figure $figure where $where]
        if {$figure > $limit} {
            lappend misses [list $index $instance $figure $where]
        }
    }
    list $rows $misses
}

# The planted stage's change of skew against the bench sensitivity. OT
# carries the IT path at C = 0 and the IB path at C = 1, so a load on OT
# raises the skew of a straight launch and lowers that of a crossed one.
proc fev::skew::cross_check {plain planted stage pin load sensitivity} {
    variable launches
    variable cross_tolerance
    if {$pin ni {OT OB}} {
        fail "the load was planted on $pin, which is not an output of the stage"
    }
    set before [stage_skews $plain $stage]
    set after [stage_skews $planted $stage]
    set expected [expr {$sensitivity * $load * 1e18 * 1e-12}]
    set changes {}
    set sum 0.0
    set signs_hold 1
    foreach launch $launches {
        set change [expr {[dict get $after $launch] - [dict get $before $launch]}]
        set sign [expr {([string match straight_* $launch] ? 1 : -1) * ($pin eq "OT" ? 1 : -1)}]
        dict set changes $launch $change
        set sum [expr {$sum + $sign * $change}]
        if {$sign * $change <= 0} {
            set signs_hold 0
        }
    }
    set mean [expr {$sum / [llength $launches]}]
    set ratio [expr {$expected != 0 ? $mean / $expected : 0}]
    set pass [expr {$signs_hold && abs($ratio - 1) <= $cross_tolerance}]
    dict create changes $changes mean $mean expected $expected ratio $ratio pass $pass \
        signs_hold $signs_hold
}

proc fev::skew::bias_check {plain planted} {
    variable bias_tolerance
    set offset [dict get $planted plant]
    set change [expr {[dict get $planted bias] - [dict get $plain bias]}]
    set error [expr {$change + $offset}]
    dict create offset $offset change $change \
        pass [expr {$offset != 0 && abs($error) <= $bias_tolerance * 1e-12}]
}

# Largest change of any stage skew between two runs of the same chain, in
# s, with the stage and launch where it lies
proc fev::skew::step_change {map first second} {
    set largest -1
    set where {}
    foreach stage [dict get $map stage] {
        set index [lindex $stage 0]
        set before [stage_skews [dict get $first arrivals] $index]
        set after [stage_skews [dict get $second arrivals] $index]
        dict for {launch value} $before {
            set change [expr {abs([dict get $after $launch] - $value)}]
            if {$change > $largest} {
                set largest $change
                set where [list $index $launch]
            }
        }
    }
    list $largest {*}$where
}

#------------------------------------------------------------------------------
# Skew bench
#------------------------------------------------------------------------------

# The sensitivity in ps/aF that signoff sim prints for the skew bench
proc fev::skew::read_sensitivity {path corner} {
    set text [fev::chain::read_file $path "skew bench log"]
    set lines [regexp -all -inline -line "^skew ${corner}(?: \\w+=\\S+)*: .*\$" $text]
    if {[llength $lines] != 1} {
        fail "$path holds [llength $lines] summary lines of the skew bench at $corner, expected one"
    }
    if {![regexp {fev_pufsw_1_skew_sensitivity_ps_per_af=([^,\s]+)} [lindex $lines 0] -> value]
            || ![is_number $value] || $value <= 0} {
        fail "$path gives no positive sensitivity: [lindex $lines 0]"
    }
    return $value
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# A run folder's record: its command, start and end in ms, and settings
proc fev::skew::read_run {folder} {
    set path [file join $folder run.txt]
    set text [fev::chain::read_file $path "run record"]
    if {![string is list $text] || [llength $text] % 2} {
        fail "$path is garbled"
    }
    foreach key {kind corner start end step} {
        if {![dict exists $text $key]} {
            fail "$path has no $key"
        }
    }
    return $text
}

#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

proc fev::skew::limit {path name} {
    if {[catch {fev::char::read_tables $path spec} tables]} {
        fail [regsub {^char: } $tables ""]
    }
    foreach table $tables {
        if {[dict exists $table name] && [dict get $table name] eq $name} {
            if {![dict exists $table max] || ![is_number [dict get $table max]]} {
                fail "$path gives $name no numeric max"
            }
            return [dict get $table max]
        }
    }
    fail "$path has no spec row $name"
}

#------------------------------------------------------------------------------
# Markdown
#------------------------------------------------------------------------------

proc fev::skew::launch_name {launch} {
    string map {_ ", "} $launch
}

proc fev::skew::attofarads {value} {
    format %.1f [expr {$value * 1e18}]
}

proc fev::skew::stage_table {rows limit} {
    variable launches
    set lines {}
    foreach row $rows {
        set cells [list [dict get $row index] [dict get $row instance]]
        foreach launch $launches {
            lappend cells [ps [dict get $row skews $launch]]
        }
        lappend cells [ps [dict get $row figure]] \
            [expr {[dict get $row figure] > $limit ? "over limit" : "within"}]
        lappend lines $cells
    }
    fev::common::table {Stage Instance {Straight rise} {Straight fall} {Crossed rise} \
        {Crossed fall} Figure Verdict} $lines {0 2 3 4 5 6}
}

proc fev::skew::document {context} {
    variable generator
    variable launches
    variable cross_tolerance
    variable bias_tolerance
    dict with context {}

    set text {}
    lappend text "Generated by $generator from `$command` at [fev::common::commit $root]. Do not edit."
    lappend text "" "# fev_shuttle switch skew as routed" ""
    set stage_count [llength [dict get $map stage]]
    set cells [lmap cell [dict get $map cell] {lindex $cell 0}]
    lassign [lindex [dict get $map launch] 0] - launch_net buffer start_net
    lassign [lindex [dict get $map kept] 0] - kept_count kept_total
    lappend text "The chain of $stage_count fev_pufsw_1 switches is simulated as it is routed. The\
        netlist $chain_netlist joins the netlists that signoff extract wrote for\
        [join [lrange $cells 0 end-1] {, }] and [lindex $cells end] with the RC network that\
        the block's SPEF gives for the launch nets ($launch_net into the launch buffer $buffer,\
        and $start_net out of it), every stage net, the arbiter's two capture nets and the\
        challenge nets. Its resistors are kept, and so are the couplings between\
        two of these race nets ($kept_count of them, [attofarads $kept_total] aF in all).\
        Every other coupling goes to ground, and section 6 names the nets it reached. The\
        launch flop's output is an ideal 0.1 ns ramp, the challenge drivers' outputs are ideal\
        sources, and both capture flops hold CLK low and RESET_B high. Every device is\
        nominal, with no mismatch."
    set unrouted [lmap challenge [dict get $map challenge] {
        expr {[lindex $challenge 2] eq "" ? [lindex $challenge 0] : [continue]}}]
    if {[llength $unrouted]} {
        lappend text "" "The SPEF holds no challenge net of stages [join $unrouted {, }], so the C\
            pins of those stages are driven directly by ideal sources, with no wire."
    }
    lappend text "" "One ngspice start at each corner launches a rising and then a falling edge with\
        every stage straight (C = 0), and again with every stage crossed (C = 1). Each stage's\
        skew is the IT path's delay minus the IB path's, read from the 50 % crossings at the\
        stage's own four pins, straight (t_OT - t_IT) - (t_OB - t_IB) and crossed\
        (t_OB - t_IT) - (t_OT - t_IB). This is the sign of the skew testbench. A switch's\
        figure is the largest magnitude of its four skews, and the specification's limit is\
        [format %g [expr {$limit * 1e12}]] ps."

    # Per-corner tables
    set section 0
    foreach corner $corners {
        lappend text "" "## [incr section]. Switch skew at $corner" ""
        lappend text "The skews of every switch at $corner are listed below in ps, from\
            [dict get $displays $corner]."
        lappend text "" [stage_table [dict get $figures $corner] $limit]
    }

    # Misses
    lappend text "" "## [incr section]. Switches over the limit" ""
    if {[llength $misses]} {
        lappend text "The switches below exceed the limit of [format %g [expr {$limit * 1e12}]] ps.\
            Each stands as a row of the pending list."
        set lines [lmap miss $misses {
            lassign $miss corner index instance figure where
            list $index $instance $corner [ps $figure] [launch_name $where]
        }]
        lappend text "" [fev::common::table {Stage Instance Corner {Figure (ps)} {Worst launch}} $lines {0 3}]
    } else {
        lappend text "Every switch is within the limit of [format %g [expr {$limit * 1e12}]] ps at\
            every corner."
    }
    set last [expr {$stage_count - 1}]
    set rising [lmap corner $corners {
        set skews [dict get [lindex [dict get $figures $corner] end] skews]
        format "%s ps at %s" [ps [expr {max(abs([dict get $skews straight_rise]),
            abs([dict get $skews crossed_rise]))}]] $corner
    }]
    lappend text "" "Note that the falling edges of stage $last reach T and B after the arbiter has\
        decided, so its falling skews also carry the difference between the arbiter's two\
        inputs in that state. Its rising skews, which decide the race, are at most\
        [join $rising { and }]."

    # Arbiter
    lappend text "" "## [incr section]. Arbiter" ""
    lassign [lindex [dict get $map cut] 0] - - top_net bottom_net
    lappend text "The arbiter's bias is the arrival difference d = t(T) - t(B) at which Q\
        changes. It is bisected on a cut netlist, $cut_netlist, of the arbiter, the last stage\
        nets ($top_net and $bottom_net) and both capture flops with their routed nets, driven\
        by two ramps at the last switch's output pins. An offset at the launch would add the\
        chain's own skew to the figure, so the offset is applied at T and B. Each ramp takes\
        the chain's own 20 % to 80 % input slew at the arbiter, from the straight rising\
        launch, stretched to a full swing. The bias is listed below against the\
        specification's limit of [format %g [expr {$bias_limit * 1e12}]] ps."
    set lines {}
    foreach corner $corners {
        set bias [dict get $biases $corner]
        set magnitude [expr {abs([dict get $bias bias])}]
        lappend lines [list $corner [format %.1f [expr {[dict get $bias ramp] * 1e12}]] \
            [ps [dict get $bias bias]] [ps $magnitude] [format %g [expr {$bias_limit * 1e12}]] \
            [expr {$magnitude > $bias_limit ? "over limit" : "within"}] \
            [format %.0f [dict get $bias trials]]]
    }
    lappend text "" [fev::common::table {Corner {Ramp (ps)} {Bias (ps)} {Magnitude (ps)} {Limit (ps)} \
        Verdict Trials} $lines {1 2 3 4 6}]
    lappend text "" "The arbiter's inputs in the chain runs are listed below. The difference at T\
        and B is the sum of the stage skews of a launch, and the decision is the arbiter's\
        output that is high when the falling edge reaches T."
    set lines {}
    foreach corner $corners {
        set run [dict get $arrivals $corner]
        foreach launch $launches {
            set times [dict get $run arrivals $launch]
            set difference [expr {[dict get $times arbiter t] - [dict get $times arbiter b]}]
            set delay [expr {[dict get $times arbiter t] - [dict get $times 0 it]}]
            set pattern [lindex [split $launch _] 0]
            lappend lines [list $corner [launch_name $launch] [ps $difference] \
                [format %.3f [expr {$delay * 1e9}]] \
                [expr {[string match *_rise $launch] ? [dict get $run decisions $pattern] : "-"}]]
        }
    }
    lappend text "" [fev::common::table {Corner Launch {t(T) - t(B) (ps)} {IT of stage 0 to T (ns)} \
        Decision} $lines {2 3}]

    # Checks
    lappend text "" "## [incr section]. Checks of the figures" ""
    dict with cross {}
    lappend text "A load of [format %g [expr {$plant_load * 1e18}]] aF was added to $plant_pin of\
        stage $plant_stage in a copy of the chain netlist and simulated again at $cross_corner\
        ([dict get $cross_run display]). The skew testbench, run by\
        `signoff sim signoff/fevrin.toml skew --corner $cross_corner`, gives a sensitivity of\
        [format %g $sensitivity] ps/aF at that corner, so that stage's skew must move by\
        [format %.3f [expr {$expected * 1e12}]] ps within [format %.0f [expr {$cross_tolerance * 100}]]\
        %, up for a straight launch and down for a crossed one. The changes are listed below in ps."
    set lines {}
    foreach launch $launches {
        lappend lines [list [launch_name $launch] [ps [dict get $before $launch]] \
            [ps [dict get $after $launch]] [ps [dict get $changes $launch]]]
    }
    lappend text "" [fev::common::table {Launch {Skew (ps)} {With the load (ps)} {Change (ps)}} $lines {1 2 3}]
    lappend text "" "The mean change, signed as the bench signs it, is [format %.3f [expr {$mean * 1e12}]]\
        ps, [format %.2f $ratio] times the expected change, and\
        [expr {$signs_hold ? "every launch moves the expected way" : "some launch moves the wrong way"}].\
        The cross-check [expr {$pass ? "passes" : "fails"}]."
    dict with bias_check {}
    lappend text "" "An offset of [format %g [expr {$offset * 1e12}]] ps was added to T's ramp in a\
        copy of the bias testbench at [dict get $bias_check_run corner]\
        ([dict get $bias_check_run display]). The bisected bias moved by\
        [format %.3f [expr {$change * 1e12}]] ps, against the expected\
        [format %.3f [expr {-$offset * 1e12}]] ps within [format %g $bias_tolerance] ps.\
        The bias check [expr {$pass ? "passes" : "fails"}]."

    # Grounded couplings
    lappend text "" "## [incr section]. Grounded couplings" ""
    lappend text "The couplings of the race nets that went to ground are listed below by the net\
        that they reach. A net of kind challenge, reset or rail is static during a race. A\
        net of kind race switches in the block but is not part of that netlist, and a net of\
        kind other is any other net, whose switching during a race is not simulated."
    set lines {}
    set static_total 0.0
    set static_nets {}
    foreach record [dict get $map grounded] {
        lassign $record which class net kind value touched
        if {$class eq "static"} {
            set static_total [expr {$static_total + $value}]
            if {$net ni $static_nets} {
                lappend static_nets $net
            }
            continue
        }
        lappend lines [list $which $net $kind [join $touched {, }] [attofarads $value]]
    }
    lappend text "" [fev::common::table {Netlist Net Kind {Coupled race nets} {C (aF)}} $lines {4}]
    lappend text "" "The challenge nets are held by ideal sources, so their own couplings\
        ([attofarads $static_total] aF to [llength $static_nets] nets) went to ground as well."

    # Runs
    lappend text "" "## [incr section]. Runs" ""
    lappend text "Each run worked in a folder of its own with one ngspice thread. The runs are\
        listed below."
    set lines {}
    foreach run $runs {
        lappend lines [list [dict get $run display] [dict get $run corner] \
            [dict get $run step] [format %.1f [expr {([dict get $run end] - [dict get $run start]) / 1e3}]]]
    }
    lappend text "" [fev::common::table {Run Corner {Step (ps)} {Time (s)}} $lines {2 3}]
    lappend text "" "make skew took [format %.0f $span] s from the start of its first run to the end\
        of its last, on a machine that gave it $cores cores."
    return "[join $text \n]\n"
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::skew::run_record {folder} {
    variable root
    set run [read_run $folder]
    dict set run display [fev::common::display_path $root [file normalize $folder]]
    return $run
}

# The largest change of a stage skew between two chain runs, such as one
# at half the other's step
proc fev::skew::compare {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/skew_report.tcl step MAP FIRST_ARRIVALS SECOND_ARRIVALS"
        exit 2
    }
    lassign $arguments map_path first_path second_path
    set map [fev::chain::read_map $map_path]
    set count [llength [dict get $map stage]]
    set first [read_arrivals $first_path $count]
    set second [read_arrivals $second_path $count]
    lassign [step_change $map $first $second] largest stage launch
    puts [format "Largest change of a skew from a %g ps step to a %g ps step: %.4f ps (stage %d, %s)" \
        [dict get $first step] [dict get $second step] [expr {$largest * 1e12}] $stage \
        [launch_name $launch]]
}

proc fev::skew::main {arguments} {
    variable generator
    variable root
    if {[lindex $arguments 0] eq "step"} {
        compare [lrange $arguments 1 end]
        return
    }
    if {[llength $arguments] != 6} {
        puts stderr "usage: tclsh checks/skew_report.tcl SKEW_DIR LIMITS OUTPUT_MD MISSES_TXT\
            CROSS_CORNER BIAS_CORNER"
        exit 2
    }
    lassign $arguments skew_dir limits_path output misses_path check_corner bias_corner
    set command "tclsh $generator [fev::common::display_command $root $arguments]"

    set map [fev::chain::read_map [file join $skew_dir netlist chain.map]]
    set stage_count [llength [dict get $map stage]]
    set limit [expr {[limit $limits_path skew_fev_pufsw_1] * 1e-12}]
    set bias_limit [expr {[limit $limits_path bias_fev_arb_1] * 1e-12}]
    if {[catch {fev::char::read_corners $limits_path} corners]} {
        fail [regsub {^char: } $corners ""]
    }
    set corners [dict keys $corners]
    foreach corner [list $check_corner $bias_corner] {
        if {$corner ni $corners} {
            fail "the check corner $corner is not a corner of $limits_path"
        }
    }

    # Chain and bias runs
    set runs {}
    set figures {}
    set arrivals {}
    set biases {}
    set displays {}
    set misses {}
    foreach corner $corners {
        set folder [file join $skew_dir $corner chain]
        set run [run_record $folder]
        lappend runs $run
        dict set displays $corner [dict get $run display]
        dict set arrivals $corner [read_arrivals [file join $folder arrivals.txt] $stage_count]
        lassign [figures $map [dict get $arrivals $corner] $limit] rows over
        dict set figures $corner $rows
        foreach miss $over {
            lappend misses [list $corner {*}$miss]
        }
        set folder [file join $skew_dir $corner bias]
        lappend runs [run_record $folder]
        dict set biases $corner [read_bias [file join $folder bias.txt]]
    }

    # Checks
    set folder [file join $skew_dir check chain]
    set cross_run [run_record $folder]
    lappend runs $cross_run
    foreach key {plant_stage plant_pin plant_af} {
        if {![dict exists $cross_run $key]} {
            fail "[dict get $cross_run display] records no $key"
        }
    }
    if {[dict get $cross_run corner] ne $check_corner} {
        fail "the planted chain run is at [dict get $cross_run corner], not at $check_corner"
    }
    set planted [read_arrivals [file join $folder arrivals.txt] $stage_count]
    set bench_folder [file join $skew_dir check bench]
    set bench_run [run_record $bench_folder]
    lappend runs $bench_run
    set sensitivity [read_sensitivity [file join $bench_folder skew.log] $check_corner]
    set plant_stage [dict get $cross_run plant_stage]
    set plant_pin [dict get $cross_run plant_pin]
    set plant_load [expr {[dict get $cross_run plant_af] * 1e-18}]
    set cross [cross_check [dict get $arrivals $check_corner arrivals] [dict get $planted arrivals] \
        $plant_stage $plant_pin $plant_load $sensitivity]
    dict set cross before [stage_skews [dict get $arrivals $check_corner arrivals] $plant_stage]
    dict set cross after [stage_skews [dict get $planted arrivals] $plant_stage]
    dict set cross plant_stage $plant_stage
    dict set cross plant_pin $plant_pin
    dict set cross plant_load $plant_load
    dict set cross sensitivity $sensitivity
    dict set cross cross_corner $check_corner

    set folder [file join $skew_dir check bias]
    set bias_check_run [run_record $folder]
    lappend runs $bias_check_run
    if {[dict get $bias_check_run corner] ne $bias_corner} {
        fail "the planted bias run is at [dict get $bias_check_run corner], not at $bias_corner"
    }
    set bias_check [bias_check [dict get $biases [dict get $bias_check_run corner]] \
        [read_bias [file join $folder bias.txt]]]

    # Time
    set starts [lmap run $runs {dict get $run start}]
    set ends [lmap run $runs {dict get $run end}]
    set span [expr {([tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]) / 1e3}]
    set cores [lsort -unique [lmap run $runs {
        expr {[dict exists $run cores] ? [dict get $run cores] : "an unknown number of"}}]]
    set cores [join $cores " and "]

    set chain_netlist [fev::common::display_path $root [file normalize [file join $skew_dir netlist chain.spice]]]
    set cut_netlist [fev::common::display_path $root [file normalize [file join $skew_dir netlist cut.spice]]]
    write $output [document [dict create command $command root $root map $map corners $corners \
        limit $limit bias_limit $bias_limit figures $figures arrivals $arrivals biases $biases \
        displays $displays misses $misses cross $cross cross_run $cross_run \
        bias_check $bias_check bias_check_run $bias_check_run runs $runs span $span cores $cores \
        chain_netlist $chain_netlist cut_netlist $cut_netlist]]

    # Printed list
    set lines [list "Switches over the [format %g [expr {$limit * 1e12}]] ps skew limit:"]
    foreach miss $misses {
        lassign $miss corner index instance figure where
        lappend lines [format "  stage %-3s %-18s %-13s %s ps (%s)" $index $instance $corner \
            [ps $figure] [launch_name $where]]
    }
    if {![llength $misses]} {
        lappend lines "  none"
    }
    write $misses_path "[join $lines \n]\n"
    puts "make skew took [format %.0f $span] s on a machine that gave it $cores cores"

    set failed {}
    if {![dict get $cross pass]} {
        lappend failed "the cross-check (ratio [format %.2f [dict get $cross ratio]])"
    }
    if {![dict get $bias_check pass]} {
        lappend failed "the bias check (moved [ps [dict get $bias_check change]] ps)"
    }
    if {[llength $failed]} {
        fail "[join $failed { and }] failed, see $output"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run skew_report {FEV SKEW} fev::skew::main $argv
}
