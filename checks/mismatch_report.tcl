#------------------------------------------------------------------------------
# mismatch_report.tcl  Uniformity, distance and offsets of the chain
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] mismatch_run.tcl]

namespace eval fev::mismatch {
    variable report_generator checks/mismatch_report.tcl

    # Model check: the decision must match, and the arrival difference lie
    # within this fraction or this many s of the simulated one
    variable model_fraction 0.10
    variable model_floor    1.0e-12

    # Hand check: each instance's spread within this fraction of
    # sqrt(stages) times the per-stage sigma
    variable spread_tolerance 0.30

    # Draws of two runs agree to this fraction, the print's last digits
    variable draw_tolerance 1e-12

    # A stage's dependence on its arriving difference is fitted where that
    # difference moved by at least this many s
    variable slope_floor 1.0e-12
}

#------------------------------------------------------------------------------
# Result files
#------------------------------------------------------------------------------

# Stage pins of a chain run's probes, by pattern label
proc fev::mismatch::read_chain {path labels stages} {
    set values [read_records $path]
    set supply [fev::skew::value $values supply $path]
    set result [dict create draws {} supply $supply]
    set probes {}
    for {set index 0} {$index < $stages} {incr index} {
        foreach pin {it ib ot ob} {
            lappend probes [format s%02d_%s $index $pin]
        }
    }
    lappend probes arb_t arb_b
    foreach label $labels {
        foreach probe $probes {
            set time [fev::skew::value $values arrival_${label}_$probe $path]
            if {$time <= 0} {
                fail "$path: $probe has no rising crossing in the $label launch"
            }
            dict set result arrivals $label $probe $time
        }
        set q [fev::skew::value $values level_${label}_q $path]
        set qn [fev::skew::value $values level_${label}_qn $path]
        dict set result decisions $label [expr {$q > 0.5 * $supply && $qn < 0.5 * $supply ? 1
            : $qn > 0.5 * $supply && $q < 0.5 * $supply ? 0 : "none"}]
    }
    dict for {name value} $values {
        if {[string match draw_* $name]} {
            dict set result draws $name $value
        } elseif {[regexp {^arrival_([a-z0-9]+)_} $name -> label] && $label ni $labels} {
            fail "$path holds $name, which belongs to no launch of the run"
        }
    }
    if {![dict size [dict get $result draws]]} {
        fail "$path holds no draw"
    }
    return $result
}

# Largest relative difference between two runs' draws; both must name the
# same devices
proc fev::mismatch::compare_draws {first second what} {
    set names [lsort [dict keys $first]]
    if {$names ne [lsort [dict keys $second]]} {
        fail "$what name different devices"
    }
    set largest 0.0
    foreach name $names {
        set a [dict get $first $name]
        set b [dict get $second $name]
        set scale [expr {max(abs($a), abs($b))}]
        if {$scale > 0} {
            set largest [expr {max($largest, abs($a - $b) / $scale)}]
        }
    }
    return $largest
}

# A stage's difference in s, T path's delay minus B path's, from its own
# input pins to the next stage's (the last stage to its own outputs)
proc fev::mismatch::stage_difference {times index stages crossed} {
    set top [dict get $times [format s%02d_it $index]]
    set bottom [dict get $times [format s%02d_ib $index]]
    if {$index < $stages - 1} {
        set next_top [dict get $times [format s%02d_it [expr {$index + 1}]]]
        set next_bottom [dict get $times [format s%02d_ib [expr {$index + 1}]]]
    } else {
        set next_top [dict get $times [format s%02d_ot $index]]
        set next_bottom [dict get $times [format s%02d_ob $index]]
    }
    if {$crossed} {
        return [expr {($next_bottom - $top) - ($next_top - $bottom)}]
    }
    expr {($next_top - $top) - ($next_bottom - $bottom)}
}

# t(IT) - t(IB) arriving at a stage
proc fev::mismatch::arriving {times index} {
    expr {[dict get $times [format s%02d_it $index]] - [dict get $times [format s%02d_ib $index]]}
}

# Each stage's straight and crossed difference in s, and the launch split
proc fev::mismatch::differences {arrivals stages} {
    set result [dict create straight {} crossed {} split 0.0]
    foreach label {straight crossed} {
        set times [dict get $arrivals $label]
        for {set index 0} {$index < $stages} {incr index} {
            dict lappend result $label [stage_difference $times $index $stages [expr {$label eq "crossed"}]]
        }
        dict set result split [expr {[dict get $result split] + 0.5 * [arriving $times 0]}]
    }
    return $result
}

# Pairs of a stage's difference in a fully simulated challenge and in the
# study launch of the same path, as {kind change_arriving change_difference}
proc fev::mismatch::dependence {study times challenge stages} {
    set pairs {}
    for {set index 0} {$index < $stages} {incr index} {
        set crossed [expr {($challenge >> $index) & 1}]
        set label [expr {$crossed ? "crossed" : "straight"}]
        set reference [dict get $study $label]
        lappend pairs [list $label \
            [expr {[arriving $times $index] - [arriving $reference $index]}] \
            [expr {[stage_difference $times $index $stages $crossed]
                - [stage_difference $reference $index $stages $crossed]}]]
    }
    return $pairs
}

