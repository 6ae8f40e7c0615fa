#------------------------------------------------------------------------------
# bits_run.tcl  Release, offset and noise runs of the bit array
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bits_netlist.tcl]
source [file join [file dirname [file normalize [info script]]] skew_run.tcl]

namespace eval fev::bitrun {
    variable generator checks/bits_run.tcl

    # Release timing in ns. Every release starts from the equalised
    # operating point, takes EQ down from fall over edge, and is read read
    # after fall. A noisy release equalises longer, so that its nodes' rms
    # can be read from window on, and is repeated count times.
    variable release {edge 0.05 read 0.85}
    variable single  {fall 0.1}
    variable noisy   {fall 0.2 window 0.08 count 20}

    # Noise samples are held for sample_ps, about a sixth of the pair
    # node's RC during equalise.
    variable sample_ps 5

    # Offset bisection: the bracket of the nudge on node A in uA and the
    # width at which it stops
    variable bracket    {-10 10}
    variable resolution 0.01

    # The calibration run nudges bit k to its bisected offset plus
    # (k - 3.5) times this many uA.
    variable calibration_step 0.06

    variable boltzmann 1.380649e-23
}

interp alias {} fev::bitrun::fail {} fev::bits::fail
interp alias {} fev::bitrun::guarded {} fev::bits::guarded

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

proc fev::bitrun::read_map {path} {
    guarded {fev::chain::read_map $path {cell 3 devices 3 equalise 3 bit 7 decoder 5 grounded 7} \
        {cell devices equalise bit} "bit array map (run make bits)"}
}

# Result records of a run: every line a known kind with numeric fields, and
# a closing count, so that a cut or garbled file never passes. Draws are
# print lines, "draw_INSTANCE_DEVICE = VALUE".
proc fev::bitrun::read_results {path} {
    set fields {value 3 offset 4 release 4 window 6 nudge 3 admittance 5 supply 2 end 2}
    set text [fev::bits::read_file $path "bit results"]
    set records {}
    set line_number 0
    set count 0
    set closed 0
    foreach line [split [string trimright $text] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {!$closed && [regexp {^draw_(\S+)$} $kind -> name] && [llength $words] == 3
                && [lindex $words 1] eq "=" && [fev::chain::is_number [lindex $words 2]]} {
            dict lappend records draw [list $name [lindex $words 2]]
            incr count
            continue
        }
        if {$closed || ![dict exists $fields $kind] || [llength $words] != [dict get $fields $kind]
                || ![fev::chain::is_number [lindex $words end]]} {
            fail "$path line $line_number is garbled: $line"
        }
        if {$kind eq "end"} {
            if {[lindex $words 1] != $count} {
                fail "$path closes with $line after $count records"
            }
            set closed 1
            continue
        }
        dict lappend records $kind [lrange $words 1 end]
        incr count
    }
    if {!$closed} {
        fail "$path has no closing count, so the run was cut short"
    }
    return $records
}

proc fev::bitrun::bits {map} {
    lmap record [dict get $map bit] {lindex $record 0}
}

proc fev::bitrun::node {map index pin} {
    foreach record [dict get $map bit] {
        if {[lindex $record 0] == $index} {
            return [dict get [lindex $record 2] $pin]
        }
    }
    fail "the map has no bit $index"
}

# The mismatch section of a corner's process in the kit's library
proc fev::bitrun::mismatch_corner {name} {
    set corner [guarded {fev::deck::corner $name}]
    dict set corner process [dict get $corner process]_mm
    return $corner
}

#------------------------------------------------------------------------------
# Deck pieces
#------------------------------------------------------------------------------

proc fev::bitrun::head {title corner map netlist reltol seed} {
    variable generator
    set lines [fev::deck::head $title $corner $map $netlist $reltol $generator]
    if {$seed ne ""} {
        lappend lines ".options seed=$seed"
    }
    return $lines
}

proc fev::bitrun::control_start {} {
    list "" ".control" "set num_threads=1" "set numdgt=12" "option noinit"
}

# One echo line that appends a record to the results
proc fev::bitrun::record {results words} {
    return "echo \"[join $words]\" >> $results"
}

