#------------------------------------------------------------------------------
# bits_report.tcl  Values, offsets and noise of the bit array
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bits_run.tcl]
source [file join [file dirname [file normalize [info script]]] skew_report.tcl]

namespace eval fev::bitreport {
    variable generator checks/bits_report.tcl
    variable root      [file dirname [file dirname [file normalize [info script]]]]

    # The equalise rms of the pair nodes must lie within this fraction of
    # sqrt(kT/C).
    variable noise_tolerance 0.30

    # A bit whose offset lies within this many noise sigma of metastability
    # is counted as near it.
    variable near_sigma 3.0

    # The calibration's centre must lie within this many noise sigma of the
    # bisected offsets, which a wrong sign or scale of the offsets misses.
    variable centre_sigma 1.0
}

interp alias {} fev::bitreport::fail {} fev::bits::fail
interp alias {} fev::bitreport::guarded {} fev::bits::guarded

#------------------------------------------------------------------------------
# Arithmetic
#------------------------------------------------------------------------------

# Complementary error function, fractional error below 1.2e-7 (Numerical
# Recipes, erfcc)
proc fev::bitreport::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set value [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    expr {$x >= 0 ? $value : 2.0 - $value}
}

proc fev::bitreport::normal {x} {
    expr {0.5 * [erfc [expr {-$x / sqrt(2.0)}]]}
}

proc fev::bitreport::min_entropy {probability} {
    set larger [expr {max($probability, 1.0 - $probability)}]
    expr {$larger >= 1.0 ? 0.0 : -log($larger) / log(2.0)}
}

