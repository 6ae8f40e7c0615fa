#------------------------------------------------------------------------------
# mismatch_run.tcl  Mismatch decks and runs of the routed chain
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] skew_run.tcl]
source [file join [file dirname [file normalize [info script]]] skew_report.tcl]

namespace eval fev::mismatch {
    variable generator checks/mismatch_run.tcl
    variable root      [file dirname [file dirname [file normalize [info script]]]]

    # Fixed challenge set: its size, the three challenges it starts with
    # (reset, all straight, all straight but the last) and the state the
    # generator of the rest starts from. Bit k is C of stage k, 1 crossed.
    variable challenge_count 1024
    variable fixed_challenges {0xffff 0x0000 0x8000}
    variable challenge_state 0x2545f491

    # Study launches: every stage straight, then every stage crossed
    variable study_patterns {straight 0x0000 crossed 0xffff}

    # Noise run: white current noise of 4kTG on each latch node, held for
    # sample_ps, and repeated trials of noise_length ns at each offset in
    # ps from the bisected bias
    variable latch_nodes  {n1 n2}
    variable sample_ps    5
    variable noise_length 2.0
    variable noise_steps  {-0.2 -0.1 -0.05 0 0.05 0.1 0.2}
    variable noise_repeat 4
    variable boltzmann    1.380649e-23
}

interp alias {} fev::mismatch::fail {} fev::chain::fail
interp alias {} fev::mismatch::write {} fev::chain::write

#------------------------------------------------------------------------------
# Challenges
#------------------------------------------------------------------------------

# The fixed challenges, then distinct ones from a 32-bit xorshift
proc fev::mismatch::challenges {} {
    variable challenge_count
    variable fixed_challenges
    variable challenge_state
    set result {}
    set seen {}
    foreach value $fixed_challenges {
        lappend result [expr {$value}]
        dict set seen [expr {$value}] 1
    }
    set state [expr {$challenge_state}]
    while {[llength $result] < $challenge_count} {
        set state [expr {($state ^ ($state << 13)) & 0xffffffff}]
        set state [expr {$state ^ ($state >> 17)}]
        set state [expr {($state ^ ($state << 5)) & 0xffffffff}]
        set value [expr {$state >> 16}]
        if {![dict exists $seen $value]} {
            dict set seen $value 1
            lappend result $value
        }
    }
    return $result
}

proc fev::mismatch::hex {challenge} {
    format %04x $challenge
}

#------------------------------------------------------------------------------
# Draws
#------------------------------------------------------------------------------

# Every device of the cut netlist (the arbiter and both capture flops) as
# {vector device}, in the order of the cells' netlists
proc fev::mismatch::devices {map} {
    set cells {}
    foreach cell [dict get $map cell] {
        dict set cells [lindex $cell 0] [lindex $cell 1]
    }
    set instances [list [list [lindex [dict get $map arbiter] 0 0] fev_arb_1]]
    foreach capture [dict get $map capture] {
        lappend instances [list [lindex $capture 1] fev_dfrtp_1]
    }

    set result {}
    foreach entry $instances {
        lassign $entry instance cell
        if {![dict exists $cells $cell]} {
            fail "the chain map names no netlist of $cell"
        }
        set path [dict get $cells $cell]
        set text [fev::chain::read_file $path "extracted netlist of $cell"]
        set name [fev::chain::spice_node $instance]
        set count 0
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set model [string tolower [lindex $words 5]]
            if {![regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} $model]} {
                fail "$path: [lindex $words 0] is a $model, not a g5v0d10v5 device"
            }
            set device [string tolower [lindex $words 0]]
            lappend result [list draw_${name}_$device m.x$name.$device.m$model]
            incr count
        }
        if {!$count} {
            fail "$path holds no device of $cell"
        }
    }
    return $result
}

# Control lines that print every device's delvto to a vector file
proc fev::mismatch::draw_lines {devices path} {
    set lines {}
    foreach entry $devices {
        lassign $entry vector device
        lappend lines "let $vector = @$device\[delvto\]" "print $vector >> $path"
    }
    return $lines
}

# Control lines that give every device the delvto drawn in another run
proc fev::mismatch::alter_lines {devices draws} {
    set lines {}
    foreach entry $devices {
        lassign $entry vector device
        if {![dict exists $draws $vector]} {
            fail "the draws hold no $vector"
        }
        lappend lines "alter @$device\[delvto\] = [dict get $draws $vector]"
    }
    return $lines
}

