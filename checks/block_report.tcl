#------------------------------------------------------------------------------
# block_report.tcl  Stage-net capacitances of the fev_shuttle switch chain
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spef.tcl]

namespace eval fev::block {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable generator    checks/block_report.tcl
    variable switch       fev_pufsw_1
    variable arbiter      fev_arb_1
    # OpenRCX over Magic for each stage net. The window is a factor of 1.42
    # either way about 0.81, the middle of the ratios seen on plain met2
    # wires (1.07) and on the routed blocks' stage nets (0.65 to 0.80), so a
    # factor of 2 on any of them falls outside.
    variable agreement    {0.57 1.15}
    variable pin_cap_none 0
}

proc fev::block::fail {message} {
    return -code error -errorcode {FEV BLOCK} $message
}

interp alias {} fev::block::is_number {} fev::spef::is_number

proc fev::block::numbers {path line_number values} {
    foreach value $values {
        if {![is_number $value]} {
            fail "$path line $line_number: '$value' is not a number"
        }
    }
}

interp alias {} fev::block::plain {} fev::spef::plain

#------------------------------------------------------------------------------
# Connectivity dump
#------------------------------------------------------------------------------

# Every data line of a file of Tcl-list records as {number line keyword
# fields}
proc fev::block::records {path what} {
    lmap entry [fev::common::data_lines $path $what {FEV BLOCK}] {
        lassign $entry line_number line
        set line [string trim $line]
        if {![string is list $line]} {
            fail "$path line $line_number is garbled: $line"
        }
        set fields [lassign $line keyword]
        list $line_number $line $keyword $fields
    }
}

proc fev::block::read_dump {path} {
    set dump [dict create die {} core {} masters {} instances {}]
    foreach record [records $path "connectivity dump"] {
        lassign $record line_number line keyword fields
        switch -- $keyword {
            design {
                if {[llength $fields] != 1} {
                    fail "$path line $line_number: design takes one name"
                }
                dict set dump design [lindex $fields 0]
            }
            die - core {
                if {[llength $fields] != 4} {
                    fail "$path line $line_number: $keyword takes four coordinates"
                }
                numbers $path $line_number $fields
                dict set dump $keyword $fields
            }
            master {
                if {[llength $fields] != 4} {
                    fail "$path line $line_number: master takes a name, class, count and area"
                }
                lassign $fields name class count area
                if {![string is integer -strict $count]} {
                    fail "$path line $line_number: count '$count' is not an integer"
                }
                numbers $path $line_number [list $area]
                dict set dump masters $name [dict create class $class count $count area $area]
            }
            instance {
                if {[llength $fields] != 3 || [llength [lindex $fields 2]] % 2} {
                    fail "$path line $line_number: instance takes a name, a master and pin-net pairs"
                }
                lassign $fields name master pins
                if {[dict exists $dump instances $name]} {
                    fail "$path line $line_number: instance $name is listed twice"
                }
                dict set dump instances $name [dict create master $master pins $pins]
            }
            default {
                fail "$path line $line_number: unknown record '$keyword'"
            }
        }
    }
    foreach key {design die core} {
        if {![dict exists $dump $key] || ![llength [dict get $dump $key]]} {
            fail "$path has no $key record"
        }
    }
    if {![dict size [dict get $dump masters]]} {
        fail "$path has no master records"
    }
    return $dump
}

#------------------------------------------------------------------------------
# Chain order
#------------------------------------------------------------------------------

proc fev::block::pin {dump instance name} {
    set pins [dict get $dump instances $instance pins]
    if {![dict exists $pins $name] || [dict get $pins $name] in {"" -}} {
        fail "chain: $instance has no net on $name"
    }
    return [plain [dict get $pins $name]]
}

