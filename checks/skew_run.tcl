#------------------------------------------------------------------------------
# skew_run.tcl  Chain, bias and bench runs of the skew study
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] chain_netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char corners.tcl]

namespace eval fev::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Launch times by process, in ns. Each pattern launches a rising edge and,
    # one pulse later, a falling edge, so that both waves travel the chain
    # together. The challenge changes only once the falling wave of the
    # first pattern has reached the arbiter, a race time after its launch.
    variable timing {
        tt {start 0.2 ramp 0.1 pulse 2.5 race 8.0  settle 0.5}
        ss {start 0.2 ramp 0.1 pulse 3.0 race 12.0 settle 0.5}
    }
    variable launches {straight_rise straight_fall crossed_rise crossed_fall}

    # Bias bisection: the bracket of d = t(T) - t(B) in ps, its end width,
    # and the length of every trial after B's ramp in ns
    variable bracket      {-20 20}
    variable resolution   0.01
    variable trial_length 4.0
}

interp alias {} fev::deck::fail {} fev::chain::fail
interp alias {} fev::deck::write {} fev::chain::write

#------------------------------------------------------------------------------
# Head
#------------------------------------------------------------------------------

proc fev::deck::corner {name} {
    variable root
    foreach variable {PDK_ROOT PDK} {
        if {![info exists ::env($variable)]} {
            fail "$variable is not set"
        }
    }
    if {[catch {fev::char::read_corners [file join $root signoff fevrin.limits.toml]} corners]} {
        fail [regsub {^char: } $corners ""]
    }
    if {![dict exists $corners $name]} {
        fail "no corner '$name' in the limits file"
    }
    return [dict get $corners $name]
}