proc fev::bitreport::mean {values} {
    if {![llength $values]} {
        fail "a mean of no values"
    }
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc fev::bitreport::deviation {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    expr {sqrt($sum / max(1, [llength $values] - 1))}
}

#------------------------------------------------------------------------------
# Calibration fit
#------------------------------------------------------------------------------

# Log-likelihood of counts {delta high total} under P(A high) = Phi((delta - mu) / sigma)
proc fev::bitreport::likelihood {counts mu sigma} {
    set sum 0.0
    foreach entry $counts {
        lassign $entry delta high total
        set probability [normal [expr {($delta - $mu) / $sigma}]]
        set probability [expr {min(max($probability, 1e-300), 1.0 - 1e-16)}]
        set sum [expr {$sum + $high * log($probability) + ($total - $high) * log(1.0 - $probability)}]
    }
    return $sum
}

# The centre that maximises the likelihood at one sigma, by golden section
# over the span of the deltas
proc fev::bitreport::best_centre {counts sigma low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_value [likelihood $counts $left $sigma]
    set right_value [likelihood $counts $right $sigma]
    for {set step 0} {$step < 60} {incr step} {
        if {$left_value > $right_value} {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_value [likelihood $counts $left $sigma]
        } else {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_value [likelihood $counts $right $sigma]
        }
    }
    set centre [expr {($low + $high) / 2.0}]
    list $centre [likelihood $counts $centre $sigma]
}

# Probit fit of the calibration counts: centre, sigma and the 95 % profile
# interval of sigma. A fit that ends on the edge of the sigma grid has not
# resolved the noise and fails.
proc fev::bitreport::fit {counts} {
    set deltas [lmap entry $counts {lindex $entry 0}]
    set span [expr {max(1e-12, [tcl::mathfunc::max {*}$deltas] - [tcl::mathfunc::min {*}$deltas])}]
    set low [expr {[tcl::mathfunc::min {*}$deltas] - $span}]
    set high [expr {[tcl::mathfunc::max {*}$deltas] + $span}]
    set smallest [expr {$span * 1e-3}]
    set largest [expr {$span * 1e2}]
    set points 241
    set profile {}
    set best ""
    for {set index 0} {$index < $points} {incr index} {
        set sigma [expr {$smallest * ($largest / $smallest) ** (double($index) / ($points - 1))}]
        lassign [best_centre $counts $sigma $low $high] centre value
        lappend profile [list $sigma $centre $value]
        if {$best eq "" || $value > [lindex $best 2]} {
            set best [list $sigma $centre $value $index]
        }
    }
    lassign $best sigma centre value index
    if {$index == 0 || $index == $points - 1} {
        fail "the calibration releases do not resolve the noise: the fit runs to sigma =\
            [format %.3g $sigma] A at the edge of its range"
    }

    # Refine sigma between the grid neighbours of the best point
    set lower [lindex $profile [expr {$index - 1}] 0]
    set upper [lindex $profile [expr {$index + 1}] 0]
    for {set step 0} {$step < 60} {incr step} {
        set left [expr {$lower + ($upper - $lower) / 3.0}]
        set right [expr {$upper - ($upper - $lower) / 3.0}]
        if {[lindex [best_centre $counts $left $low $high] 1] > [lindex [best_centre $counts $right $low $high] 1]} {
            set upper $right
        } else {
            set lower $left
        }
    }
    set sigma [expr {($lower + $upper) / 2.0}]
    lassign [best_centre $counts $sigma $low $high] centre value
    set inside [lmap entry $profile {
        expr {2.0 * ($value - [lindex $entry 2]) <= 3.84 ? [lindex $entry 0] : [continue]}
    }]
    list $centre $sigma [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::max {*}$inside]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

proc fev::bitreport::seeds {text} {
    if {![regexp {^([0-9]+)-([0-9]+)$} $text -> first last] || $first < 1 || $last < $first} {
        fail "the seeds '$text' are not a range FIRST-LAST of positive integers"
    }
    set result {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend result $seed
    }
    return $result
}

proc fev::bitreport::run_record {folder kind} {
    set run [guarded {fev::skew::read_run $folder}]
    if {[dict get $run kind] ne $kind} {
        fail "[file join $folder run.txt] records a [dict get $run kind] run, expected $kind"
    }
    return $run
}

# Records of one kind by their leading fields, one record for each key of
# keys and no other, or one for each key found where keys is *. names name
# the key fields in messages.
proc fev::bitreport::indexed {records kind names keys path} {
    if {![dict exists $records $kind]} {
        fail "$path holds no $kind record"
    }
    set width [llength $names]
    set result {}
    foreach record [dict get $records $kind] {
        set key [lrange $record 0 [expr {$width - 1}]]
        if {$keys ne "*" && $key ni $keys} {
            fail "$path has a $kind record for [describe $names $key], which the study does not have"
        }
        if {[dict exists $result $key]} {
            fail "$path has two $kind records for [describe $names $key]"
        }
        dict set result $key [lrange $record $width end]
    }
    foreach key [expr {$keys eq "*" ? {} : $keys}] {
        if {![dict exists $result $key]} {
            fail "$path has no $kind record for [describe $names $key]"
        }
    }
    return $result
}

proc fev::bitreport::describe {names key} {
    join [lmap name $names value $key {set _ "$name $value"}] ", "
}

proc fev::bitreport::by_bit {records kind bits path} {
    indexed $records $kind {bit} $bits $path
}

proc fev::bitreport::draws {records path} {
    indexed $records draw {device} * $path
}

# Every release of every bit, in release order, as v(A) - v(B)
proc fev::bitreport::releases {records bits count path} {
    set keys {}
    for {set release 0} {$release < $count} {incr release} {
        foreach bit $bits {
            lappend keys [list $release $bit]
        }
    }
    set table [indexed $records release {release bit} $keys $path]
    set result {}
    foreach bit $bits {
        set values {}
        for {set release 0} {$release < $count} {incr release} {
            lappend values [lindex [dict get $table [list $release $bit]] 0]
        }
        dict set result $bit $values
    }
    return $result
}

# Noise variance of every pair node about its level over all the releases
# of a run
proc fev::bitreport::variances {records path} {
    if {![dict exists $records window]} {
        fail "$path holds no equalise window"
    }
    set sums {}
    foreach record [dict get $records window] {
        lassign $record release bit pin level square
        dict update sums [list $bit $pin] entry {
            if {![info exists entry]} {
                set entry {0 0.0 0.0}
            }
            lassign $entry count level_sum square_sum
            set entry [list [incr count] [expr {$level_sum + $level}] [expr {$square_sum + $square}]]
        }
    }
    set result {}
    dict for {node entry} $sums {
        lassign $entry count level_sum square_sum
        set variance [expr {$square_sum / $count - ($level_sum / $count) ** 2}]
        if {$variance <= 0} {
            fail "$path gives $node a noise variance of $variance V^2"
        }
        lappend result $variance
    }
    return $result
}

# Value of a release: 1 where A ends below B, so that Q is high
proc fev::bitreport::bit_value {difference path} {
    if {$difference == 0} {
        fail "$path has a release with A and B equal at the read"
    }
    expr {$difference < 0 ? 1 : 0}
}

proc fev::bitreport::supply {records path} {
    if {![dict exists $records supply] || [llength [dict get $records supply]] != 1} {
        fail "$path gives no single supply record"
    }
    lindex [dict get $records supply] 0 0
}

proc fev::bitreport::load {runs_dir map value_seeds noise_seeds calibration_seed} {
    set bits [fev::bitrun::bits $map]
    set count [dict get $fev::bitrun::noisy count]
    set data [dict create bits $bits runs {}]

    # Node admittance
    set folder [file join $runs_dir setup]
    dict lappend data runs [run_record $folder setup]
    set path [file join $folder bits.txt]
    set records [fev::bitrun::read_results $path]
    set nodes {}
    foreach record [dict get $records admittance] {
        lassign $record bit pin conductance capacitance
        if {$bit ni $bits || $pin ni {A B} || $conductance <= 0 || $capacitance <= 0} {
            fail "$path gives an admittance of $conductance S and $capacitance F for $pin of bit $bit"
        }
        dict set nodes $bit $pin [list $conductance $capacitance]
    }
    foreach bit $bits {
        foreach pin {A B} {
            if {![dict exists $nodes $bit $pin]} {
                fail "$path gives no admittance for $pin of bit $bit"
            }
        }
    }
    dict set data nodes $nodes
    dict set data supply [supply $records $path]

    # Values and offsets
    foreach seed $value_seeds {
        set folder [file join $runs_dir values seed_$seed]
        set run [run_record $folder values]
        dict lappend data runs $run
        set path [file join $folder bits.txt]
        set records [fev::bitrun::read_results $path]
        dict set data draws values $seed [draws $records $path]
        set values {}
        dict for {bit fields} [by_bit $records value $bits $path] {
            dict set values $bit [lindex $fields 0]
        }
        dict set data values $seed $values
        if {$seed in $noise_seeds} {
            dict for {bit fields} [by_bit $records offset $bits $path] {
                lassign $fields below above
                if {$above < $below} {
                    fail "$path ends the bisection of bit $bit reversed ($below A to $above A)"
                }
                dict set data offsets $seed $bit [expr {($below + $above) / 2.0}]
                dict set data widths $seed $bit [expr {$above - $below}]
            }
        }
    }

    # Noisy releases
    set runs {}
    foreach seed $noise_seeds {
        lappend runs noise $seed [file join $runs_dir noise seed_$seed]
    }
    lappend runs calibration $calibration_seed [file join $runs_dir calibration]
    foreach {kind seed folder} $runs {
        set run [run_record $folder $kind]
        if {![dict exists $run seed] || [dict get $run seed] != $seed} {
            fail "[file join $folder run.txt] was not run with seed $seed"
        }
        dict lappend data runs $run
        set path [file join $folder bits.txt]
        set records [fev::bitrun::read_results $path]
        dict set data draws $kind $seed [draws $records $path]
        dict set data $kind $seed releases [releases $records $bits $count $path]
        dict set data $kind $seed variances [variances $records $path]
        dict set data $kind $seed sigma [dict get $run noise_sigma]
        if {$kind eq "calibration"} {
            set nudges {}
            dict for {bit fields} [by_bit $records nudge $bits $path] {
                dict set nudges $bit [lindex $fields 0]
            }
            dict set data calibration $seed nudges $nudges
        }
    }
    return $data
}

#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

# Each device its own draw in every instance, a new draw under every seed,
# and the same draw for the same seed in every run
proc fev::bitreport::draw_check {data expected} {
    set first ""
    dict for {seed draws} [dict get $data draws values] {
        if {[dict size $draws] != $expected} {
            fail "the values run of seed $seed reads [dict size $draws] device draws, expected $expected"
        }
        set distinct [llength [lsort -unique [dict values $draws]]]
        if {$distinct != $expected} {
            fail "seed $seed gives $expected devices only $distinct different draws"
        }
        if {$first eq ""} {
            set first $draws
            set first_seed $seed
        } elseif {$seed != $first_seed} {
            dict for {name value} $draws {
                if {![dict exists $first $name] || [dict get $first $name] == $value} {
                    fail "device $name has the same draw under seeds $first_seed and $seed"
                }
            }
        }
    }
    foreach kind {noise calibration} {
        dict for {seed draws} [dict get $data draws $kind] {
            if {![dict exists $data draws values $seed]} {
                fail "the $kind run of seed $seed has no values run to compare its draws with"
            }
            if {$draws ne [dict get $data draws values $seed]} {
                fail "the $kind run of seed $seed did not repeat the draws of its values run"
            }
        }
    }
}

# A noise-free value must agree with the sign of the bisected offset
proc fev::bitreport::offset_check {data} {
    dict for {seed offsets} [dict get $data offsets] {
        dict for {bit offset} $offsets {
            set width [dict get $data widths $seed $bit]
            set value [bit_value [dict get $data values $seed $bit] "the values run of seed $seed"]
            if {abs($offset) > $width && $value != ($offset > 0)} {
                fail "bit $bit of seed $seed reads $value without a nudge but has its offset at\
                    [format %.4g $offset] A"
            }
        }
    }
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

proc fev::bitreport::words {data} {
    set words {}
    dict for {seed values} [dict get $data values] {
        dict set words $seed [lmap bit [dict get $data bits] {
            bit_value [dict get $values $bit] "the values run of seed $seed"
        }]
    }
    return $words
}

# Mean, least and greatest fractional Hamming distance over every pair
proc fev::bitreport::distances {words} {
    set seeds [dict keys $words]
    set fractions {}
    for {set first 0} {$first < [llength $seeds]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $seeds]} {incr second} {
            set one [dict get $words [lindex $seeds $first]]
            set other [dict get $words [lindex $seeds $second]]
            set differ 0
            foreach a $one b $other {
                incr differ [expr {$a != $b}]
            }
            lappend fractions [expr {double($differ) / [llength $one]}]
        }
    }
    if {![llength $fractions]} {
        fail "a Hamming distance needs two instances"
    }
    list [mean $fractions] [tcl::mathfunc::min {*}$fractions] [tcl::mathfunc::max {*}$fractions] \
        [llength $fractions]
}

proc fev::bitreport::calibration_counts {data seed} {
    if {![dict exists $data offsets $seed]} {
        fail "the calibration seed $seed has no bisected offsets"
    }
    set counts {}
    dict for {bit releases} [dict get $data calibration $seed releases] {
        set high 0
        foreach difference $releases {
            incr high [expr {![bit_value $difference "the calibration run"]}]
        }
        set delta [expr {[dict get $data calibration $seed nudges $bit] - [dict get $data offsets $seed $bit]}]
        lappend counts [list $delta $high [llength $releases] $bit]
    }
    return $counts
}

# Per-bit flips against the noise-free value, with the prediction of the
# offset and the fitted noise
proc fev::bitreport::flips {data centre sigma} {
    set rows {}
    dict for {seed record} [dict get $data noise] {
        dict for {bit releases} [dict get $record releases] {
            set nominal [bit_value [dict get $data values $seed $bit] "the values run of seed $seed"]
            set ones 0
            set flips 0
            foreach difference $releases {
                set value [bit_value $difference "the noise run of seed $seed"]
                incr ones $value
                incr flips [expr {$value != $nominal}]
            }
            set total [llength $releases]
            set offset [dict get $data offsets $seed $bit]
            set high [normal [expr {(-$offset - $centre) / $sigma}]]
            set low [normal [expr {($offset + $centre) / $sigma}]]
            set predicted [expr {$nominal ? $high : $low}]
            lappend rows [dict create seed $seed bit $bit offset $offset nominal $nominal \
                ones $ones total $total flip [expr {double($flips) / $total}] \
                predicted $predicted margin [expr {($offset + $centre) / $sigma}] \
                entropy [min_entropy [expr {double($ones) / $total}]] \
                predicted_entropy [min_entropy $high]]
        }
    }
    return $rows
}

#------------------------------------------------------------------------------
# Document
#------------------------------------------------------------------------------

proc fev::bitreport::microamps {value} {
    format %.3f [expr {$value * 1e6}]
}

proc fev::bitreport::share {value} {
    format %.3f $value
}

proc fev::bitreport::percent {value} {
    format %.1f [expr {$value * 100.0}]
}

proc fev::bitreport::probability {value} {
    if {$value < 1e-4} {
        return [format %.1e $value]
    }
    format %.4f $value
}

# Summed capacitance of a node's wires in an extracted cell
proc fev::bitreport::wire_capacitance {path node} {
    set text [fev::bits::read_file $path "extracted cell"]
    set sum 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4
                && $node in [lrange $words 1 2]} {
            set sum [expr {$sum + [lindex $words 3]}]
        }
    }
    return $sum
}