# Stages run from the launch, the switch whose IT net no switch drives, to
# the arbiter. Each stage record holds its instance and its two output nets.
proc fev::block::chain {dump} {
    variable switch
    variable arbiter

    set switches {}
    set arbiters {}
    dict for {name record} [dict get $dump instances] {
        switch -- [dict get $record master] \
            $switch  {lappend switches $name} \
            $arbiter {lappend arbiters $name}
    }
    if {![llength $switches]} {
        fail "chain: the dump holds no $switch"
    }
    if {![llength $arbiters]} {
        fail "chain: the dump holds no $arbiter"
    }

    # Loads of each net
    set loads {}
    foreach name $switches {
        dict lappend loads [pin $dump $name IT] [list $name IT]
        dict lappend loads [pin $dump $name IB] [list $name IB]
    }
    foreach name $arbiters {
        dict lappend loads [pin $dump $name T] [list $name T]
        dict lappend loads [pin $dump $name B] [list $name B]
    }

    # Launch stage
    set launch [fev::common::chain_start $switches [list fev::block::pin $dump] {FEV BLOCK}]

    # Walk to the arbiter
    set stages {}
    set current $launch
    set visited {}
    while 1 {
        if {$current in $visited} {
            fail "chain: the chain loops back to $current"
        }
        lappend visited $current
        set top [pin $dump $current OT]
        set bottom [pin $dump $current OB]
        foreach {net side} [list $top OT $bottom OB] {
            set count [expr {[dict exists $loads $net] ? [llength [dict get $loads $net]] : 0}]
            if {$count != 1} {
                fail "chain: $side net $net of $current reaches $count chain inputs, expected one"
            }
        }
        lassign [lindex [dict get $loads $top] 0] next top_pin
        lassign [lindex [dict get $loads $bottom] 0] bottom_next bottom_pin
        if {$bottom_next ne $next} {
            fail "chain: $current drives $next on OT but $bottom_next on OB"
        }
        if {!(($top_pin eq "IT" && $bottom_pin eq "IB") || ($top_pin eq "T" && $bottom_pin eq "B"))} {
            fail "chain: $current reaches $next on $top_pin and $bottom_pin"
        }
        lappend stages [dict create instance [plain $current] top $top bottom $bottom next $next]
        if {$top_pin eq "T"} {
            break
        }
        set current $next
    }

    set missing [lmap name $switches {expr {$name in $visited ? [continue] : $name}}]
    if {[llength $missing]} {
        fail "chain: [llength $missing] switches lie off the chain ([join [lsort $missing] {, }])"
    }
    return [dict create stages $stages arbiter [plain $next] \
        launch [dict create instance [plain $launch] top [pin $dump $launch IT] \
            bottom [pin $dump $launch IB]] \
        capture [list [capture $dump $next Q] [capture $dump $next QN]]]
}

# An arbiter output's net and the instance pins that it drives
proc fev::block::capture {dump arbiter output} {
    set net [pin $dump $arbiter $output]
    set loads {}
    dict for {name record} [dict get $dump instances] {
        dict for {pin_name pin_net} [dict get $record pins] {
            if {$name ne $arbiter && [plain $pin_net] eq $net} {
                lappend loads "[plain $name]/$pin_name"
            }
        }
    }
    if {![llength $loads]} {
        fail "capture: $output net $net of $arbiter drives no instance"
    }
    return [dict create output $output net $net loads [lsort $loads]]
}

#------------------------------------------------------------------------------
# SPEF
#------------------------------------------------------------------------------

# Total capacitance of every D_NET in farads, by plain net name
proc fev::block::read_spef {path} {
    variable pin_cap_none
    set spef [fev::spef::read $path {FEV BLOCK}]
    set pin_cap_none [dict get $spef pin_cap_none]
    set totals {}
    dict for {net record} [dict get $spef nets] {
        dict set totals $net [dict get $record total]
    }
    return $totals
}

proc fev::block::capacitance {totals net} {
    if {![dict exists $totals $net]} {
        fail "the SPEF has no *D_NET for net $net"
    }
    return [dict get $totals $net]
}

#------------------------------------------------------------------------------
# Magic extraction
#------------------------------------------------------------------------------