# Least-squares slope through the origin of each kind's pairs whose
# arriving difference moved by at least the floor
proc fev::mismatch::slopes {pairs floor} {
    set result {}
    foreach kind {straight crossed} {
        set products 0.0
        set squares 0.0
        set count 0
        foreach pair $pairs {
            lassign $pair label moved changed
            if {$label eq $kind && abs($moved) >= $floor} {
                set products [expr {$products + $moved * $changed}]
                set squares [expr {$squares + $moved ** 2}]
                incr count
            }
        }
        dict set result $kind [list $count [expr {$count ? $products / $squares : 0.0}]]
    }
    return $result
}

# One instance: its chain run's differences, its bisected offset and the
# draws of both runs, which must agree
proc fev::mismatch::read_instance {folder seed stages} {
    variable draw_tolerance
    set chain [read_chain [file join $folder chain chain.txt] {straight crossed} $stages]
    set bias [fev::skew::read_bias [file join $folder bias bias.txt]]
    set draws [read_draws [file join $folder bias draws.txt]]
    set drift [compare_draws [dict get $chain draws] $draws "the chain and bias runs of seed $seed"]
    if {$drift > $draw_tolerance} {
        fail "the bias run of seed $seed did not carry its chain run's draws (relative difference $drift)"
    }
    set instance [differences [dict get $chain arrivals] $stages]
    dict set instance arrivals [dict get $chain arrivals]
    dict set instance seed $seed
    dict set instance offset [dict get $bias bias]
    dict set instance draws [dict get $chain draws]
    dict set instance drift $drift
    return $instance
}

# Every seed's instance; a missing seed fails
proc fev::mismatch::population {folder seeds stages} {
    if {![llength $seeds]} {
        fail "no seed is given"
    }
    set instances {}
    foreach seed $seeds {
        set path [file join $folder seed_$seed]
        if {![file isdirectory $path]} {
            fail "seed $seed has no run folder $path"
        }
        lappend instances [read_instance $path $seed $stages]
    }
    return $instances
}

#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------

# t(T) - t(B) at the last stage's outputs for a challenge, by the additive
# model: a straight stage adds its difference, a crossed one swaps the two
# paths and adds its own.
proc fev::mismatch::arrival_difference {instance challenge} {
    set difference [dict get $instance split]
    set index 0
    foreach straight [dict get $instance straight] crossed [dict get $instance crossed] {
        if {($challenge >> $index) & 1} {
            set difference [expr {-$difference - $crossed}]
        } else {
            set difference [expr {$difference + $straight}]
        }
        incr index
    }
    return $difference
}

# The arbiter sets Q (response 1) when T leads by more than its offset
proc fev::mismatch::margin {instance challenge} {
    expr {[arrival_difference $instance $challenge] - [dict get $instance offset]}
}

proc fev::mismatch::response {margin} {
    expr {$margin < 0 ? 1 : 0}
}

proc fev::mismatch::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# Standard deviation, of a sample (n - 1) or of the whole set
proc fev::mismatch::deviation {values {sample 1}} {
    set count [llength $values]
    if {$count < 1 + $sample} {
        fail "a deviation needs more than $sample values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ($count - $sample))}
}

# Responses, uniformity and spread of every instance, and the distance of
# every pair of instances
proc fev::mismatch::statistics {instances challenges} {
    set rows {}
    foreach instance $instances {
        set margins [lmap challenge $challenges {margin $instance $challenge}]
        set responses [lmap margin $margins {response $margin}]
        lappend rows [dict create seed [dict get $instance seed] margins $margins \
            responses $responses ones [tcl::mathop::+ 0 {*}$responses] \
            uniformity [mean $responses] spread [deviation $margins 0]]
    }
    set distances {}
    set count [llength $rows]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set differ 0
            foreach a [dict get [lindex $rows $first] responses] b [dict get [lindex $rows $second] responses] {
                incr differ [expr {$a != $b}]
            }
            lappend distances [list [dict get [lindex $rows $first] seed] \
                [dict get [lindex $rows $second] seed] [expr {double($differ) / [llength $challenges]}]]
        }
    }
    set result [dict create rows $rows distances $distances \
        uniformity [mean [lmap row $rows {dict get $row uniformity}]]]
    if {[llength $distances]} {
        set values [lmap entry $distances {lindex $entry 2}]
        dict set result distance [mean $values]
        dict set result distance_low [tcl::mathfunc::min {*}$values]
        dict set result distance_high [tcl::mathfunc::max {*}$values]
    }
    return $result
}

# Per-stage sigma of one difference over the population, pooled over the
# stages, with each stage's mean
proc fev::mismatch::stage_sigma {instances key} {
    set stages [llength [dict get [lindex $instances 0] $key]]
    set means {}
    set sigmas {}
    set sum 0.0
    for {set index 0} {$index < $stages} {incr index} {
        set values [lmap instance $instances {lindex [dict get $instance $key] $index}]
        set sigma [deviation $values]
        lappend means [mean $values]
        lappend sigmas $sigma
        set sum [expr {$sum + $sigma ** 2}]
    }
    dict create means $means sigmas $sigmas pooled [expr {sqrt($sum / $stages)}]
}