proc fev::bitreport::document {context} {
    variable noise_tolerance
    variable near_sigma
    dict with context {}
    set lines [list "Generated by checks/bits_report.tcl from `$command`." ""]
    set bit_count [llength [dict get $data bits]]
    set instance_count [llength $value_seeds]
    set devices_total [dict size [lindex [dict values [dict get $data draws values]] 0]]

    lappend lines "## Bit array" ""
    lappend lines [join [list \
        "The $bit_count fev_xcbit_1 of fev_shuttle are simulated as routed. The netlist\
        $netlist_display joins the cells that `signoff extract` wrote with the RC networks of\
        the EQ net, every Q and QN net and the load inverters' output nets from the block's SPEF.\
        Each bit drives its two fev_inv_1 loads, and each load drives one input of the decoder,\
        which stands as its tt Liberty pin capacitance ([format %.2f [expr {$decoder_capacitance * 1e15}]] fF).\
        The rest of the decoder and the two bit capture flops lie four or more gates further on\
        and are not simulated. Couplings to nets outside the netlist\
        ([format %.2f [expr {$grounded * 1e15}]] fF in total) are taken to ground."]] ""
    lappend lines [join [list \
        "Every instance is the kit's tt_mm section at $corner_name, with `.options seed=N` for\
        instance N. A release starts from the equalised operating point, takes EQ down in\
        [expr {round([dict get $fev::bitrun::release edge] * 1000)}] ps and is read\
        [dict get $fev::bitrun::release read] ns later as the sign of v(A) - v(B) inside the\
        cell. Value 1 means A low, so Q and bit_q are high. Each of the $devices_total\
        g5v0d10v5 devices of the array received its own threshold draw under every seed\
        ($devices_total different values), no device drew the same value under two seeds, and\
        the noise and calibration runs repeated their seed's draws exactly."]] ""
    lappend lines "The figures below come from the runs listed in the table below, which `make bits`\
        made with checks/bits_run.tcl, one ngspice start in a folder of its own for each." ""
    lappend lines [fev::common::table {Run Seeds {ngspice starts} {Releases per start} Folder} \
        $run_rows {2 3}] ""

    # Values
    lappend lines "## Values" ""
    lappend lines "Each instance was released once without noise. Its word is listed below with\
        bit [lindex [dict get $data bits] end] first, together with its uniformity\
        (the share of ones)." ""
    set rows {}
    set uniformities {}
    dict for {seed word} $words {
        set ones [tcl::mathop::+ {*}$word]
        set uniformity [expr {double($ones) / [llength $word]}]
        lappend uniformities $uniformity
        lappend rows [list $seed [join [lreverse $word] ""] $ones [percent $uniformity]]
    }
    lappend lines [fev::common::table {Seed Word Ones {Uniformity (%)}} $rows {0 2 3}] ""
    lassign $distance distance_mean distance_least distance_greatest pairs
    lappend lines [join [list \
        "The mean uniformity over the $instance_count instances is\
        [percent [mean $uniformities]] % against the ideal 50 %, ranging from\
        [percent [tcl::mathfunc::min {*}$uniformities]] % to\
        [percent [tcl::mathfunc::max {*}$uniformities]] %. The mean inter-instance Hamming\
        distance of the $bit_count-bit words over the $pairs pairs is [percent $distance_mean] %\
        against the ideal 50 %, from [percent $distance_least] % to\
        [percent $distance_greatest] %. The array is a second identification source beside the\
        chain's responses."]] ""

    # Offsets
    lappend lines "## Offsets" ""
    lappend lines [join [list \
        "Each bit's offset of the noise instances was bisected as a constant nudge current\
        into node A, the current at which the bit changes, to a bracket of\
        [format %g $fev::bitrun::resolution] uA. A positive offset reads 1 without a nudge.\
        The offsets in uA are listed below."]] ""
    set rows {}
    set all_offsets {}
    dict for {seed offsets} [dict get $data offsets] {
        set row [list $seed]
        foreach bit [dict get $data bits] {
            lappend row [microamps [dict get $offsets $bit]]
            lappend all_offsets [dict get $offsets $bit]
        }
        lappend rows $row
    }
    set header [list Seed {*}[lmap bit [dict get $data bits] {set _ "Bit $bit"}]]
    lappend lines [fev::common::table $header $rows [lsearch -all $header *]] ""
    lappend lines [join [list \
        "The [llength $all_offsets] offsets have a mean of [microamps [mean $all_offsets]] uA and a\
        standard deviation of [microamps [deviation $all_offsets]] uA, which is\
        [format %.1f [expr {[deviation $all_offsets] / $sigma}]] times the noise sigma in the\
        same unit (see Calibration)."]] ""

    # Noise
    lappend lines "## Noise" ""
    lappend lines [join [list \
        "Each pair node carries a white current noise of density 4kTg, the channel thermal noise\
        of the equalising device that holds it. It is a `trrandom` gaussian source held for\
        $fev::bitrun::sample_ps ps, whose density is sigma^2 * 2 * TS, so sigma = sqrt(2kTg / TS).\
        The source keeps this density after the release, where it stands for the pair's own\
        channel noise. g and C are the real and imaginary parts of the node admittance at\
        100 MHz with EQ high, from an AC analysis of the nominal tt netlist. C includes the\
        device capacitances, and the extracted wires alone give\
        [format %.2f [expr {$wire_capacitance * 1e15}]] fF of it. For a white current on a node\
        held by g, the node's rms is sqrt(kT/C) whatever g is. The rms of every node was read\
        over the last [format %.2f [expr {[dict get $fev::bitrun::noisy fall] - [dict get $fev::bitrun::noisy window]}]] ns\
        of the equalise before each noisy release, on a uniform grid, about the node's mean level\
        over all the releases of its run. The check is listed below."]] ""
    lappend lines [fev::common::table {Quantity Value} $noise_rows] ""

    # Calibration
    lappend lines "## Calibration" ""
    lappend lines [join [list \
        "The noise sigma in nudge units comes from the calibration run of seed $calibration_seed,\
        in which every bit was nudged to its bisected offset plus a step and released\
        [dict get $fev::bitrun::noisy count] times with noise. A probit fit,\
        P(A high) = Phi((delta - mu) / sigma), to the counts below gives\
        mu = [microamps $centre] uA and sigma = [microamps $sigma] uA, with a 95 % interval of\
        [microamps $sigma_low] uA to [microamps $sigma_high] uA for sigma. The centre checks the\
        bisection, and it must lie within [format %g $fev::bitreport::centre_sigma] sigma of the\
        bisected offsets."]] ""
    set rows [lmap entry $calibration {
        lassign $entry delta high total bit
        list $bit [microamps $delta] "$high of $total" \
            [share [expr {double($high) / $total}]] [share [normal [expr {($delta - $centre) / $sigma}]]]
    }]
    lappend lines [fev::common::table {Bit {Delta (uA)} {A high} Measured Fitted} $rows {0 1 3 4}] ""

    # Flips
    lappend lines "## Flip probability and min-entropy" ""
    lappend lines [join [list \
        "Every bit of the noise instances was released [dict get $fev::bitrun::noisy count]\
        times with noise. A flip is a release whose value differs from the noise-free value.\
        The prediction is Phi(-|offset + mu| / sigma) with the bisected offset and the fitted\
        noise, and min-entropy is -log2 of the more likely value's probability. Each bit is\
        listed below."]] ""
    set rows {}
    foreach row $flip_rows {
        dict with row {}
        lappend rows [list $seed $bit [microamps $offset] [format %.2f $margin] $nominal \
            "$ones of $total" [share $flip] [probability $predicted] [share $entropy] \
            [share $predicted_entropy]]
    }
    lappend lines [fev::common::table {Seed Bit {Offset (uA)} {(Offset + mu) / sigma} Value Ones \
        {Flip measured} {Flip predicted} {H measured} {H predicted}} $rows {0 1 2 3 4 6 7 8 9}] ""
    lappend lines "The array's figures are summarised below." ""
    lappend lines [fev::common::table {Figure Value} $summary_rows] ""
    lappend lines [join [list \
        "A bit counts as within [format %g $near_sigma] sigma when |offset + mu| is below [format %g $near_sigma]\
        times the fitted sigma. The measured min-entropy rests on\
        [dict get $fev::bitrun::noisy count] releases a bit, so a bit that did not flip counts as 0,\
        and the prediction resolves the rest. Both are scores of one random draw of\
        [llength $noise_seeds] instances, not limits."]]
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::bitreport::main {arguments} {
    variable generator
    variable root
    variable noise_tolerance
    variable near_sigma
    variable centre_sigma
    if {[llength $arguments] != 6} {
        puts stderr "usage: tclsh checks/bits_report.tcl RUNS_DIR VALUE_SEEDS NOISE_SEEDS\
            CALIBRATION_SEED OUTPUT_MD TIME_TXT"
        exit 2
    }
    lassign $arguments runs_dir value_text noise_text calibration_seed output time_path
    set command "tclsh $generator [fev::common::display_command $root $arguments]"
    set value_seeds [seeds $value_text]
    set noise_seeds [seeds $noise_text]
    foreach seed $noise_seeds {
        if {$seed ni $value_seeds} {
            fail "noise seed $seed has no values run"
        }
    }
    if {$calibration_seed ni $noise_seeds} {
        fail "the calibration seed $calibration_seed is not a noise seed"
    }
    set map [fev::bitrun::read_map [file join $runs_dir netlist bits.map]]
    set data [load $runs_dir $map $value_seeds $noise_seeds $calibration_seed]

    # Checks
    set per_instance 0
    set models {}
    foreach entry [dict get $map devices] {
        dict set models [lindex $entry 0] [llength [lindex $entry 1]]
    }
    foreach record [dict get $map bit] {
        lassign $record index instance nodes loads
        incr per_instance [dict get $models fev_xcbit_1]
        foreach load $loads {
            incr per_instance [dict get $models [lindex $load 1]]
        }
    }
    draw_check $data $per_instance
    offset_check $data

    # Values
    set words [words $data]
    set distance [distances $words]

    # Noise hand check
    set corner_name [dict get [lindex [dict get $data runs] 0] corner]
    foreach run [dict get $data runs] {
        if {[dict get $run corner] ne $corner_name} {
            fail "the runs were made at [dict get $run corner] and at $corner_name"
        }
    }
    set corner [fev::bitrun::mismatch_corner $corner_name]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set capacitances {}
    set conductances {}
    dict for {bit pins} [dict get $data nodes] {
        dict for {pin pair} $pins {
            lappend conductances [lindex $pair 0]
            lappend capacitances [lindex $pair 1]
        }
    }
    set capacitance [mean $capacitances]
    set conductance [mean $conductances]
    set expected [expr {sqrt($fev::bitrun::boltzmann * $kelvin / $capacitance)}]
    set variances {}
    foreach kind {noise calibration} {
        dict for {seed record} [dict get $data $kind] {
            lappend variances {*}[dict get $record variances]
        }
    }
    set measured [expr {sqrt([mean $variances])}]
    set ratio [expr {$measured / $expected}]

    # Calibration and flips
    set calibration [calibration_counts $data $calibration_seed]
    lassign [fit $calibration] centre sigma sigma_low sigma_high
    if {abs($centre) > $centre_sigma * $sigma} {
        fail "the calibration centres [format %.2f [expr {$centre / $sigma}]] noise sigma from the\
            bisected offsets, more than the [format %g $centre_sigma] that the check allows"
    }
    set flip_rows [flips $data $centre $sigma]
    set near 0
    set measured_flips 0
    set expected_flips 0.0
    set flipped_bits 0
    set expected_flipped 0.0
    set entropies {}
    set predicted_entropies {}
    foreach row $flip_rows {
        dict with row {}
        incr near [expr {abs($margin) < $near_sigma}]
        incr measured_flips [expr {round($flip * $total)}]
        set expected_flips [expr {$expected_flips + $predicted * $total}]
        incr flipped_bits [expr {$flip > 0}]
        set expected_flipped [expr {$expected_flipped + 1.0 - (1.0 - $predicted) ** $total}]
        lappend entropies $entropy
        lappend predicted_entropies $predicted_entropy
    }
    set bit_total [llength $flip_rows]
    set summary_rows [list \
        [list "Mean min-entropy per bit, measured" "[format %.4f [mean $entropies]] bit"] \
        [list "Mean min-entropy per bit, predicted" "[format %.4f [mean $predicted_entropies]] bit"] \
        [list "Bits within [format %g $near_sigma] sigma of metastability" "$near of $bit_total"] \
        [list "Flips, measured" "$measured_flips of [expr {$bit_total * [dict get $fev::bitrun::noisy count]}] releases"] \
        [list "Flips, predicted" [format %.1f $expected_flips]] \
        [list "Bits that flipped at least once, measured" "$flipped_bits of $bit_total"] \
        [list "Bits that flipped at least once, predicted" [format %.1f $expected_flipped]]]

    set noise_rows [list \
        [list "Node conductance g, equalised" "[format %.1f [expr {$conductance * 1e6}]] uS"] \
        [list "Node capacitance C, equalised" "[format %.2f [expr {$capacitance * 1e15}]] fF"] \
        [list "Node RC" "[format %.1f [expr {$capacitance / $conductance * 1e12}]] ps"] \
        [list "Sample hold TS" "$fev::bitrun::sample_ps ps"] \
        [list "Source sigma, sqrt(2kTg / TS)" \
            "[format %.3f [expr {[fev::bitrun::noise_sigma $corner $conductance] * 1e6}]] uA"] \
        [list "sqrt(kT/C) at [format %.2f $kelvin] K" "[format %.3f [expr {$expected * 1e3}]] mV"] \
        [list "Simulated rms, [llength $variances] nodes" "[format %.3f [expr {$measured * 1e3}]] mV"] \
        [list "Simulated over sqrt(kT/C)" "[format %.3f $ratio] (limit 1 +/- $noise_tolerance)"]]

    if {abs($ratio - 1.0) > $noise_tolerance} {
        fail "the equalise rms of the pair nodes is [format %.3f [expr {$measured * 1e3}]] mV,\
            [format %.2f $ratio] times sqrt(kT/C) = [format %.3f [expr {$expected * 1e3}]] mV,\
            outside the +/- [expr {round($noise_tolerance * 100)}] % of the hand check"
    }

    # Runs
    set instance_count [llength $value_seeds]
    set display [list fev::common::display_path $root]
    set run_rows [list \
        [list "Node admittance, nominal tt" - 1 - [{*}$display [file normalize [file join $runs_dir setup]]]] \
        [list "Values without noise, and offset bisection for seeds $noise_text" $value_text \
            $instance_count 1 [{*}$display [file normalize [file join $runs_dir values]]]/seed_N] \
        [list "Noisy releases" $noise_text [llength $noise_seeds] [dict get $fev::bitrun::noisy count] \
            [{*}$display [file normalize [file join $runs_dir noise]]]/seed_N] \
        [list "Calibration, noisy releases with nudges" $calibration_seed 1 \
            [dict get $fev::bitrun::noisy count] [{*}$display [file normalize [file join $runs_dir calibration]]]]]

    set decoder_capacitance [lindex [dict get $map decoder] 0 3]
    set grounded 0.0
    if {[dict exists $map grounded]} {
        foreach record [dict get $map grounded] {
            set grounded [expr {$grounded + [lindex $record 4]}]
        }
    }
    set cell_path ""
    foreach entry [dict get $map cell] {
        if {[lindex $entry 0] eq "fev_xcbit_1"} {
            set cell_path [lindex $entry 1]
        }
    }
    set wire_capacitance [wire_capacitance $cell_path a]
    set netlist_display [{*}$display [file normalize [file join $runs_dir netlist array.spice]]]
    set context [dict create command $command data $data words $words distance $distance \
        value_seeds $value_seeds noise_seeds $noise_seeds calibration_seed $calibration_seed \
        centre $centre sigma $sigma sigma_low $sigma_low sigma_high $sigma_high \
        calibration $calibration flip_rows $flip_rows summary_rows $summary_rows \
        noise_rows $noise_rows run_rows $run_rows decoder_capacitance $decoder_capacitance \
        grounded $grounded wire_capacitance $wire_capacitance netlist_display $netlist_display \
        corner_name $corner_name]
    fev::chain::write $output [document $context]

    # Run time
    set starts [lmap run [dict get $data runs] {dict get $run start}]
    set ends [lmap run [dict get $data runs] {dict get $run end}]
    set busy 0
    foreach start $starts end $ends {
        incr busy [expr {$end - $start}]
    }
    set cores [dict get [lindex [dict get $data runs] 0] cores]
    fev::chain::write $time_path [format "%d ngspice runs of the bit array took %.0f s from the first\
        start to the last end, and %.0f s of run time in all, on %s cores\n" [llength $starts] \
        [expr {([tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]) / 1000.0}] \
        [expr {$busy / 1000.0}] $cores]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run bits_report {FEV BITS} fev::bitreport::main $argv
}