#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

# The corner with the mismatch section of its process in the kit's library
proc fev::mismatch::corner {name} {
    set corner [fev::deck::corner $name]
    dict set corner nominal [dict get $corner process]
    dict set corner process [dict get $corner process]_mm
    return $corner
}

# fev::deck::head names the skew study's script on the title line, so the
# title is written again
proc fev::mismatch::head {title corner map netlist reltol seed} {
    variable generator
    set lines [fev::deck::head $title $corner $map $netlist $reltol]
    lset lines 0 "* $title, [dict get $corner name], written by $generator"
    lappend lines ".option seed=$seed"
    return $lines
}

# A copy of a deck's lines with more lines put after (or before) the one
# line that equals the marker
proc fev::mismatch::splice {lines marker inserted {where after}} {
    set found [lsearch -all -exact $lines $marker]
    if {[llength $found] != 1} {
        fail "the deck holds [llength $found] lines '$marker', expected one"
    }
    set index [lindex $found 0]
    if {$where eq "after"} {
        incr index
    }
    linsert $lines $index {*}$inserted
}

# Rising launches of the whole chain, one tran for each challenge pattern,
# each read at every stage pin and at the arbiter
proc fev::mismatch::chain_deck {corner map netlist output step seed patterns} {
    set timing [dict get $fev::deck::timing [dict get $corner nominal]]
    set start [dict get $timing start]
    set ramp [dict get $timing ramp]
    set race [dict get $timing race]
    set vdd [dict get $corner vdd]
    set stop [format %.6g [expr {($start + $race) * 1e-9}]]
    set from [format %.6g [expr {$start * 1e-9}]]
    set results $output/chain.txt
    set devices [devices $map]

    set lines [head "fev_shuttle switch chain with mismatch seed $seed" $corner $map $netlist 1e-4 $seed]
    lassign [lindex [dict get $map launch] 0] launch_node
    lappend lines "vlaunch $launch_node 0 pwl(0 0 ${start}n 0 [format %.6g [expr {$start + $ramp}]]n $vdd)"
    set sources {}
    foreach challenge [dict get $map challenge] {
        lassign $challenge index node
        lappend lines "vchallenge_$index $node 0 dc 0"
        lappend sources $index
    }
    lassign [lindex [dict get $map arbiter] 0] - pins

    lappend lines "" ".control" "set num_threads=1" "set numdgt=15" "option noinit"
    set count 0
    foreach {label challenge} $patterns {
        foreach index $sources {
            set level [expr {($challenge >> $index) & 1 ? $vdd : 0}]
            lappend lines "alter vchallenge_$index dc = $level"
        }
        lappend lines "tran [format %g $step]p $stop"
        foreach {probe node} [fev::deck::probes $map] {
            set name arrival_${label}_$probe
            lappend lines {*}[fev::deck::crossing $name $node [expr {$vdd * 0.5}] rise $from $stop] \
                "print $name >> $results"
            incr count
        }
        foreach pin {T B} {
            set node [dict get $pins $pin]
            set name [string tolower $pin]
            lappend lines {*}[fev::deck::crossing low_$name $node [expr {$vdd * 0.2}] rise $from $stop]
            lappend lines {*}[fev::deck::crossing high_$name $node [expr {$vdd * 0.8}] rise $from $stop]
            lappend lines "let slew_${label}_$name = high_$name - low_$name" \
                "print slew_${label}_$name >> $results"
            incr count
        }
        foreach pin {Q QN} {
            set node [dict get $pins $pin]
            set name level_${label}_[string tolower $pin]
            lappend lines "let $name = v($node)\[length(v($node)) - 1\]" "print $name >> $results"
            incr count
        }
        lappend lines "destroy"
    }
    lappend lines {*}[draw_lines $devices $results]
    incr count [llength $devices]
    lappend lines "let supply = $vdd" "print supply >> $results" "let records = [incr count 2]" \
        "print records >> $results" ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# The skew study's bias bisection on the cut netlist, with every device
# given the delvto that the instance's chain run drew
proc fev::mismatch::bias_deck {corner map netlist output step seed slew draws} {
    variable generator
    set devices [devices $map]
    set lines [split [fev::deck::bias_deck $corner $map $netlist $output $step 1e-5 $slew 0] \n]
    lset lines 0 "* fev_shuttle arbiter offset of mismatch seed $seed, [dict get $corner name],\
        written by $generator"
    set lines [splice $lines .control [list ".option seed=$seed" ""] before]
    set lines [splice $lines "option noinit" [alter_lines $devices $draws]]
    set index [lsearch -exact $lines .endc]
    set results $output/draws.txt
    set tail [draw_lines $devices $results]
    lappend tail "let records = [expr {[llength $devices] + 1}]" "print records >> $results"
    return "[join [linsert $lines $index {*}$tail] \n]"
}

# Repeated noisy decisions of the arbiter at fixed offsets from its bias.
# Each latch node's conductance is read at the idle state by an AC run, and
# the noise current is scaled to it through a transconductance, because a
# trrandom source's own amplitude is fixed when the deck is read.
proc fev::mismatch::noise_deck {corner map netlist output seed slew draws bias} {
    variable latch_nodes
    variable sample_ps
    variable noise_steps
    variable noise_repeat
    variable noise_length
    variable boltzmann
    set vdd [dict get $corner vdd]
    set devices [devices $map]
    set ramp [expr {$slew / 0.6}]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    lassign [lindex [dict get $map cut] 0] ramps probes
    set arbiter x[fev::chain::spice_node [lindex [dict get $map arbiter] 0 0]]
    set results $output/noise.txt

    set lines [head "fev_shuttle arbiter noise of mismatch seed $seed" $corner $map $netlist 1e-5 $seed]

    # The ramps start half a noise sample after a sample's breakpoint.
    # Breakpoints a rounding error apart stop the run with a time step
    # too small.
    set begin [expr {0.1e-9 + $sample_ps * 0.5e-12}]
    set points "0 0 [format %.6g $begin] 0 [format %.6g [expr {$begin + $ramp}]] $vdd"
    lappend lines "vramp_b [dict get $ramps B] 0 pwl($points)" "vramp_t [dict get $ramps T] 0 pwl($points)"
    foreach node $latch_nodes {
        lappend lines "itest_$node 0 $arbiter.$node dc 0 ac 0" \
            "vnoise_$node noise_$node 0 trrandom(2 ${sample_ps}p 0 1 0)" \
            "gnoise_$node 0 $arbiter.$node noise_$node 0 0"
    }

    lappend lines "" ".control" "set num_threads=1" "set numdgt=15" "option noinit"
    lappend lines {*}[alter_lines $devices $draws]
    set count 0
    foreach node $latch_nodes {
        incr count 2
        lappend lines "alter @itest_$node\[acmag\] = 1" "ac lin 1 100meg 100meg" \
            "let conductance_$node = real(1 / v($arbiter.$node))" \
            "let gain_$node = sqrt(4 * $boltzmann * $kelvin * conductance_$node / (2 * ${sample_ps}e-12))" \
            "alter @itest_$node\[acmag\] = 0" "alter @gnoise_$node\[gain\] = \$&gain_$node" \
            "print conductance_$node >> $results" "print gain_$node >> $results" "destroy"
    }

    # The trials end off the noise samples' grid for the same reason
    set q [dict get $probes Q]
    set qn [dict get $probes QN]
    set stop [format %.6g [expr {$noise_length * 1e-9 + $sample_ps * 0.5e-12}]]
    lappend lines "save $q $qn" "let supply = $vdd" "let ramp = [format %.6g $ramp]"
    set trial 0
    foreach offset $noise_steps {
        for {set repeat 0} {$repeat < $noise_repeat} {incr repeat} {
            set d [format %.6g [expr {$bias + $offset * 1e-12}]]
            lappend lines \
                "let t_start = [format %.6g $begin] + $d" \
                "let t_end = t_start + ramp" \
                "alter @vramp_t\[pwl\] = \[ 0 0 \$&t_start 0 \$&t_end \$&supply \]" \
                "tran ${sample_ps}p $stop" \
                "let step_$trial = $offset" \
                "let q_$trial = v($q)\[length(v($q)) - 1\] - v($qn)\[length(v($qn)) - 1\]" \
                "let end_$trial = time\[length(time) - 1\] / $stop" \
                "print step_$trial >> $results" "print q_$trial >> $results" \
                "print end_$trial >> $results" "destroy"
            incr trial
            incr count 3
        }
    }
    lappend lines "let supply = $vdd" "print supply >> $results" "let records = [incr count 2]" \
        "print records >> $results" ".endc" "" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

# A run's vectors, closed by a count of every line
proc fev::mismatch::read_records {path} {
    set values [fev::skew::read_vectors $path records]
    set count [fev::skew::value $values records $path]
    if {$count != [dict size $values]} {
        fail "$path closes with a count of $count records but holds [dict size $values]"
    }
    return $values
}

# The draws a chain run printed, by vector name
proc fev::mismatch::read_draws {path} {
    set values [read_records $path]
    set draws {}
    dict for {name value} $values {
        if {[string match draw_* $name]} {
            dict set draws $name $value
        }
    }
    return $draws
}

proc fev::mismatch::read_seed {value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "the seed '$value' is not a positive integer"
    }
    return $value
}

proc fev::mismatch::main {arguments} {
    set usage [join {
        "usage: tclsh checks/mismatch_run.tcl chain CORNER MAP NETLIST OUTPUT_DIR STEP_PS SEED"
        "       tclsh checks/mismatch_run.tcl check CORNER MAP NETLIST OUTPUT_DIR STEP_PS SEED INDEX..."
        "       tclsh checks/mismatch_run.tcl bias CORNER MAP CUT OUTPUT_DIR STEP_PS SEED CHAIN_RESULTS"
        "       tclsh checks/mismatch_run.tcl noise CORNER MAP CUT OUTPUT_DIR SEED CHAIN_RESULTS\
            BIAS_RESULTS"} \n]
    set kind [lindex $arguments 0]
    set count [llength $arguments]
    if {!(($kind eq "chain" && $count == 7) || ($kind eq "check" && $count > 7)
            || ($kind eq "bias" && $count == 8) || ($kind eq "noise" && $count == 8))} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments kind corner_name map_path netlist output
    set corner [corner $corner_name]
    set map [fev::chain::read_map $map_path]
    set output [file normalize $output]
    if {$kind eq "noise"} {
        lassign [lrange $arguments 5 end] seed chain_results bias_results
        set step $fev::mismatch::sample_ps
    } else {
        lassign [lrange $arguments 5 end] step seed
        if {![string is double -strict $step] || $step <= 0} {
            fail "the step '$step' is not a positive number of ps"
        }
    }
    set seed [read_seed $seed]
    file mkdir $output
    set settings [list seed $seed]

    switch -- $kind {
        chain - check {
            variable study_patterns
            set patterns $study_patterns
            if {$kind eq "check"} {
                set set [challenges]
                set patterns {}
                foreach index [lrange $arguments 7 end] {
                    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $set]} {
                        fail "no challenge $index in the fixed set of [llength $set]"
                    }
                    set challenge [lindex $set $index]
                    lappend patterns c[hex $challenge] $challenge
                }
                lappend settings indices [lrange $arguments 7 end]
            }
            set deck [file join $output chain.sp]
            write $deck [chain_deck $corner $map $netlist $output $step $seed $patterns]
            set results chain.txt
        }
        bias {
            set chain_results [lindex $arguments 7]
            set deck [file join $output bias.sp]
            write $deck [bias_deck $corner $map $netlist $output $step $seed \
                [fev::deck::chain_slew $chain_results] [read_draws $chain_results]]
            set results bias.txt
        }
        noise {
            set bias [dict get [fev::skew::read_bias $bias_results] bias]
            set deck [file join $output noise.sp]
            write $deck [noise_deck $corner $map $netlist $output $seed \
                [fev::deck::chain_slew $chain_results] [read_draws $chain_results] $bias]
            set results noise.txt
        }
    }
    foreach name {chain.txt bias.txt draws.txt noise.txt} {
        file delete [file join $output $name]
    }
    fev::deck::run $output $kind $corner_name $step $settings [list ngspice -b $deck] $kind.log
    if {![file isfile [file join $output $results]]} {
        fail "the $kind run of seed $seed wrote no $results, see [file join $output $kind.log]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run mismatch_run {FEV SKEW} fev::mismatch::main $argv
}