# Title, models, cells, netlist, temperature and supplies
proc fev::deck::head {title corner map netlist reltol {generator checks/skew_run.tcl}} {
    set library [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set lines [list "* $title, [dict get $corner name], written by $generator"]
    lappend lines {*}[fev::char::model_lines $library [dict get $corner process]]
    foreach cell [dict get $map cell] {
        lassign $cell name path
        lappend lines ".include $path"
    }
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".options reltol=$reltol klu"
    lappend lines "vvpwr vpwr 0 [dict get $corner vdd]" "vvgnd vgnd 0 0"
    return $lines
}

#------------------------------------------------------------------------------
# Chain deck
#------------------------------------------------------------------------------

# Launch times in s by launch, with the challenge change and the stop time
proc fev::deck::schedule {corner} {
    variable timing
    variable launches
    set process [dict get $corner process]
    if {![dict exists $timing $process]} {
        fail "no launch timing for process $process"
    }
    dict with timing $process {}
    set times [dict create \
        straight_rise $start \
        straight_fall [expr {$start + $pulse}]]
    set flip [expr {$start + $pulse + $race}]
    dict set times crossed_rise [expr {$flip + $settle}]
    dict set times crossed_fall [expr {$flip + $settle + $pulse}]
    set stop [expr {$flip + $settle + $pulse + $race}]
    set result {}
    dict for {launch time} $times {
        dict set result $launch [expr {$time * 1e-9}]
    }
    list $result [expr {$flip * 1e-9}] [expr {$stop * 1e-9}] [expr {$ramp * 1e-9}]
}

# Probes of the chain: label and node, stage pins first, then the arbiter
proc fev::deck::probes {map} {
    set result {}
    foreach stage [dict get $map stage] {
        lassign $stage index instance pins
        foreach pin {IT IB OT OB} {
            lappend result [format s%02d_%s $index [string tolower $pin]] [dict get $pins $pin]
        }
    }
    set arbiter [lindex [dict get $map arbiter] 0]
    foreach pin {T B} {
        lappend result arb_[string tolower $pin] [dict get [lindex $arbiter 1] $pin]
    }
    return $result
}

# Control lines that set vector NAME to the first crossing of NODE through
# LEVEL after FROM and before TO, or to -1. The crossing is interpolated
# between time points in double precision, because meas rounds its result
# to seven digits, 0.01 ps at 20 ns.
proc fev::deck::crossing {name node level sense from to} {
    set test [expr {$sense eq "rise" ? "gt" : "lt"}]
    list \
        "let mask = (time gt $from) and (time lt $to) and (v($node) $test $level)" \
        "let t_after = vecmin(time + (1 - mask))" \
        "let t_before = vecmax(time * (time lt t_after))" \
        "let v_after = mean(v($node) * (time eq t_after)) * length(time)" \
        "let v_before = mean(v($node) * (time eq t_before)) * length(time)" \
        "let valid = (t_after lt $to) and ((v_before - $level) * (v_after - $level) le 0) and (v_after ne v_before)" \
        "let $name = -1" \
        "if valid" \
        "    let $name = t_before + ($level - v_before) * (t_after - t_before) / (v_after - v_before)" \
        "end"
}

proc fev::deck::chain_deck {corner map netlist output step reltol} {
    variable launches
    lassign [schedule $corner] times flip stop ramp
    set vdd [dict get $corner vdd]

    set lines [head "fev_shuttle switch chain skew" $corner $map $netlist $reltol]

    # Launch: a pulse for each pattern at the launch flop's Q
    lassign [lindex [dict get $map launch] 0] launch_node
    set points [list 0 0]
    foreach launch $launches {
        set time [dict get $times $launch]
        set low [expr {[string match *_rise $launch] ? 0 : $vdd}]
        lappend points [format %.6g $time] $low [format %.6g [expr {$time + $ramp}]] [expr {$vdd - $low}]
    }
    lappend lines "vlaunch $launch_node 0 pwl([join $points])"

    # Challenge: straight first, crossed after the flip
    foreach challenge [dict get $map challenge] {
        lassign $challenge index node
        lappend lines "vchallenge_$index $node 0 pwl(0 0 [format %.6g $flip] 0\
            [format %.6g [expr {$flip + $ramp}]] $vdd)"
    }

    # Measurement
    set half [expr {$vdd * 0.5}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set vectors $output/arrivals.txt
    lappend lines "" ".control" "set num_threads=1" "set numdgt=15" "option noinit"
    lappend lines "tran [format %g $step]p [format %.6g $stop]"
    set count 0
    foreach launch $launches {
        set from [format %.6g [dict get $times $launch]]
        set to [format %.6g [expr {[string match straight_* $launch] ? $flip : $stop}]]
        set sense [expr {[string match *_rise $launch] ? "rise" : "fall"}]
        lappend lines "let launch_$launch = $from" "print launch_$launch >> $vectors"
        foreach {label node} [probes $map] {
            set name arrival_${launch}_$label

            # A falling edge is looked for after the same pin's rising one,
            # which reaches the later stages after the falling launch
            set start $from
            if {$sense eq "fall"} {
                set rise arrival_[string map {_fall _rise} $launch]_$label
                lappend lines "let start = ($rise gt $from) * $rise + ($rise le $from) * $from"
                set start start
            }
            lappend lines {*}[crossing $name $node $half $sense $start $to] "print $name >> $vectors"
            incr count
        }
    }

    # Input slew at the arbiter and its decision before the falling wave
    lassign [lindex [dict get $map arbiter] 0] arbiter pins
    foreach pattern {straight crossed} {
        set from [format %.6g [dict get $times ${pattern}_rise]]
        set to [format %.6g [expr {$pattern eq "straight" ? $flip : $stop}]]
        foreach pin {T B} {
            set node [dict get $pins $pin]
            set label [string tolower $pin]
            lappend lines {*}[crossing low_$label $node $low rise $from $to]
            lappend lines {*}[crossing high_$label $node $high rise $from $to]
            lappend lines "let slew_${pattern}_$label = high_$label - low_$label" \
                "print slew_${pattern}_$label >> $vectors"
        }
        set at arrival_${pattern}_fall_arb_t
        foreach pin {Q QN} {
            set name level_${pattern}_[string tolower $pin]
            lappend lines "let $name = mean(v([dict get $pins $pin]) * (time eq vecmax(time * (time le $at)))) * length(time)" \
                "print $name >> $vectors"
        }
    }
    lappend lines "let supply = $vdd" "print supply >> $vectors"
    lappend lines "let step_ps = $step" "print step_ps >> $vectors"
    lappend lines "let arrivals = $count" "print arrivals >> $vectors"
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Bias deck
#------------------------------------------------------------------------------

# The ramps replace the last stage's outputs with the chain's own 20 % to
# 80 % slew at the arbiter, taken from the straight rising launch.
proc fev::deck::bias_deck {corner map netlist output step reltol slew plant} {
    variable bracket
    variable resolution
    variable trial_length
    set vdd [dict get $corner vdd]
    lassign [lindex [dict get $map cut] 0] ramps probes
    set ramp [expr {$slew / 0.6}]

    set lines [head "fev_shuttle arbiter bias with capture loads" $corner $map $netlist $reltol]
    lappend lines ".param plant_ps = $plant" ".csparam plant_ps = {plant_ps}"
    lappend lines ".csparam supply = $vdd"

    # B's ramp starts at 0.1 ns, so that alter's six-digit times keep d to 1 fs
    lappend lines "vramp_b [dict get $ramps B] 0 pwl(0 0 0.1n 0 [format %.6g [expr {0.1e-9 + $ramp}]] $vdd)"
    lappend lines "vramp_t [dict get $ramps T] 0 pwl(0 0 0.1n 0 [format %.6g [expr {0.1e-9 + $ramp}]] $vdd)"
    set vectors $output/bias.txt
    lassign $bracket below above
    set q [dict get $probes Q]
    set qn [dict get $probes QN]
    lappend lines "" ".control" "set num_threads=1" "set numdgt=15" "option noinit" "save $q $qn"
    lappend lines \
        "setplot new" \
        "set state = \$curplot" \
        "let d_below = ${below}e-12" \
        "let d_above = ${above}e-12" \
        "let trial = 0" \
        "let bad = 0" \
        "let ramp = [format %.6g $ramp]" \
        "while (d_above - d_below gt ${resolution}e-12) and (bad eq 0)" \
        "    if trial eq 0" \
        "        let d = d_below" \
        "    else" \
        "        if trial eq 1" \
        "            let d = d_above" \
        "        else" \
        "            let d = (d_below + d_above) * 0.5" \
        "        end" \
        "    end" \
        "    let t_start = 0.1e-9 + d + plant_ps * 1e-12" \
        "    let t_end = t_start + ramp" \
        "    alter @vramp_t\[pwl\] = \[ 0 0 \$&t_start 0 \$&t_end \$&supply \]" \
        "    tran [format %g $step]p [format %.6g [expr {$trial_length * 1e-9}]]" \
        "    let q_final = v($q)\[length(v($q)) - 1\]" \
        "    let qn_final = v($qn)\[length(v($qn)) - 1\]" \
        "    set run = \$curplot" \
        "    setplot \$state" \
        "    let q_end = {\$run}.q_final" \
        "    let qn_end = {\$run}.qn_final" \
        "    destroy \$run" \
        "    let q_set = q_end gt qn_end" \
        "    if abs(q_end - qn_end) lt supply * 0.5" \
        "        let bad = 1" \
        "        echo \"bias: d of \$&d s leaves Q and QN unresolved\"" \
        "    else" \
        "        if trial lt 2" \
        "            if q_set ne (trial eq 0)" \
        "                let bad = 1" \
        "                echo \"bias: the bracket does not hold a change of Q\"" \
        "            end" \
        "        else" \
        "            if q_set" \
        "                let d_below = d" \
        "            else" \
        "                let d_above = d" \
        "            end" \
        "        end" \
        "    end" \
        "    let trial = trial + 1" \
        "end" \
        "if bad eq 0" \
        "    let bias_below_ps = d_below * 1e12" \
        "    let bias_above_ps = d_above * 1e12" \
        "    let trials = trial" \
        "    let plant = plant_ps" \
        "    let ramp_ps = ramp * 1e12" \
        "    print bias_below_ps >> $vectors" \
        "    print bias_above_ps >> $vectors" \
        "    print ramp_ps >> $vectors" \
        "    print plant >> $vectors" \
        "    print trials >> $vectors" \
        "end"
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Planted load
#------------------------------------------------------------------------------

# A copy of the netlist with a capacitor from one stage pin to ground
proc fev::deck::plant {map netlist stage pin attofarads output} {
    set records [dict get $map stage]
    if {![string is integer -strict $stage] || $stage < 0 || $stage >= [llength $records]} {
        fail "no stage $stage in the chain"
    }
    set pins [lindex $records $stage 2]
    if {![dict exists $pins $pin]} {
        fail "stage $stage has no pin $pin"
    }
    set text [fev::chain::read_file $netlist "chain netlist"]
    append text "\n* Planted load\ncplanted [dict get $pins $pin] vgnd ${attofarads}e-18\n"
    write $output $text
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

# Slew of the straight rising launch at T and B, averaged, from a chain run
proc fev::deck::chain_slew {path} {
    set values {}
    foreach line [split [fev::chain::read_file $path "chain arrivals"] \n] {
        if {[regexp {^slew_straight_(t|b)\s*=\s*(\S+)$} [string trim $line] -> pin value]} {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path gives the slew at [string toupper $pin] as $value"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 2} {
        fail "$path gives [llength $values] slews at T and B, expected two"
    }
    expr {([lindex $values 0] + [lindex $values 1]) / 2.0}
}

# Run a command in a run folder and record it with its start and end
proc fev::deck::run {output kind corner step settings command log} {
    set start [clock milliseconds]
    set status [catch {exec {*}$command > [file join $output $log] 2>@1} message]
    set end [clock milliseconds]
    if {$status} {
        fail "$kind run at $corner failed, see [file join $output $log]: [string range $message 0 200]"
    }
    set cores [expr {[auto_execok nproc] ne "" ? [string trim [exec nproc]] : "unknown"}]
    write [file join $output run.txt] "[list kind $kind corner $corner step $step start $start end $end \
        cores $cores {*}$settings]\n"
}

proc fev::deck::main {arguments} {
    variable root
    set usage [join {
        "usage: tclsh checks/skew_run.tcl chain CORNER MAP NETLIST OUTPUT_DIR STEP_PS\
            \[PLANT_STAGE PLANT_PIN PLANT_AF\]"
        "       tclsh checks/skew_run.tcl bias CORNER MAP NETLIST OUTPUT_DIR STEP_PS CHAIN_ARRIVALS\
            \[PLANT_PS\]"
        "       tclsh checks/skew_run.tcl bench CORNER OUTPUT_DIR"} \n]
    set kind [lindex $arguments 0]
    set count [llength $arguments]
    if {!(($kind eq "chain" && $count in {6 9}) || ($kind eq "bias" && $count in {7 8})
            || ($kind eq "bench" && $count == 3))} {
        puts stderr $usage
        exit 2
    }
    set corner_name [lindex $arguments 1]
    set corner [corner $corner_name]

    # The skew testbench through signoff, for its sensitivity
    if {$kind eq "bench"} {
        set output [file normalize [lindex $arguments 2]]
        file mkdir $output
        cd $root
        run $output bench $corner_name 0.5 {} \
            [list signoff sim signoff/fevrin.toml skew --corner $corner_name] skew.log
        return
    }

    lassign $arguments kind corner_name map_path netlist output step
    if {![string is double -strict $step] || $step <= 0} {
        fail "the step '$step' is not a positive number of ps"
    }
    set map [fev::chain::read_map $map_path]
    set output [file normalize $output]
    file mkdir $output
    set settings {}

    if {$kind eq "chain"} {
        if {$count == 9} {
            lassign [lrange $arguments 6 end] stage pin attofarads
            if {![string is double -strict $attofarads] || $attofarads <= 0} {
                fail "the planted load '$attofarads' is not a positive number of aF"
            }
            set copy [file join $output chain.spice]
            plant $map $netlist $stage $pin $attofarads $copy
            set netlist $copy
            set settings [list plant_stage $stage plant_pin $pin plant_af $attofarads]
        }
        set deck [file join $output chain.sp]
        write $deck [chain_deck $corner $map $netlist $output $step 1e-4]
        file delete [file join $output arrivals.txt]
        run $output chain $corner_name $step $settings [list ngspice -b $deck] chain.log
        if {![file isfile [file join $output arrivals.txt]]} {
            fail "the chain run at $corner_name wrote no arrivals, see [file join $output chain.log]"
        }
    } else {
        set slew [chain_slew [lindex $arguments 6]]
        set plant [expr {$count == 8 ? [lindex $arguments 7] : 0}]
        if {![string is double -strict $plant]} {
            fail "the planted offset '$plant' is not a number of ps"
        }
        set deck [file join $output bias.sp]
        write $deck [bias_deck $corner $map $netlist $output $step 1e-5 $slew $plant]
        file delete [file join $output bias.txt]
        run $output bias $corner_name $step [list plant_ps $plant] [list ngspice -b $deck] bias.log
        if {![file isfile [file join $output bias.txt]]} {
            fail "the bias run at $corner_name found no bias, see [file join $output bias.log]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run skew_run {FEV SKEW} fev::deck::main $argv
}