# Each instance's spread over the challenges against sqrt(stages) times
# the per-stage sigma of both differences
proc fev::mismatch::hand_check {statistics sigma stages} {
    variable spread_tolerance
    set expected [expr {sqrt($stages) * $sigma}]
    set rows {}
    foreach row [dict get $statistics rows] {
        set ratio [expr {[dict get $row spread] / $expected}]
        lappend rows [dict create seed [dict get $row seed] spread [dict get $row spread] \
            expected $expected ratio $ratio pass [expr {abs($ratio - 1) <= $spread_tolerance}]]
    }
    return $rows
}

# The spread that an instance's own differences give over uniform random
# challenges, from the first two moments carried through the stages
proc fev::mismatch::own_spread {instance} {
    set first [dict get $instance split]
    set second [expr {$first ** 2}]
    foreach straight [dict get $instance straight] crossed [dict get $instance crossed] {
        set second [expr {$second + ($straight + $crossed) * $first + 0.5 * ($straight ** 2 + $crossed ** 2)}]
        set first [expr {0.5 * ($straight - $crossed)}]
    }
    expr {sqrt(max($second - $first ** 2, 0.0))}
}

# A fully simulated challenge against the model
proc fev::mismatch::model_check {instance challenge simulated decision} {
    variable model_fraction
    variable model_floor
    set modelled [arrival_difference $instance $challenge]
    set predicted [response [expr {$modelled - [dict get $instance offset]}]]
    set bound [expr {max($model_fraction * abs($simulated), $model_floor)}]
    set error [expr {$modelled - $simulated}]
    dict create challenge $challenge modelled $modelled simulated $simulated error $error \
        bound $bound predicted $predicted decision $decision \
        pass [expr {$decision eq $predicted && abs($error) <= $bound}]
}

# The challenge whose expected uniformity lies furthest from one half;
# the first of equals
proc fev::mismatch::worst_challenge {challenges margins spread} {
    set worst ""
    set largest -1
    foreach challenge $challenges margin $margins {
        set expected [normal [expr {-$margin / $spread}]]
        if {abs($expected - 0.5) > $largest} {
            set largest [expr {abs($expected - 0.5)}]
            set worst [list $challenge $margin $expected]
        }
    }
    return $worst
}

# Normal distribution function, from the complementary error function of
# Abramowitz and Stegun 7.1.26 (error below 1.5e-7)
proc fev::mismatch::normal {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    set tail [expr {0.5 * $poly * exp(-$z * $z)}]
    expr {$x >= 0 ? 1.0 - $tail : $tail}
}

#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

# Trials of a noise run as {offset set}, each resolved by its end
proc fev::mismatch::read_noise {path} {
    variable latch_nodes
    set values [read_records $path]
    set supply [fev::skew::value $values supply $path]
    set result [dict create trials {} conductances {} gains {}]
    foreach node $latch_nodes {
        dict lappend result conductances [fev::skew::value $values conductance_$node $path]
        dict lappend result gains [fev::skew::value $values gain_$node $path]
    }
    set index 0
    while {[dict exists $values step_$index]} {
        set difference [fev::skew::value $values q_$index $path]
        if {[fev::skew::value $values end_$index $path] < 1 - 1e-9} {
            fail "$path: trial $index stopped before its end"
        }
        if {abs($difference) < 0.5 * $supply} {
            fail "$path: trial $index left Q and QN unresolved"
        }
        dict lappend result trials [list [expr {[dict get $values step_$index] * 1e-12}] \
            [expr {$difference > 0}]]
        incr index
    }
    if {!$index} {
        fail "$path holds no trial"
    }
    return $result
}

# Centre and spread in s of P(Q) = normal((centre - offset) / spread) that
# make the trials likeliest, searched on a grid. A spread at either end of
# the grid is not resolved by the trials and fails.
proc fev::mismatch::noise_fit {trials} {
    set offsets [lsort -real -unique [lmap trial $trials {lindex $trial 0}]]
    set low [lindex $offsets 0]
    set high [lindex $offsets end]
    set steps [lmap a [lrange $offsets 0 end-1] b [lrange $offsets 1 end] {expr {$b - $a}}]
    if {![llength $steps]} {
        fail "the noise trials hold one offset only"
    }
    set finest [tcl::mathfunc::min {*}$steps]
    set best ""
    set spreads {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend spreads [expr {$finest * 0.1 * (20.0 * ($high - $low) / $finest) ** ($index / 100.0)}]
    }
    for {set index 0} {$index <= 200} {incr index} {
        set centre [expr {$low + ($high - $low) * $index / 200.0}]
        foreach spread $spreads {
            set likelihood 0.0
            foreach trial $trials {
                lassign $trial offset set
                set p [normal [expr {($centre - $offset) / $spread}]]
                set p [expr {min(max($set ? $p : 1 - $p, 1e-300), 1.0)}]
                set likelihood [expr {$likelihood + log($p)}]
            }
            if {$best eq "" || $likelihood > [lindex $best 0]} {
                set best [list $likelihood $centre $spread]
            }
        }
    }
    lassign $best - centre spread
    if {$spread <= [lindex $spreads 0] || $spread >= [lindex $spreads end]} {
        fail "the noise trials do not resolve the arbiter's spread (fit at [format %.4g \
            [expr {$spread * 1e12}]] ps, the end of the search)"
    }
    dict create centre $centre spread $spread
}