# Every device's threshold offset, which carries the mismatch draw. print
# keeps twelve digits, where echo would round to six.
proc fev::bitrun::draw_lines {map results} {
    set models {}
    foreach entry [dict get $map devices] {
        lassign $entry cell devices
        dict set models $cell $devices
    }
    set lines {}
    foreach record [dict get $map bit] {
        lassign $record index instance nodes loads
        set cells [list x[fev::chain::spice_node $instance] fev_xcbit_1 {*}[join $loads]]
        foreach {name cell} $cells {
            if {![dict exists $models $cell]} {
                fail "the map lists no devices of $cell"
            }
            foreach device [dict get $models $cell] {
                lassign $device device_name model
                set device_name [string tolower $device_name]
                set vector draw_${name}_$device_name
                lappend lines "let $vector = @m.$name.$device_name.m$model\[delvto\]" \
                    "print $vector >> $results"
            }
        }
    }
    return $lines
}

# Control lines that record v(A) - v(B) of every bit at time, as a record
# of kind with the given leading fields
proc fev::bitrun::read_lines {map results time kind fields} {
    set lines {}
    foreach index [bits $map] {
        lappend lines \
            "meas tran read_a find v([node $map $index A]) at=[format %.6g $time]" \
            "meas tran read_b find v([node $map $index B]) at=[format %.6g $time]" \
            "let read_d = read_a - read_b" \
            [record $results [list $kind {*}$fields $index "\$&read_d"]]
    }
    return $lines
}

#------------------------------------------------------------------------------
# Setup deck: node admittance during equalise
#------------------------------------------------------------------------------

