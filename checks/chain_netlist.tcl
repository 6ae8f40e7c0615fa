#------------------------------------------------------------------------------
# chain_netlist.tcl  Routed switch chain and arbiter cut as SPICE
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spef.tcl]

namespace eval fev::chain {
    variable generator checks/chain_netlist.tcl
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable switch    fev_pufsw_1
    variable arbiter   fev_arb_1
    variable flop      fev_dfrtp_1

    # Inputs of a capture flop that no included net reaches are tied: the
    # clock low, so that D sees the open master as it does before the
    # capture edge, and the reset inactive.
    variable ties {
        fev_dfrtp_1 {CLK vgnd RESET_B vpwr}
    }
}

# The skew study's scripts share these, with one error code
proc fev::chain::fail {message} {
    return -code error -errorcode {FEV SKEW} $message
}

proc fev::chain::read_file {path what} {
    fev::common::read_file $path $what {FEV SKEW}
}

proc fev::chain::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

interp alias {} fev::chain::is_number {} fev::spef::is_number
interp alias {} fev::chain::plain {} fev::spef::plain

#------------------------------------------------------------------------------
# SPEF
#------------------------------------------------------------------------------

proc fev::chain::read_spef {path} {
    fev::spef::read $path {FEV SKEW}
}

interp alias {} fev::chain::split_node {} fev::spef::split_node

proc fev::chain::pin_net {spef instance pin} {
    set node $instance:$pin
    if {![dict exists $spef owner $node]} {
        fail "the SPEF connects no net to $pin of $instance"
    }
    dict get $spef owner $node
}

# Instance pins of a net, of one direction if one is given
proc fev::chain::net_pins {spef net {direction ""}} {
    set result {}
    foreach node [dict get $spef nets $net pins] {
        if {$direction eq "" || [dict get $spef direction $node] eq $direction} {
            lappend result $node
        }
    }
    return $result
}

proc fev::chain::driver {spef net} {
    set drivers [net_pins $spef $net O]
    if {[llength $drivers] != 1} {
        fail "net $net has [llength $drivers] drivers in the SPEF, expected one"
    }
    lindex $drivers 0
}

#------------------------------------------------------------------------------
# Chain
#------------------------------------------------------------------------------

proc fev::chain::instances_of {spef cell} {
    set result {}
    dict for {instance master} [dict get $spef master] {
        if {$master eq $cell} {
            lappend result $instance
        }
    }
    lsort -dictionary $result
}

# Stages from the launch to the arbiter, the capture flops and the launch
# buffer, each with its pins' nets
proc fev::chain::chain {spef} {
    variable switch
    variable arbiter
    variable flop

    set switches [instances_of $spef $switch]
    set arbiters [instances_of $spef $arbiter]
    if {![llength $switches]} {
        fail "chain: the SPEF connects no $switch"
    }
    if {[llength $arbiters] != 1} {
        fail "chain: the SPEF connects [llength $arbiters] $arbiter, expected one"
    }
    set arbiter_name [lindex $arbiters 0]

    # Stage 0 is the switch whose IT net no switch drives
    set start [fev::common::chain_start $switches [list fev::chain::pin_net $spef] {FEV SKEW}]

    set stages {}
    set current $start
    while 1 {
        if {$current in [lmap stage $stages {dict get $stage instance}]} {
            fail "chain: the chain loops back to $current"
        }
        set stage [dict create instance $current]
        foreach pin {IT IB OT OB} {
            dict set stage [string tolower $pin] [pin_net $spef $current $pin]
        }

        # A challenge net drawn as special routing has no *D_NET
        dict set stage c [expr {[dict exists $spef owner $current:C]
            ? [dict get $spef owner $current:C] : ""}]
        lappend stages $stage

        set loads {}
        foreach side {ot ob} {
            set pins [net_pins $spef [dict get $stage $side] I]
            if {[llength $pins] != 1} {
                fail "chain: [string toupper $side] net [dict get $stage $side] of $current\
                    reaches [llength $pins] inputs, expected one"
            }
            lappend loads {*}[split_node [lindex $pins 0]]
        }
        lassign $loads next top_pin bottom_next bottom_pin
        if {$bottom_next ne $next} {
            fail "chain: $current drives $next on OT but $bottom_next on OB"
        }
        if {$next eq $arbiter_name && $top_pin eq "T" && $bottom_pin eq "B"} {
            break
        }
        if {!([dict get $spef master $next] eq $switch && $top_pin eq "IT" && $bottom_pin eq "IB")} {
            fail "chain: $current reaches $next on $top_pin and $bottom_pin"
        }
        set current $next
    }
    set off [lmap name $switches {
        expr {$name in [lmap stage $stages {dict get $stage instance}] ? [continue] : $name}
    }]
    if {[llength $off]} {
        fail "chain: [llength $off] switches lie off the chain ([join $off {, }])"
    }

    # Capture flops on Q and QN
    set captures {}
    foreach output {Q QN} {
        set net [pin_net $spef $arbiter_name $output]
        set loads [net_pins $spef $net I]
        set cells [lmap node $loads {dict get $spef master [lindex [split_node $node] 0]}]
        if {[llength $loads] != 1 || $cells ne $flop || [lindex [split_node $loads] 1] ne "D"} {
            fail "chain: $output net $net of $arbiter_name reaches [join $loads {, }],\
                expected the D pin of one $flop"
        }
        lappend captures [dict create output $output net $net \
            instance [lindex [split_node [lindex $loads 0]] 0]]
    }

    # Launch buffer and the net into it
    set first [lindex $stages 0]
    set start [dict get $first it]
    if {[dict get $first ib] ne $start} {
        fail "chain: IT and IB of stage 0 are on $start and [dict get $first ib], expected one net"
    }
    lassign [split_node [driver $spef $start]] buffer
    set inputs {}
    dict for {node pin_direction} [dict get $spef direction] {
        lassign [split_node $node] instance pin
        if {$instance eq $buffer && $pin_direction eq "I"} {
            lappend inputs $pin
        }
    }
    if {[llength $inputs] != 1} {
        fail "chain: the launch driver $buffer has [llength $inputs] inputs, expected one"
    }
    set launch [pin_net $spef $buffer [lindex $inputs 0]]

    dict create stages $stages arbiter $arbiter_name captures $captures \
        buffer $buffer start $start launch $launch
}