# Share of each instance's challenges whose margin is below the spread
proc fev::mismatch::flip_shares {statistics spread} {
    lmap row [dict get $statistics rows] {
        set close 0
        foreach margin [dict get $row margins] {
            incr close [expr {abs($margin) < $spread}]
        }
        expr {double($close) / [llength [dict get $row margins]]}
    }
}

#------------------------------------------------------------------------------
# Fragment
#------------------------------------------------------------------------------

# A fragment's banner and its sections, numbered on from a count
proc fev::mismatch::fragment {path count} {
    set text [fev::chain::read_file $path "report fragment"]
    set lines [split [string trimright $text] \n]
    if {![regexp {^Generated by (\S+) from `([^`]+)`\.$} [lindex $lines 0] -> generator command]} {
        fail "$path does not begin with a line 'Generated by GENERATOR from `COMMAND`.'"
    }
    if {[lindex $lines 1] ne "" || ![string match "## *" [lindex $lines 2]]} {
        fail "$path must hold a blank line and then its first section after its banner"
    }
    set body {}
    foreach line [lrange $lines 2 end] {
        if {[string match "## *" $line]} {
            set title [string range $line 3 end]
            if {[regexp {^[0-9]+\.} $title]} {
                fail "$path numbers its own section '$title'"
            }
            set line "## [incr count]. $title"
        } elseif {[string match "# *" $line]} {
            fail "$path holds a title line '$line'"
        }
        lappend body $line
    }
    dict create generator $generator command $command lines $body count $count
}

#------------------------------------------------------------------------------
# Markdown
#------------------------------------------------------------------------------

proc fev::mismatch::ps {value {digits 3}} {
    format %.${digits}f [expr {$value * 1e12}]
}

proc fev::mismatch::percent {value {digits 1}} {
    format %.${digits}f [expr {$value * 100.0}]
}

proc fev::mismatch::document {context} {
    variable report_generator
    variable model_fraction
    variable model_floor
    variable spread_tolerance
    variable sample_ps
    variable noise_repeat
    variable noise_length
    variable challenge_count
    dict with context {}

    set stage_count [llength [dict get [lindex $instances 0] straight]]
    set banner "Generated by $report_generator from `$command` at [fev::common::commit $root]"
    if {$fragment ne ""} {
        append banner ", with sections [expr {$own_count + 1}] to [dict get $fragment count] from\
            $fragment_path, generated by [dict get $fragment generator] from\
            `[dict get $fragment command]`"
    }
    set text [list "$banner. Do not edit." "" "# fev_shuttle arbiter chain mismatch" ""]
    set seed_list [lmap instance $instances {dict get $instance seed}]
    lappend text "Each instance of the population is the routed chain of the in-block skew study\
        ($chain_netlist, $stage_count fev_pufsw_1 switches into fev_arb_1 and its two capture\
        flops, with the block's routing parasitics) at $corner, simulated with the kit's\
        [dict get $corner_record process] section, in which every g5v0d10v5 device draws its\
        own threshold shift. Instance N is drawn from ngspice's seed N (`.option seed=N`), for\
        the seeds [lindex $seed_list 0] to [lindex $seed_list end]. One ngspice start of each\
        instance launches a rising edge with every stage straight and then with every stage\
        crossed, which gives each stage's straight and crossed difference of the T path's delay\
        minus the B path's, from its own input pins to the next stage's (the last stage to its\
        own outputs)."
    lappend text "" "The arbiter's offset of each instance is bisected on the cut netlist\
        ($cut_netlist) as in the skew study, with ramps at the last stage's outputs. ngspice\
        draws mismatch in netlist order, so the cut netlist would draw other values than the\
        chain. Every device of the cut is therefore given the threshold shift that the same\
        device drew in the instance's chain run, and the bias run prints the values back for\
        the report to compare."
    lappend text "" "The additive model gives t(T) - t(B) at the last stage's outputs for any\
        challenge. A straight stage adds its straight difference, and a crossed stage swaps\
        the paths and adds its crossed difference, d(k+1) = -d(k) - x(k). The response is 1\
        (Q set) when that difference lies below the arbiter's offset. The $challenge_count\
        fixed challenges are the reset challenge ffff (every stage crossed), the coherent\
        challenges 0000 (every stage straight) and 8000 (every stage straight but the last),\
        and then distinct values of a 32-bit xorshift. Bit k of a challenge is C of stage k."

    # Uniformity and distance
    set section 0
    lappend text "" "## [incr section]. Uniformity and inter-instance distance" ""
    lappend text "Each instance's responses to the $challenge_count challenges are listed below.\
        The spread is the standard deviation of the modelled difference (t(T) - t(B) less the\
        offset) over the challenges, and the flip estimate is section 7's."
    set lines {}
    foreach row [dict get $statistics rows] instance $instances share $flips {
        lappend lines [list [dict get $row seed] [ps [dict get $instance offset]] \
            [dict get $row ones] [percent [dict get $row uniformity]] \
            [ps [dict get $row spread] 2] [percent $share 2]]
    }
    lappend text "" [fev::common::table {Seed {Offset (ps)} {Ones} {Uniformity (%)} {Spread (ps)} \
        {Flip estimate (%)}} $lines {0 1 2 3 4 5}]
    set pairs [llength [dict get $statistics distances]]
    lappend text "" "The population's uniformity is [percent [dict get $statistics uniformity] 2] %\
        against the ideal 50 %. The mean inter-instance Hamming distance over all $pairs pairs\
        is [percent [dict get $statistics distance] 2] % against the ideal 50 %, with pairs\
        from [percent [dict get $statistics distance_low]] % to\
        [percent [dict get $statistics distance_high]] %. With [llength $instances] instances a\
        single challenge's observed uniformity is too coarse to judge, so section 6 gives the\
        expected uniformity of every challenge from the nominal layout."

    # Stage differences
    lappend text "" "## [incr section]. Stage differences" ""
    lappend text "The mean and sigma of each stage's differences over the population are listed\
        below in ps."
    set lines {}
    for {set index 0} {$index < $stage_count} {incr index} {
        lappend lines [list $index [ps [lindex [dict get $straight means] $index]] \
            [ps [lindex [dict get $straight sigmas] $index]] [ps [lindex [dict get $crossed means] $index]] \
            [ps [lindex [dict get $crossed sigmas] $index]]]
    }
    lappend text "" [fev::common::table {Stage {Straight mean} {Straight sigma} {Crossed mean} \
        {Crossed sigma}} $lines {0 1 2 3 4}]
    lappend text "" "Pooled over the stages, the per-stage sigma is [ps [dict get $straight pooled]] ps\
        for the straight difference and [ps [dict get $crossed pooled]] ps for the crossed one, and\
        [ps $sigma] ps for both. The launch net's split into IT and IB of stage 0 has a sigma of\
        [ps $split_sigma] ps."

    # Offset
    lappend text "" "## [incr section]. Arbiter offset" ""
    lappend text "The bisected offset (section 1) has a mean of [ps $offset_mean] ps and a sigma of\
        [ps $offset_sigma] ps over the population, against [ps $nominal_bias] ps for the nominal\
        layout. Every bias run carried its chain run's draws on all\
        [dict size [dict get [lindex $instances 0] draws]] devices of the cut, to a relative\
        difference of [format %.1e $largest_drift] at most, which is the print's rounding. Over\
        the population, the arbiter's nfets drew threshold shifts with a spread of\
        [format %.2f [dict get $draw_ratios nfet]] times the kit's sigma for their size, and its\
        pfets [format %.2f [dict get $draw_ratios pfet]] times."

    # Model check
    lappend text "" "## [incr section]. Second simulation of the model" ""
    lappend text "Two challenges of each of [llength $checks] instances were simulated in full\
        in an ngspice start of their own with the instance's seed, and compared with the\
        model below. The decision must match the model's response, and the difference at\
        the last stage's outputs must lie within [format %.0f [expr {$model_fraction * 100}]] %\
        or [format %g [expr {$model_floor * 1e12}]] ps of the simulated one."
    set lines {}
    set misses 0
    foreach check $checks {
        dict with check {}
        foreach result $results {
            dict with result {}
            lappend lines [list $seed [hex $challenge] [ps $modelled] [ps $simulated] [ps $error] \
                [ps $bound] $predicted $decision [expr {$pass ? "pass" : "miss"}]]
            incr misses [expr {!$pass}]
        }
    }
    lappend text "" [fev::common::table {Seed Challenge {Model (ps)} {Simulated (ps)} {Error (ps)} \
        {Bound (ps)} {Model response} Decision Verdict} $lines {0 2 3 4 5}]
    lappend text "" "[expr {$misses ? "$misses of [llength $lines] challenges miss" : "Every\
        challenge agrees"}]. Each check run drew the same threshold shifts as its seed's chain run,\
        to a relative difference of [format %.1e $check_drift] at most."
    lappend text "" "The additive model takes each stage's difference to be the same whatever\
        difference arrives at the stage. The check runs give every stage's difference again at\
        another arriving difference than the study launch of the same path. The slope of the\
        change of a stage's difference over the change of its arriving difference is listed\
        below for the stages whose arriving difference moved by\
        [format %g [expr {$slope_floor * 1e12}]] ps or more. The additive model needs a slope\
        of zero."
    set lines {}
    foreach kind {straight crossed} {
        lassign [dict get $slopes $kind] count slope
        lappend lines [list $kind $count [format %.3f $slope]]
    }
    lappend text "" [fev::common::table {Path Stages {Slope (ps/ps)}} $lines {1 2}]

    # Hand check
    lappend text "" "## [incr section]. Hand check of the spread" ""
    lappend text "For random challenges the additive model sums $stage_count stage differences of\
        random sign, so each instance's spread should lie near sqrt($stage_count) times the\
        per-stage sigma of both differences, [ps $expected_spread 2] ps. Each instance's spread\
        must lie within [format %.0f [expr {$spread_tolerance * 100}]] % of it. The instance's own\
        differences predict the spread exactly for uniform random challenges, and that prediction is\
        listed beside it as a check of the model's arithmetic and of the challenge set."
    set lines {}
    set hand_misses 0
    foreach row $hand instance $instances {
        lappend lines [list [dict get $row seed] [ps [dict get $row spread] 2] \
            [ps [own_spread $instance] 2] [format %.2f [dict get $row ratio]] \
            [expr {[dict get $row pass] ? "pass" : "miss"}]]
        incr hand_misses [expr {![dict get $row pass]}]
    }
    lappend text "" [fev::common::table {Seed {Spread (ps)} {Own prediction (ps)} Ratio Verdict} \
        $lines {0 1 2 3}]
    lappend text "" [expr {$hand_misses ? "$hand_misses instances miss the hand check."
        : "Every instance passes the hand check."}]

    # Nominal layout
    lappend text "" "## [incr section]. Nominal layout" ""
    lappend text "The arbiter's nominal-layout bias with its capture loads is [ps $nominal_bias] ps\
        at $corner, from the bisection of the in-block skew report (section 4, $nominal_bias_run).\
        The nominal chain's stage differences come from that report's chain run at the same\
        corner ($nominal_chain_run), every device without mismatch. Each challenge's expected\
        uniformity is the normal distribution function of minus its nominal difference (t(T)\
        - t(B) less the bias) over the population spread of that difference, [ps $population_spread 2]\
        ps (the sigma over the instances, pooled over the challenges). The fixed challenges and\
        the worst one are listed below, and section 9 lists every challenge."
    set lines {}
    foreach {name challenge} [list reset 0xffff "all straight" 0x0000 "all straight but the last" 0x8000] {
        set index [lsearch -exact $challenges [expr {$challenge}]]
        set margin [lindex $nominal_margins $index]
        lappend lines [list [hex $challenge] $name [ps $margin] \
            [percent [normal [expr {-$margin / $population_spread}]]]]
    }
    lassign $worst challenge margin expected
    lappend lines [list [hex $challenge] worst [ps $margin] [percent $expected]]
    lappend text "" [fev::common::table {Challenge Name {Nominal difference (ps)} \
        {Expected uniformity (%)}} $lines {2 3}]
    lappend text "" "The worst challenge, [hex $challenge], is expected to read 1 in\
        [percent $expected] % of chips."

    # Noise
    lappend text "" "## [incr section]. Flip-rate estimate" ""
    lassign [dict get $noise conductances] first_conductance second_conductance
    lappend text "The arbiter's noise-referred spread was measured on the instance of seed\
        $noise_seed ($noise_run) with the cut netlist and that instance's draws. Each latch node\
        carries a white current noise of density 4kTG from a `trrandom` source, which repeats\
        with the seed, held for $sample_ps ps per sample. G is the node's conductance at the idle\
        state ([format %.1f [expr {$first_conductance * 1e6}]] uS and\
        [format %.1f [expr {$second_conductance * 1e6}]] uS), which gives each node its kT/C of\
        noise. The ramps were set [llength $noise_offsets] offsets from the bisected bias, each\
        $noise_repeat times, and every trial ran for $noise_length ns. The count of trials that set\
        Q is listed below."
    set lines {}
    foreach offset $noise_offsets {
        set count 0
        set total 0
        foreach trial [dict get $noise trials] {
            if {abs([lindex $trial 0] - $offset) < 1e-18} {
                incr count [lindex $trial 1]
                incr total
            }
        }
        lappend lines [list [format %+.3f [expr {$offset * 1e12}]] "$count of $total"]
    }
    lappend text "" [fev::common::table {{Offset from the bias (ps)} {Q set}} $lines {0}]
    lappend text "" "The likeliest normal spread is [ps [dict get $fit spread]] ps, centred\
        [ps [dict get $fit centre]] ps from the bisected bias. A challenge whose modelled\
        difference is below this spread is taken to flip on some reads, which estimates the\
        intra-instance distance at [percent $flip_mean 2] % of the challenges on average (section 1\
        gives each instance). This is an estimate: the noise model is a simple one, and\
        [llength [dict get $noise trials]] trials fix the spread to within tens of percent."

    # Runs
    lappend text "" "## [incr section]. Runs" ""
    lappend text "Each run worked in a folder of its own with one ngspice thread. The chain runs\
        use a [dict get [lindex $runs 0] step] ps step. The runs are listed below."
    set lines {}
    foreach run $runs {
        lappend lines [list [dict get $run display] [dict get $run kind] [dict get $run step] \
            [format %.1f [expr {([dict get $run end] - [dict get $run start]) / 1e3}]]]
    }
    lappend text "" [fev::common::table {Run Kind {Step (ps)} {Time (s)}} $lines {2 3}]
    lappend text "" "The runs took [format %.0f $span] s from the start of the first to the end of\
        the last, on $cores cores."

    # Challenges
    lappend text "" "## [incr section]. Challenges" ""
    lappend text "Every challenge is listed below with its nominal difference, its expected\
        uniformity and the count of instances that read 1."
    set lines {}
    set index 0
    foreach challenge $challenges margin $nominal_margins {
        set ones 0
        foreach row [dict get $statistics rows] {
            incr ones [lindex [dict get $row responses] $index]
        }
        lappend lines [list $index [hex $challenge] [ps $margin] \
            [percent [normal [expr {-$margin / $population_spread}]]] $ones]
        incr index
    }
    lappend text "" [fev::common::table [list Index Challenge {Nominal difference (ps)} \
        {Expected uniformity (%)} "Ones of [llength $instances]"] $lines {0 2 3 4}]

    if {$fragment ne ""} {
        lappend text "" {*}[dict get $fragment lines]
    }
    return "[join $text \n]\n"
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

# Spread of each kind of device's draws over the population against the
# kit's sigma for its size
proc fev::mismatch::draw_ratios {instances map} {
    set sizes {}
    foreach cell [dict get $map cell] {
        lassign $cell name path
        if {$name ne "fev_arb_1"} {
            continue
        }
        foreach line [split [fev::chain::read_file $path "netlist of $name"] \n] {
            if {[regexp -nocase {^(x\S+)\s.*sky130_fd_pr__([np])fet_g5v0d10v5\s.*\mw=(\S+).*\ml=(\S+)} \
                    $line -> device kind width length]} {
                dict set sizes [string tolower $device] [list ${kind}fet $width $length]
            }
        }
    }
    set arbiter [fev::chain::spice_node [lindex [dict get $map arbiter] 0 0]]
    set kit {nfet 8.2e-3 pfet 12.0e-3}
    set sums {nfet 0.0 pfet 0.0}
    set counts {nfet 0 pfet 0}
    dict for {device size} $sizes {
        lassign $size kind width length
        set values [lmap instance $instances {dict get $instance draws draw_${arbiter}_$device}]
        set ratio [expr {[deviation $values] / ([dict get $kit $kind] / sqrt($width * $length))}]
        dict set sums $kind [expr {[dict get $sums $kind] + $ratio ** 2}]
        dict incr counts $kind
    }
    set result {}
    foreach kind {nfet pfet} {
        if {![dict get $counts $kind]} {
            fail "the arbiter's netlist holds no $kind"
        }
        dict set result $kind [expr {sqrt([dict get $sums $kind] / [dict get $counts $kind])}]
    }
    return $result
}

# The largest change of a stage difference, or of the bisected offset,
# between two runs of one instance at different steps
proc fev::mismatch::compare {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/mismatch_report.tcl step STAGES FIRST_RUN SECOND_RUN"
        exit 2
    }
    lassign $arguments stages first second
    if {[file isfile [file join $first bias.txt]]} {
        set before [dict get [fev::skew::read_bias [file join $first bias.txt]] bias]
        set after [dict get [fev::skew::read_bias [file join $second bias.txt]] bias]
        puts [format "Change of the offset from %s to %s: %.4f ps" $first $second \
            [expr {($after - $before) * 1e12}]]
        return
    }
    set runs {}
    foreach folder [list $first $second] {
        lappend runs [differences [dict get [read_chain [file join $folder chain.txt] {straight crossed} \
            $stages] arrivals] $stages]
    }
    set largest 0.0
    set where ""
    foreach key {straight crossed} {
        foreach a [dict get [lindex $runs 0] $key] b [dict get [lindex $runs 1] $key] {
            if {abs($b - $a) > $largest} {
                set largest [expr {abs($b - $a)}]
                set where $key
            }
        }
    }
    puts [format "Largest change of a stage difference from %s to %s: %.4f ps (%s)" $first $second \
        [expr {$largest * 1e12}] $where]
}

proc fev::mismatch::main {arguments} {
    variable report_generator
    if {[lindex $arguments 0] eq "step"} {
        compare [lrange $arguments 1 end]
        return
    }
    variable latch_nodes
    variable noise_steps
    variable slope_floor
    variable root
    if {[llength $arguments] ni {8 9}} {
        puts stderr "usage: tclsh checks/mismatch_report.tcl MISMATCH_DIR SKEW_DIR CORNER SEEDS CHECKS\
            NOISE_SEED OUTPUT_MD TIME_TXT \[FRAGMENT_MD\]"
        exit 2
    }
    lassign $arguments folder skew_dir corner seeds check_list noise_seed output time_path fragment_path
    set command "tclsh $report_generator [fev::common::display_command $root $arguments]"
    set map [fev::chain::read_map [file join $skew_dir netlist chain.map]]
    set stages [llength [dict get $map stage]]
    set challenges [challenges]

    # Population and its statistics
    set instances [population $folder $seeds $stages]
    set statistics [statistics $instances $challenges]
    set straight [stage_sigma $instances straight]
    set crossed [stage_sigma $instances crossed]
    set sigma [expr {sqrt(([dict get $straight pooled] ** 2 + [dict get $crossed pooled] ** 2) / 2)}]
    set offsets [lmap instance $instances {dict get $instance offset}]
    set hand [hand_check $statistics $sigma $stages]

    # Population spread of each challenge's margin, pooled
    set sum 0.0
    set index 0
    foreach challenge $challenges {
        set margins [lmap row [dict get $statistics rows] {lindex [dict get $row margins] $index}]
        set sum [expr {$sum + [deviation $margins] ** 2}]
        incr index
    }
    set population_spread [expr {sqrt($sum / [llength $challenges])}]

    # Runs
    set runs {}
    foreach seed $seeds {
        foreach kind {chain bias} {
            lappend runs [fev::skew::run_record [file join $folder seed_$seed $kind]]
        }
    }

    # Second simulation of the model
    set checks {}
    set pairs {}
    set check_drift 0.0
    foreach entry $check_list {
        if {![regexp {^([0-9]+):([0-9]+(?:,[0-9]+)*)$} $entry -> seed indices]} {
            fail "the check '$entry' is not SEED:INDEX,INDEX"
        }
        set position [lsearch -exact $seeds $seed]
        if {$position < 0} {
            fail "the check of seed $seed names no seed of the population"
        }
        set instance [lindex $instances $position]
        set check_folder [file join $folder seed_$seed check]
        lappend runs [fev::skew::run_record $check_folder]
        set labels {}
        set values {}
        foreach index [split $indices ,] {
            if {$index >= [llength $challenges]} {
                fail "no challenge $index in the fixed set"
            }
            set challenge [lindex $challenges $index]
            lappend labels c[hex $challenge]
            lappend values $challenge
        }
        set run [read_chain [file join $check_folder chain.txt] $labels $stages]
        set drift [compare_draws [dict get $instance draws] [dict get $run draws] \
            "the chain and check runs of seed $seed"]
        if {$drift > $fev::mismatch::draw_tolerance} {
            fail "the check run of seed $seed drew other values than its chain run ($drift)"
        }
        set check_drift [expr {max($check_drift, $drift)}]
        set last [format s%02d [expr {$stages - 1}]]
        set results {}
        foreach label $labels challenge $values {
            set times [dict get $run arrivals $label]
            set simulated [expr {[dict get $times ${last}_ot] - [dict get $times ${last}_ob]}]
            lappend results [model_check $instance $challenge $simulated [dict get $run decisions $label]]
            lappend pairs {*}[dependence [dict get $instance arrivals] $times $challenge $stages]
        }
        lappend checks [dict create seed $seed results $results]
    }

    # Nominal layout from the skew study
    set nominal_folder [file join $skew_dir $corner chain]
    set nominal_run [fev::skew::run_record $nominal_folder]
    set nominal_arrivals [dict get [fev::skew::read_arrivals [file join $nominal_folder arrivals.txt] \
        $stages] arrivals]
    set nominal_times {}
    foreach {label launch} {straight straight_rise crossed crossed_rise} {
        for {set index 0} {$index < $stages} {incr index} {
            foreach pin {it ib ot ob} {
                dict set nominal_times $label [format s%02d_%s $index $pin] \
                    [dict get $nominal_arrivals $launch $index $pin]
            }
        }
    }
    set nominal [differences $nominal_times $stages]
    set bias_folder [file join $skew_dir $corner bias]
    set nominal_bias_record [fev::skew::run_record $bias_folder]
    set nominal_bias [dict get [fev::skew::read_bias [file join $bias_folder bias.txt]] bias]
    dict set nominal offset $nominal_bias
    set nominal_margins [lmap challenge $challenges {margin $nominal $challenge}]
    set worst [worst_challenge $challenges $nominal_margins $population_spread]

    # Noise
    set noise_folder [file join $folder seed_$noise_seed noise]
    set noise_record [fev::skew::run_record $noise_folder]
    lappend runs $noise_record
    set noise [read_noise [file join $noise_folder noise.txt]]
    set fit [noise_fit [dict get $noise trials]]
    set flips [flip_shares $statistics [dict get $fit spread]]

    # Time
    set starts [lmap run $runs {dict get $run start}]
    set ends [lmap run $runs {dict get $run end}]
    set span [expr {([tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]) / 1e3}]
    set cores [join [lsort -unique [lmap run $runs {
        expr {[dict exists $run cores] ? [dict get $run cores] : "an unknown number of"}}]] " and "]

    set own_count 9
    set fragment ""
    if {$fragment_path ne ""} {
        set fragment [fragment $fragment_path $own_count]
        set fragment_path [fev::common::display_path $root [file normalize $fragment_path]]
    }
    write $output [document [dict create command $command root $root corner $corner \
        corner_record [corner $corner] instances $instances statistics $statistics \
        straight $straight crossed $crossed sigma $sigma \
        split_sigma [deviation [lmap instance $instances {dict get $instance split}]] \
        offset_mean [mean $offsets] offset_sigma [deviation $offsets] \
        largest_drift [tcl::mathfunc::max {*}[lmap instance $instances {dict get $instance drift}]] \
        draw_ratios [draw_ratios $instances $map] checks $checks check_drift $check_drift \
        slopes [slopes $pairs $slope_floor] slope_floor $slope_floor \
        hand $hand expected_spread [expr {sqrt($stages) * $sigma}] \
        nominal_bias $nominal_bias nominal_bias_run [dict get $nominal_bias_record display] \
        nominal_chain_run [dict get $nominal_run display] challenges $challenges \
        nominal_margins $nominal_margins worst $worst population_spread $population_spread \
        noise $noise noise_seed $noise_seed noise_run [dict get $noise_record display] \
        noise_offsets [lmap step $noise_steps {expr {$step * 1e-12}}] fit $fit \
        flips $flips flip_mean [mean $flips] runs $runs span $span cores $cores \
        own_count $own_count fragment $fragment fragment_path $fragment_path \
        chain_netlist [fev::common::display_path $root [file normalize [file join $skew_dir netlist chain.spice]]] \
        cut_netlist [fev::common::display_path $root [file normalize [file join $skew_dir netlist cut.spice]]]]]

    set message "make mismatch took [format %.0f $span] s on $cores cores"
    write $time_path "$message\n"
    puts $message
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run mismatch_report {FEV SKEW} fev::mismatch::main $argv
}