# A 1 A test current on one pair node at a time gives the node's
# conductance and capacitance, Y = g + j w C, at the equalised operating point.
proc fev::bitrun::setup_deck {corner map netlist output} {
    set results $output/bits.txt
    set vdd [dict get $corner vdd]
    set lines [head "fev_shuttle bit array node admittance" $corner $map $netlist 1e-4 ""]
    lappend lines "veq [lindex [dict get $map equalise] 0 0] 0 $vdd"
    set sources {}
    foreach index [bits $map] {
        foreach pin {A B} {
            set name itest_${index}_[string tolower $pin]
            lappend lines "$name 0 [node $map $index $pin] dc 0 ac 0"
            lappend sources $name $index $pin
        }
    }
    lappend lines {*}[control_start]
    set count 0
    foreach {name index pin} $sources {
        lappend lines "alter @$name\[acmag\] = 1" \
            "ac lin 1 100meg 100meg" \
            "let admittance = 1 / v([node $map $index $pin])" \
            "let g = real(admittance)" \
            "let c = imag(admittance) / (2 * pi * 100e6)" \
            [record $results [list admittance $index $pin "\$&g" "\$&c"]] \
            "alter @$name\[acmag\] = 0" \
            "destroy"
        incr count
    }
    lappend lines [record $results [list supply $vdd]] [record $results [list end [expr {$count + 1}]]]
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Values deck: one release, then the offset bisection
#------------------------------------------------------------------------------

# EQ held high from the operating point and taken down at fall ns
proc fev::bitrun::equalise {corner map fall} {
    variable release
    set vdd [dict get $corner vdd]
    set points [list 0 $vdd ${fall}n $vdd [format %.6g [expr {$fall + [dict get $release edge]}]]n 0]
    return "veq [lindex [dict get $map equalise] 0 0] 0 pwl([join $points])"
}

# A tran runs 10 ps past its read, because meas refuses a time that
# rounding puts beyond the last point.
proc fev::bitrun::stop {read_time} {
    format %.6g [expr {$read_time + 10e-12}]
}

proc fev::bitrun::vectors {map} {
    concat {*}[lmap index [bits $map] {
        list "v([node $map $index A])" "v([node $map $index B])"
    }]
}

proc fev::bitrun::nudge_sources {map} {
    lmap index [bits $map] {
        set _ "inudge_$index 0 [node $map $index A] dc 0"
    }
}

proc fev::bitrun::values_deck {corner map netlist output seed bisect} {
    variable single
    variable release
    variable bracket
    variable resolution
    set results $output/bits.txt
    set read_time [expr {([dict get $single fall] + [dict get $release read]) * 1e-9}]
    set bits [bits $map]

    set lines [head "fev_shuttle bit array release and offsets, seed $seed" $corner $map $netlist 1e-4 $seed]
    lappend lines [equalise $corner $map [dict get $single fall]] {*}[nudge_sources $map]
    lappend lines {*}[control_start] "save [join [vectors $map]]"

    # Release without nudge. The devices' draws are read once the circuit
    # has been set up by the first analysis.
    lappend lines "tran 5p [stop $read_time]"
    set draws [draw_lines $map $results]
    lappend lines {*}$draws
    set count [expr {[llength $draws] / 2}]
    lappend lines {*}[read_lines $map $results $read_time value {}]
    incr count [llength $bits]

    if {!$bisect} {
        lappend lines [record $results [list end $count]] ".endc" "" ".end"
        return "[join $lines \n]\n"
    }

    # Bisection of every bit's nudge at once, with its state kept in a plot
    # of its own, because each tran replaces the current plot. A positive
    # nudge raises A, so a bit whose A ends above B has its offset below the
    # nudge.
    lassign $bracket below above
    set trials [expr {2 + int(ceil(log(($above - $below) / $resolution) / log(2)))}]
    lappend lines "setplot new" "set state = \$curplot"
    foreach index $bits {
        lappend lines "let below_$index = ${below}e-6" "let above_$index = ${above}e-6"
    }
    lappend lines "let trial = 0" "let bad = 0" "while (trial lt $trials) and (bad eq 0)"
    foreach index $bits {
        lappend lines \
            "    let nudge_$index = (below_$index + above_$index) * 0.5" \
            "    if trial eq 0" \
            "        let nudge_$index = below_$index" \
            "    end" \
            "    if trial eq 1" \
            "        let nudge_$index = above_$index" \
            "    end" \
            "    alter @inudge_$index\[dc\] = \$&nudge_$index"
    }
    lappend lines "    tran 5p [stop $read_time]" "    set run = \$curplot"
    foreach index $bits {
        lappend lines \
            "    meas tran read_a find v([node $map $index A]) at=[format %.6g $read_time]" \
            "    meas tran read_b find v([node $map $index B]) at=[format %.6g $read_time]" \
            "    let high_$index = read_a gt read_b"
    }
    lappend lines "    setplot \$state"
    foreach index $bits {
        lappend lines \
            "    let a_high = {\$run}.high_$index" \
            "    if trial lt 2" \
            "        if a_high ne (trial eq 1)" \
            "            let bad = 1" \
            "            echo \"bisection: the bracket does not hold the offset of bit $index\"" \
            "        end" \
            "    else" \
            "        if a_high" \
            "            let above_$index = nudge_$index" \
            "        else" \
            "            let below_$index = nudge_$index" \
            "        end" \
            "    end"
    }
    lappend lines "    destroy \$run" "    let trial = trial + 1" "end"
    lappend lines "if bad eq 0"
    foreach index $bits {
        lappend lines "    [record $results [list offset $index "\$&below_$index" "\$&above_$index"]]"
    }
    lappend lines "    [record $results [list end [expr {$count + [llength $bits]}]]]" "end"
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Noisy deck: repeated releases with trrandom on every pair node
#------------------------------------------------------------------------------

# Current noise sigma for a white density of 4kTg held for sample_ps
proc fev::bitrun::noise_sigma {corner conductance} {
    variable sample_ps
    variable boltzmann
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    expr {sqrt(4.0 * $boltzmann * $kelvin * $conductance / (2.0 * $sample_ps * 1e-12))}
}

# Mean conductance of the pair nodes from a setup run
proc fev::bitrun::setup_conductance {path} {
    set records [read_results $path]
    if {![dict exists $records admittance]} {
        fail "$path holds no node admittance"
    }
    set values [lmap record [dict get $records admittance] {lindex $record 2}]
    foreach value $values {
        if {$value <= 0} {
            fail "$path gives a node conductance of $value S"
        }
    }
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

proc fev::bitrun::noisy_deck {corner map netlist output seed sigma nudges} {
    variable noisy
    variable release
    variable sample_ps
    set results $output/bits.txt
    set vdd [dict get $corner vdd]
    set bits [bits $map]
    set fall [dict get $noisy fall]
    set read_time [expr {($fall + [dict get $release read]) * 1e-9}]

    # The noise samples set the step here, so the tolerance is looser than
    # the bisection's. The calibration's centre checks the two against each other.
    set lines [head "fev_shuttle bit array noisy releases, seed $seed" $corner $map $netlist 1e-3 $seed]
    lappend lines [equalise $corner $map $fall]

    # Noise on both pair nodes of every bit
    foreach index $bits {
        foreach pin {A B} {
            lappend lines "inoise_${index}_[string tolower $pin] 0 [node $map $index $pin]\
                trrandom(2 ${sample_ps}p 0 [format %.6g $sigma] 0)"
        }
    }
    foreach {index value} $nudges {
        lappend lines "inudge_$index 0 [node $map $index A] dc [format %.6g $value]"
    }
    set vectors [vectors $map]
    lappend lines {*}[control_start] "save [join $vectors]"

    # Every release starts from the equalised operating point, as a single
    # release and the bisection do. Releases in one run that follow each
    # other after a short equalise inherit the last decision through the
    # floating nodes between the stacked pfets.
    set records 0
    for {set index 0} {$index < [dict get $noisy count]} {incr index} {
        lappend lines "tran ${sample_ps}p [stop $read_time]" "set run = \$curplot"
        if {$index == 0} {
            set draws [draw_lines $map $results]
            lappend lines {*}$draws
            incr records [expr {[llength $draws] / 2}]
            foreach {bit value} $nudges {
                lappend lines [record $results [list nudge $bit [format %.6g $value]]]
                incr records
            }
        }
        lappend lines {*}[read_lines $map $results $read_time release $index]
        incr records [llength $bits]

        # Mean and mean square of each node over the end of the equalise, on
        # a uniform grid. The report takes the level from all the releases
        # of a run, because the mean of one short window would take the slow
        # part of the noise with it.
        lappend lines "linearize [join $vectors]" \
            "let mask = (time ge [dict get $noisy window]e-9) and (time le ${fall}e-9)" \
            "let points = mean(mask) * length(mask)"
        foreach bit $bits {
            foreach pin {A B} {
                set vector "v([node $map $bit $pin])"
                lappend lines \
                    "let level = mean($vector * mask) * length(mask) / points" \
                    "let square = mean($vector * $vector * mask) * length(mask) / points" \
                    [record $results [list window $index $bit $pin "\$&level" "\$&square"]]
                incr records
            }
        }
        lappend lines "destroy \$curplot" "destroy \$run"
    }
    lappend lines [record $results [list supply $vdd]] [record $results [list end [expr {$records + 1}]]]
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# Nudges of the calibration run from a values run's bisection
proc fev::bitrun::calibration_nudges {path} {
    variable calibration_step
    set records [read_results $path]
    if {![dict exists $records offset]} {
        fail "$path holds no bisected offsets"
    }
    set offsets [dict get $records offset]
    set middle [expr {([llength $offsets] - 1) / 2.0}]
    set nudges {}
    set position 0
    foreach record $offsets {
        lassign $record index below above
        lappend nudges $index [expr {($below + $above) / 2.0
            + ($position - $middle) * $calibration_step * 1e-6}]
        incr position
    }
    return $nudges
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::bitrun::main {arguments} {
    set usage [join {
        "usage: tclsh checks/bits_run.tcl setup CORNER MAP NETLIST OUTPUT_DIR"
        "       tclsh checks/bits_run.tcl values CORNER MAP NETLIST OUTPUT_DIR SEED BISECT"
        "       tclsh checks/bits_run.tcl noise CORNER MAP NETLIST OUTPUT_DIR SEED SETUP_RESULTS"
        "       tclsh checks/bits_run.tcl calibration CORNER MAP NETLIST OUTPUT_DIR SEED SETUP_RESULTS\
            VALUES_RESULTS"} \n]
    set kind [lindex $arguments 0]
    set counts {setup 5 values 7 noise 7 calibration 8}
    if {![dict exists $counts $kind] || [llength $arguments] != [dict get $counts $kind]} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments kind corner_name map_path netlist output seed
    set map [read_map $map_path]
    set output [file normalize $output]
    file mkdir $output
    set results [file join $output bits.txt]
    file delete $results
    if {$kind ne "setup" && !([string is integer -strict $seed] && $seed > 0)} {
        fail "the seed '$seed' is not a positive integer"
    }

    switch -- $kind {
        setup {
            set corner [guarded {fev::deck::corner $corner_name}]
            set deck [setup_deck $corner $map $netlist $output]
            set settings {}
        }
        values {
            set bisect [lindex $arguments 6]
            if {$bisect ni {0 1}} {
                fail "BISECT must be 0 or 1, not '$bisect'"
            }
            set corner [mismatch_corner $corner_name]
            set deck [values_deck $corner $map $netlist $output $seed $bisect]
            set settings [list seed $seed bisect $bisect]
        }
        noise - calibration {
            set corner [mismatch_corner $corner_name]
            set conductance [setup_conductance [lindex $arguments 6]]
            set sigma [noise_sigma $corner $conductance]
            set nudges [expr {$kind eq "calibration" ? [calibration_nudges [lindex $arguments 7]] : {}}]
            set deck [noisy_deck $corner $map $netlist $output $seed $sigma $nudges]
            set settings [list seed $seed conductance [format %.6g $conductance] \
                noise_sigma [format %.6g $sigma] sample_ps $fev::bitrun::sample_ps]
        }
    }
    set path [file join $output $kind.sp]
    fev::chain::write $path $deck
    guarded {fev::deck::run $output $kind $corner_name 0 $settings [list ngspice -b $path] $kind.log}
    read_results $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run bits_run {FEV BITS} fev::bitrun::main $argv
}