# Static nets by kind: the challenge nets, reset and tie nets, each with the
# input nets of the single-input cells that drive it
proc fev::chain::static_kinds {spef chain} {
    variable flop
    set kinds {}
    foreach stage [dict get $chain stages] {
        if {[dict get $stage c] ne ""} {
            dict set kinds [dict get $stage c] challenge
        }
    }
    dict for {node pin_direction} [dict get $spef direction] {
        set net [dict get $spef owner $node]
        lassign [split_node $node] instance pin
        if {$pin eq "RESET_B" && [dict exists $spef master $instance]
                && [dict get $spef master $instance] eq $flop} {
            dict set kinds $net reset
        }
        if {[dict exists $spef master $instance]
                && [string match fev_conb_* [dict get $spef master $instance]]
                && $pin_direction eq "O"} {
            dict set kinds $net rail
        }
    }

    # Walk back through buffers and inverters
    set inputs {}
    dict for {node pin_direction} [dict get $spef direction] {
        lassign [split_node $node] instance
        if {$instance ne "" && $pin_direction eq "I"} {
            dict lappend inputs $instance [dict get $spef owner $node]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        dict for {net kind} $kinds {
            set drivers [net_pins $spef $net O]
            if {[llength $drivers] != 1} {
                continue
            }
            lassign [split_node [lindex $drivers 0]] instance
            if {![dict exists $inputs $instance] || [llength [dict get $inputs $instance]] != 1} {
                continue
            }
            set upstream [lindex [dict get $inputs $instance] 0]
            if {![dict exists $kinds $upstream]} {
                dict set kinds $upstream $kind
                set changed 1
            }
        }
    }
    foreach net {VPWR VGND vpwr vgnd} {
        dict set kinds $net rail
    }
    return $kinds
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

# SPICE node of a SPEF node: letters, digits and underscores only
proc fev::chain::spice_node {node} {
    set name [string trim [regsub -all {[^a-z0-9]+} [string tolower $node] _] _]
    expr {[string is digit [string index $name 0]] ? "n$name" : $name}
}

# Port order of a cell's extracted subcircuit
proc fev::chain::ports {cell_dir cell} {
    set path [file join $cell_dir $cell.spice]
    set text [read_file $path "extracted netlist (run signoff extract)"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.+)$" $text -> ports]} {
        fail "$path has no subcircuit $cell"
    }
    list [file normalize $path] [string toupper [regexp -all -inline {\S+} $ports]]
}

# Lines of a netlist of the given nets and instances. Couplings between two
# included race nets stay capacitors, and every other coupling goes to
# ground and is returned by the net it reaches.
proc fev::chain::netlist {spef nets statics instances cell_dir {driven {}}} {
    variable ties
    set lines {}
    set names {}
    set grounded {}
    set kept {}
    set seen {}
    set count 0

    foreach net $nets {
        if {![dict exists $spef nets $net]} {
            fail "the SPEF has no *D_NET for net $net"
        }
    }
    foreach net $nets {
        set record [dict get $spef nets $net]
        lappend lines "" "* $net"
        foreach entry [dict get $record resistors] {
            lassign $entry first second value
            lappend lines "r[incr count] [name names $first] [name names $second] [format %.6g $value]"
        }
        foreach entry [dict get $record grounds] {
            lassign $entry node value
            if {$value > 0} {
                lappend lines "c[incr count] [name names $node] vgnd [format %.6g $value]"
            }
        }
        foreach entry [dict get $record couplings] {
            lassign $entry first second value
            if {$value <= 0} {
                continue
            }
            set own [expr {[dict get $spef owner $first] eq $net ? $first : $second}]
            set other [expr {$own eq $first ? $second : $first}]
            if {[dict get $spef owner $own] ne $net} {
                fail "a coupling in the *D_NET of $net names neither of its own nodes ($first, $second)"
            }
            set other_net [dict get $spef owner $other]
            set static [expr {[dict exists $statics $net] || [dict exists $statics $other_net]}]
            if {$other_net in $nets && !$static} {
                set key [lsort [list $own $other]]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key $value
                lappend kept $value
                lappend lines "c[incr count] [name names $own] [name names $other] [format %.6g $value]"
                continue
            }
            lappend lines "c[incr count] [name names $own] vgnd [format %.6g $value]"
            dict lappend grounded $other_net [list $net $value]
        }
    }

    # Cells
    set cells {}
    lappend lines ""
    foreach instance $instances {
        set cell [dict get $spef master $instance]
        lassign [ports $cell_dir $cell] path ports
        dict set cells $cell $path
        set connections {}
        foreach port $ports {
            set node $instance:$port
            if {$port in {VPWR VGND}} {
                lappend connections [string tolower $port]
            } elseif {[dict exists $spef owner $node] && [dict get $spef owner $node] in $nets} {
                lappend connections [name names $node]
            } elseif {$node in $driven} {
                lappend connections [name names $node]
            } elseif {[dict exists $ties $cell] && [dict exists $ties $cell $port]} {
                lappend connections [dict get $ties $cell $port]
            } elseif {[dict exists $spef direction $node] && [dict get $spef direction $node] eq "O"} {
                lappend connections [name names $node]
            } else {
                fail "input $port of $instance ($cell) is on no included net and has no tie"
            }
        }
        lappend lines "x[spice_node $instance] [join $connections] $cell"
    }
    dict create lines $lines cells $cells grounded $grounded kept $kept names $names
}

# The SPICE name of a node, unique over the netlist
proc fev::chain::name {names_variable node} {
    upvar 1 $names_variable names
    set name [spice_node $node]
    if {$name in {"" vpwr vgnd}} {
        fail "node $node has no usable SPICE name"
    }
    if {[dict exists $names $name] && [dict get $names $name] ne $node} {
        fail "nodes [dict get $names $name] and $node both map to $name"
    }
    dict set names $name $node
    return $name
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

proc fev::chain::node_of {built node} {
    set name [spice_node $node]
    if {![dict exists $built names $name]} {
        fail "node $node is not in the netlist"
    }
    return $name
}

# Grounded couplings of one netlist as map records, one for each coupled net
# and for each class of included net, race or static, that reaches it
proc fev::chain::grounded_records {which built statics race} {
    set sums {}
    dict for {net entries} [dict get $built grounded] {
        foreach entry $entries {
            lassign $entry from value
            set class [expr {[dict exists $statics $from] ? "static" : "race"}]
            dict update sums [list $class $net] record {
                if {![info exists record]} {
                    set record {0.0 {}}
                }
                lassign $record total touched
                set total [expr {$total + $value}]
                if {$from ni $touched} {
                    lappend touched $from
                }
                set record [list $total $touched]
            }
        }
    }
    set records {}
    foreach key [lsort -dictionary [dict keys $sums]] {
        lassign $key class net
        lassign [dict get $sums $key] total touched
        set kind [expr {[dict exists $statics $net] ? [dict get $statics $net]
            : $net in $race ? "race" : "other"}]
        lappend records [list grounded $which $class $net $kind [format %.6g $total] \
            [lsort -dictionary $touched]]
    }
    return $records
}

#------------------------------------------------------------------------------
# Map
#------------------------------------------------------------------------------

# Records of a map file by kind, each check for its field count. The bit
# array's map gives its own kinds.
proc fev::chain::read_map {path
        {fields {cell 3 stage 6 challenge 4 arbiter 3 capture 4 launch 5 cut 5 grounded 7 kept 4}}
        {required {cell stage challenge arbiter capture launch cut kept}}
        {what "chain map (run make skew)"}} {
    set map {}
    foreach entry [fev::common::data_lines $path $what {FEV SKEW}] {
        lassign $entry line_number line
        set line [string trim $line]
        if {![string is list $line] || ![dict exists $fields [lindex $line 0]]
                || [llength $line] != [dict get $fields [lindex $line 0]]} {
            fail "$path line $line_number is garbled: $line"
        }
        dict lappend map [lindex $line 0] [lrange $line 1 end]
    }
    foreach kind $required {
        if {![dict exists $map $kind]} {
            fail "$path has no $kind record"
        }
    }
    set index 0
    foreach stage [expr {[dict exists $map stage] ? [dict get $map stage] : {}}] {
        if {[lindex $stage 0] != $index} {
            fail "$path lists stage [lindex $stage 0] where stage $index belongs"
        }
        incr index
    }
    if {![dict exists $map grounded]} {
        dict set map grounded {}
    }
    return $map
}

proc fev::chain::main {arguments} {
    variable generator
    variable root
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/chain_netlist.tcl SPEF CELL_DIR OUTPUT_DIR"
        exit 2
    }
    lassign $arguments spef_path cell_dir output
    set spef [read_spef $spef_path]
    set chain [chain $spef]
    set statics [static_kinds $spef $chain]
    set stages [dict get $chain stages]
    set last [lindex $stages end]
    set command "tclsh $generator [fev::common::display_command $root $arguments]"

    # Nets and instances of each netlist
    set race [list [dict get $chain launch] [dict get $chain start]]
    foreach stage $stages {
        lappend race [dict get $stage ot] [dict get $stage ob]
    }
    set captures [lmap capture [dict get $chain captures] {dict get $capture net}]
    lappend race {*}$captures
    set challenges {}
    set driven {}
    foreach stage $stages {
        if {[dict get $stage c] eq ""} {
            lappend driven [dict get $stage instance]:C
        } else {
            lappend challenges [dict get $stage c]
        }
    }
    set flops [lmap capture [dict get $chain captures] {dict get $capture instance}]
    set arbiter [dict get $chain arbiter]
    set switches [lmap stage $stages {dict get $stage instance}]

    set whole [netlist $spef [concat $race $challenges] $statics \
        [concat [dict get $chain buffer] $switches [list $arbiter] $flops] $cell_dir $driven]
    set cut [netlist $spef [concat [list [dict get $last ot] [dict get $last ob]] $captures] \
        $statics [concat [list $arbiter] $flops] $cell_dir]

    foreach {file built title} [list chain.spice $whole "switch chain as routed" \
            cut.spice $cut "arbiter, last stage nets and capture flops as routed"] {
        write [file join $output $file] "[join [list \
            "* fev_shuttle $title, written by $generator" \
            "* from `$command`" {*}[dict get $built lines]] \n]\n"
    }

    # Map of nodes for the decks and the report
    set records {}
    lappend records "# Written by $generator from `$command`."
    dict for {cell path} [dict get $whole cells] {
        lappend records [list cell $cell $path]
    }
    set index 0
    foreach stage $stages {
        set instance [dict get $stage instance]
        set pins {}
        foreach pin {IT IB OT OB} {
            lappend pins $pin [node_of $whole $instance:$pin]
        }
        lappend records [list stage $index $instance $pins \
            [dict get $stage ot] [dict get $stage ob]]
        set net [dict get $stage c]
        lappend records [list challenge $index \
            [node_of $whole [expr {$net eq "" ? "$instance:C" : [driver $spef $net]}]] $net]
        incr index
    }
    set pins {}
    foreach pin {T B Q QN} {
        lappend pins $pin [node_of $whole $arbiter:$pin]
    }
    lappend records [list arbiter $arbiter $pins]
    foreach capture [dict get $chain captures] {
        lappend records [list capture [dict get $capture output] [dict get $capture instance] \
            [dict get $capture net]]
    }
    set launch [dict get $chain launch]
    lappend records [list launch [node_of $whole [driver $spef $launch]] $launch \
        [dict get $chain buffer] [dict get $chain start]]
    set ramps {}
    foreach {pin side} {T ot B ob} {
        set net [dict get $last $side]
        lappend ramps $pin [node_of $cut [driver $spef $net]]
    }
    set probes {}
    foreach pin {T B Q QN} {
        lappend probes $pin [node_of $cut $arbiter:$pin]
    }
    lappend records [list cut $ramps $probes [dict get $last ot] [dict get $last ob]]
    lappend records {*}[grounded_records chain $whole $statics $race]
    lappend records {*}[grounded_records cut $cut $statics $race]
    foreach {which built} [list chain $whole cut $cut] {
        set values [dict get $built kept]
        lappend records [list kept $which [llength $values] \
            [format %.6g [tcl::mathop::+ 0.0 {*}$values]]]
    }
    write [file join $output chain.map] "[join $records \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run chain_netlist {FEV SKEW} fev::chain::main $argv
}