# Union-find root of a node name
proc fev::block::root_of {parents name} {
    while {[dict exists $parents $name] && [dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

proc fev::block::accumulate {name key value} {
    upvar 1 $name sums
    set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
    dict set sums $key [expr {$sum + $value}]
}

# Total capacitance in farads of each electrical node of a Magic .ext file,
# keyed by every plain name that the node goes by. A node's total is its own
# capacitance, the merge corrections and every coupling to another node.
proc fev::block::read_ext {path} {
    set scale ""
    set own {}
    set merges {}
    set couplings {}
    foreach record [records $path "Magic extraction"] {
        lassign $record line_number line keyword fields
        switch -- $keyword {
            timestamp - version - tech - style - resistclasses - use - port - substrate -
            equiv - attr - killnode - distance - resist - device - fet {
            }
            scale {
                if {[llength $fields] != 3} {
                    fail "$path line $line_number: garbled scale: $line"
                }
                numbers $path $line_number $fields
                set scale [lindex $fields 1]
            }
            node {
                if {[llength $fields] < 5} {
                    fail "$path line $line_number: garbled node: $line"
                }
                lassign $fields name resistance value
                numbers $path $line_number [list $resistance $value]
                dict set own [plain $name] $value
            }
            merge {
                if {[llength $fields] != 2 && [llength $fields] < 3} {
                    fail "$path line $line_number: garbled merge: $line"
                }
                set value [expr {[llength $fields] > 2 ? [lindex $fields 2] : 0}]
                numbers $path $line_number [list $value]
                lappend merges [list [plain [lindex $fields 0]] [plain [lindex $fields 1]] $value]
            }
            cap {
                if {[llength $fields] != 3} {
                    fail "$path line $line_number: garbled cap: $line"
                }
                numbers $path $line_number [lrange $fields 2 2]
                lappend couplings [list [plain [lindex $fields 0]] [plain [lindex $fields 1]] \
                    [lindex $fields 2]]
            }
            default {
                fail "$path line $line_number: unknown record '$keyword'"
            }
        }
    }
    if {$scale eq ""} {
        fail "$path has no scale record"
    }
    if {![dict size $own]} {
        fail "$path holds no node"
    }

    # Names joined by merge records are one node
    set parents {}
    foreach merge $merges {
        lassign $merge first second
        foreach name [list $first $second] {
            if {![dict exists $parents $name]} {
                dict set parents $name $name
            }
        }
        dict set parents [root_of $parents $first] [root_of $parents $second]
    }
    set sums {}
    dict for {name value} $own {
        accumulate sums [root_of $parents $name] $value
    }
    foreach merge $merges {
        lassign $merge first second value
        accumulate sums [root_of $parents $first] $value
    }
    foreach coupling $couplings {
        lassign $coupling first second value
        set nodes [list [root_of $parents $first] [root_of $parents $second]]
        if {[lindex $nodes 0] ne [lindex $nodes 1]} {
            foreach node $nodes {
                accumulate sums $node $value
            }
        }
    }

    set totals {}
    foreach name [lsort -unique [concat [dict keys $own] [dict keys $parents]]] {
        set node [root_of $parents $name]
        if {[dict exists $sums $node]} {
            dict set totals $name [expr {[dict get $sums $node] * $scale * 1e-18}]
        }
    }
    return $totals
}

#------------------------------------------------------------------------------
# Provenance
#------------------------------------------------------------------------------

proc fev::block::commit {} {
    variable root
    fev::common::commit $root
}

#------------------------------------------------------------------------------
# Markdown
#------------------------------------------------------------------------------

proc fev::block::attofarads {value} {
    format %.1f [expr {$value * 1e18}]
}

# A table with padded columns. Columns named in numeric are right-aligned.
proc fev::block::area_rows {dump} {
    lassign [dict get $dump die] x0 y0 x1 y1
    set die [expr {($x1 - $x0) * ($y1 - $y0)}]
    lassign [dict get $dump core] x0 y0 x1 y1
    set core [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$core <= 0} {
        fail "the core area of the dump is not positive"
    }
    set cells 0.0
    set fill 0.0
    set rows {}
    foreach name [lsort [dict keys [dict get $dump masters]]] {
        set record [dict get $dump masters $name]
        set class [dict get $record class]
        set area [dict get $record area]
        if {$class eq "CORE_SPACER"} {
            set fill [expr {$fill + $area}]
        } else {
            set cells [expr {$cells + $area}]
        }
        lappend rows [list $name $class [dict get $record count] \
            [format %.3f $area]]
    }
    return [list $die $core $cells $fill $rows]
}

proc fev::block::document {arguments dump chain totals budget second} {
    variable generator
    variable switch
    variable arbiter
    variable agreement
    variable root
    lassign [lmap argument $arguments {fev::common::display_path $root $argument}] \
        dump_path spef_path ext_path

    set command "tclsh $generator [fev::common::display_command $root $arguments]"
    set stages [dict get $chain stages]
    set count [llength $stages]
    set budget_text [format %g $budget]

    set text {}
    lappend text "Generated by $generator from `$command` at [commit]. Do not edit."
    lappend text "" "# [dict get $dump design] switch chain stage nets" ""
    lappend text "The block contains a chain of $count $switch switches that ends in the\
        $arbiter instance [dict get $chain arbiter]. Each stage drives two nets into the next\
        stage, one from OT and one from OB, and the two must carry the same capacitance so\
        that the stage adds no skew. The wire budget of the specification is the one-sided\
        load that uses the whole 0.5 ps skew limit at the slow corner, and the two nets of a\
        stage are held here to a difference of $budget_text aF. The capacitances below are\
        the *D_NET totals of the SPEF $spef_path, which include coupling capacitance.\
        [expr {$fev::block::pin_cap_none ? "Its header states PIN_CAP NONE, so pin\
        capacitance is not included." : "Its header does not state PIN_CAP NONE, so pin\
        capacitance may be included."}] Connectivity is read from $dump_path."

    # Stage table
    set rows {}
    set over {}
    set index 0
    foreach stage $stages {
        set top [capacitance $totals [dict get $stage top]]
        set bottom [capacitance $totals [dict get $stage bottom]]
        set difference [expr {($top - $bottom) * 1e18}]
        set verdict [expr {abs($difference) > $budget ? "over budget" : "within"}]
        if {abs($difference) > $budget} {
            lappend over [list $index [dict get $stage instance] \
                [expr {$difference > 0 ? "OT" : "OB"}] [format %.1f [expr {abs($difference)}]]]
        }
        lappend rows [list $index [dict get $stage instance] \
            [dict get $stage top] [attofarads $top] [dict get $stage bottom] [attofarads $bottom] \
            [format %.1f [expr {abs($difference)}]] [expr {$difference > 0 ? "OT"
                : $difference < 0 ? "OB" : "none"}] $budget_text $verdict]
        incr index
    }
    lappend text "" "## 1. Stage nets" ""
    lappend text "The stages are listed below in chain order, from the launch to the arbiter.\
        Stage 0 is the switch whose IT net no switch drives. Capacitances are in aF."
    lappend text "" [fev::common::table {Stage Instance {OT net} {C OT} {OB net} {C OB} Difference Heavier \
        Budget Verdict} $rows {0 3 5 6 8}]

    # Misses
    lappend text "" "## 2. Stages over budget" ""
    if {[llength $over]} {
        lappend text "The stages below exceed the budget of $budget_text aF."
        set lines {}
        foreach entry $over {
            lassign $entry index instance side difference
            lappend lines [list $index $instance $side $difference]
        }
        lappend text "" [fev::common::table {Stage Instance Heavier Difference} $lines {0 3}]
    } else {
        lappend text "Every stage is within the budget of $budget_text aF."
    }

    # Launch pair
    set launch [dict get $chain launch]
    set top [capacitance $totals [dict get $launch top]]
    set bottom [capacitance $totals [dict get $launch bottom]]
    lappend text "" "## 3. Launch pair" ""
    lappend text "The launch buffer drives IT and IB of stage 0. Its two nets are listed below\
        for reference and are not judged, because the sensitivity behind the budget was\
        measured at the outputs of $switch."
    lappend text "" [fev::common::table {Instance {IT net} {C IT} {IB net} {C IB} Difference} [list [list \
        [dict get $launch instance] [dict get $launch top] [attofarads $top] \
        [dict get $launch bottom] [attofarads $bottom] \
        [format %.1f [expr {abs($top - $bottom) * 1e18}]]]] {2 4 5}]
    if {[dict get $launch top] eq [dict get $launch bottom]} {
        lappend text "" "Note that IT and IB of stage 0 are one net, [dict get $launch top], driven\
            by the single output of the launch buffer. A net total cannot show whether its two\
            branches are mirror images, so this table does not judge them."
    }

    # Capture pair
    lappend text "" "## 4. Capture pair" ""
    lappend text "The arbiter's Q and QN nets are listed below with the pins they drive. They\
        are not judged, because the effect of a load on the arbiter's buffered outputs on its\
        decision has not been measured here."
    set lines {}
    set values {}
    foreach capture [dict get $chain capture] {
        set value [capacitance $totals [dict get $capture net]]
        lappend values $value
        lappend lines [list [dict get $capture output] [dict get $capture net] \
            [join [dict get $capture loads] {, }] [attofarads $value]]
    }
    lassign $values q qn
    lappend text "" [fev::common::table {Output Net Loads {C (aF)}} $lines {3}]
    lappend text "" "The two nets differ by [format %.1f [expr {abs($q - $qn) * 1e18}]] aF, and\
        [expr {$q > $qn ? "Q" : $q < $qn ? "QN" : "neither"}] is the heavier."

    # Second extraction
    lassign $agreement low high
    lappend text "" "## 5. Second extraction" ""
    lappend text "Every stage net was extracted a second time by Magic from the routed DEF,\
        with the same routed wires, vias and power straps and no cell, and the total of each\
        net's node in $ext_path (its own capacitance and its couplings to other nodes) is\
        compared below with OpenRCX's. The two tools use different models, Magic those of the\
        kit's tech file and OpenRCX the pattern rules of the sky130hs platform, and their\
        figures differ by the kind of net. On the plain met2 wires of the routed column in\
        the test suite OpenRCX gives 1.07 times Magic's figure, and on the stage nets of the\
        routed blocks, which also hold via stacks down to the cells' pins, 0.65 to 0.80.\
        OpenRCX's figure must lie between $low and $high times Magic's, a factor of\
        [format %.2f [expr {sqrt($high / $low)}]] either way about\
        [format %.2f [expr {sqrt($high * $low)}]], the middle of those ratios. A halved or\
        doubled extraction falls outside the bound on every net whose true ratio lies between\
        [format %.3f [expr {$high / 2}]] and [format %.3f [expr {$low * 2}]]."
    set lines {}
    foreach row $second {
        lassign $row net openrcx magic ratio
        lappend lines [list $net [attofarads $openrcx] [attofarads $magic] [format %.3f $ratio] \
            [expr {$ratio > $low && $ratio <= $high ? "within" : "outside"}]]
    }
    set ratios [lmap row $second {lindex $row 3}]
    lappend text "" [fev::common::table {Net {OpenRCX (aF)} {Magic (aF)} {OpenRCX / Magic} Verdict} \
        $lines {1 2 3}]
    lappend text "" "The ratio runs from [format %.3f [tcl::mathfunc::min {*}$ratios]] to\
        [format %.3f [tcl::mathfunc::max {*}$ratios]] over the [llength $second] stage nets."

    # Area
    lassign [area_rows $dump] die core cells fill rows
    lappend text "" "## 6. Area and cells" ""
    lappend text "The block's area is listed below. Utilisation is the area of every instance\
        except fill cells (class CORE_SPACER) over the core area."
    lappend text "" [fev::common::table {Figure Value} [list \
        [list "Die area (um2)" [format %.3f $die]] \
        [list "Core area (um2)" [format %.3f $core]] \
        [list "Cell area without fill (um2)" [format %.3f $cells]] \
        [list "Fill area (um2)" [format %.3f $fill]] \
        [list "Utilisation" [format "%.1f %%" [expr {100.0 * $cells / $core}]]]] {1}]
    lappend text "" "The instances are counted below by master."
    lappend text "" [fev::common::table {Master Class Count {Area (um2)}} $rows {2 3}]

    return [list "[join $text \n]\n" $over]
}

# OpenRCX and Magic totals of every stage net with their ratio. A net whose
# ratio lies outside the bound fails the report.
proc fev::block::second_extraction {chain totals magic path} {
    variable agreement
    lassign $agreement low high
    set rows {}
    set outside {}
    foreach stage [dict get $chain stages] {
        foreach side {top bottom} {
            set net [dict get $stage $side]
            if {![dict exists $magic $net]} {
                fail "the Magic extraction $path has no node $net"
            }
            set second [dict get $magic $net]
            if {$second <= 0} {
                fail "the Magic extraction gives $net no positive capacitance"
            }
            set first [capacitance $totals $net]
            set ratio [expr {$first / $second}]
            lappend rows [list $net $first $second $ratio]
            if {!($ratio > $low && $ratio <= $high)} {
                lappend outside "$net [format %.3f $ratio]"
            }
        }
    }
    if {[llength $outside]} {
        fail "OpenRCX over Magic lies outside $low to $high on [llength $outside] stage nets\
            ([join $outside {, }]), which points at a unit or scale error in one extraction"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::block::main {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh checks/block_report.tcl DUMP SPEF MAGIC_EXT BUDGET_AF OUTPUT_MD"
        exit 2
    }
    lassign $arguments dump_path spef_path ext_path budget output
    if {![is_number $budget] || $budget <= 0} {
        fail "the budget '$budget' is not a positive number of aF"
    }

    set dump [read_dump $dump_path]
    set totals [read_spef $spef_path]
    set magic [read_ext $ext_path]
    set chain [chain $dump]
    set second [second_extraction $chain $totals $magic $ext_path]

    lassign [document $arguments $dump $chain $totals $budget $second] text over
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.part $output

    if {[llength $over]} {
        puts "Stages over the $budget aF budget:"
        foreach entry $over {
            lassign $entry index instance side difference
            puts [format "  stage %-3s %-24s %s heavier by %s aF" $index $instance $side $difference]
        }
    } else {
        puts "Stages over the $budget aF budget: none"
    }
}

fev::common::run block_report {FEV BLOCK} fev::block::main $argv
