#------------------------------------------------------------------------------
# bits_netlist.tcl  Routed bit array of fev_shuttle as SPICE
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] chain_netlist.tcl]

namespace eval fev::bits {
    variable generator checks/bits_netlist.tcl
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable bit_cell  fev_xcbit_1
    variable load_cell fev_inv_1
    variable devices   {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
}

proc fev::bits::fail {message} {
    return -code error -errorcode {FEV BITS} $message
}

# The chain's SPEF and netlist procedures raise their own error code
proc fev::bits::guarded {script} {
    try {
        uplevel 1 $script
    } trap {FEV SKEW} {message} {
        fail $message
    }
}

proc fev::bits::read_file {path what} {
    fev::common::read_file $path $what {FEV BITS}
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

# Devices of a cell's extracted subcircuit as {name model}, and its nodes
proc fev::bits::cell_devices {cell_dir cell} {
    variable devices
    set path [file join $cell_dir $cell.spice]
    set text [read_file $path "extracted netlist (run signoff extract)"]
    set inside 0
    set result {}
    set nodes {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match -nocase .ends* [lindex $words 0]]} {
            break
        }
        if {[string match -nocase x* [lindex $words 0]]} {
            set model [lindex $words 5]
            if {$model ni $devices} {
                fail "$path: device [lindex $words 0] of $cell is a $model"
            }
            lappend result [list [lindex $words 0] $model]
            lappend nodes {*}[lrange $words 1 4]
        }
    }
    if {!$inside} {
        fail "$path has no subcircuit $cell"
    }
    if {![llength $result]} {
        fail "$path: $cell has no device"
    }
    list $result [lsort -unique $nodes]
}

# Input pin capacitance in farads of a Liberty cell
proc fev::bits::pin_capacitance {liberty cell pin} {
    set text [read_file $liberty Liberty]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(ff|pf)\s*\)} $text -> scale unit]} {
        fail "$liberty states no capacitive_load_unit"
    }
    set scale [expr {$scale * ($unit eq "pf" ? 1e-12 : 1e-15)}]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        fail "$liberty has no cell $cell"
    }
    set next [string first "cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next - 1}]]
    set at [string first "pin ($pin)" $body]
    set after [string first "pin (" $body [expr {$at + 1}]]
    set group [string range $body $at [expr {$after < 0 ? "end" : $after - 1}]]
    if {$at < 0 || ![regexp {(?n)^\s*capacitance\s*:\s*(\S+)\s*;} $group -> value]
            || ![string is double -strict $value] || $value <= 0} {
        fail "$liberty gives no capacitance for pin $pin of $cell"
    }
    expr {$value * $scale}
}

#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------

# The bits in index order, each with its nets, loads and the pins that the
# loads drive
proc fev::bits::bit_array {spef} {
    variable bit_cell
    variable load_cell
    set cells [fev::chain::instances_of $spef $bit_cell]
    if {![llength $cells]} {
        fail "array: the SPEF connects no $bit_cell"
    }
    set bits {}
    set equalise ""
    foreach instance $cells {
        if {![regexp {\[([0-9]+)\]} $instance -> index]} {
            fail "array: $instance carries no bit index"
        }
        if {[dict exists $bits $index]} {
            fail "array: two bits with index $index"
        }
        set bit [dict create instance $instance]
        set eq [fev::chain::pin_net $spef $instance EQ]
        if {$equalise eq ""} {
            set equalise $eq
        } elseif {$eq ne $equalise} {
            fail "array: $instance is equalised by $eq, the others by $equalise"
        }
        foreach pin {Q QN} {
            set net [fev::chain::pin_net $spef $instance $pin]
            set loads [fev::chain::net_pins $spef $net I]
            if {[llength $loads] != 1} {
                fail "array: $pin net $net of $instance reaches [llength $loads] inputs, expected one"
            }
            lassign [fev::chain::split_node [lindex $loads 0]] load
            if {[dict get $spef master $load] ne $load_cell} {
                fail "array: $pin of $instance drives a [dict get $spef master $load], expected $load_cell"
            }
            set output [fev::chain::pin_net $spef $load Y]
            set pins {}
            foreach node [fev::chain::net_pins $spef $output I] {
                lassign [fev::chain::split_node $node] gate gate_pin
                lappend pins [list $gate $gate_pin [dict get $spef master $gate]]
            }
            dict set bit [string tolower $pin] [dict create net $net load $load output $output pins $pins]
        }
        dict set bits $index $bit
    }
    if {[llength [dict keys $bits]] != [llength $cells]} {
        fail "array: bit indices repeat"
    }
    set ordered {}
    foreach index [lsort -integer [dict keys $bits]] {
        lappend ordered $index [dict get $bits $index]
    }
    dict create bits $ordered equalise $equalise
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::bits::build {arguments} {
    variable generator
    variable root
    variable bit_cell
    variable load_cell
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh checks/bits_netlist.tcl SPEF CELL_DIR LIBERTY OUTPUT_DIR"
        exit 2
    }
    lassign $arguments spef_path cell_dir liberty output
    set command "tclsh $generator [fev::common::display_command $root $arguments]"
    set spef [guarded {fev::chain::read_spef $spef_path}]
    set array [bit_array $spef]
    set equalise [dict get $array equalise]

    # The pair's nodes are named a and b in the extracted cell
    lassign [cell_devices $cell_dir $bit_cell] -> nodes
    foreach node {a b} {
        if {$node ni $nodes} {
            fail "the extracted $bit_cell has no node $node"
        }
    }

    set nets [list $equalise]
    set instances {}
    set gate_pins {}
    dict for {index bit} [dict get $array bits] {
        lappend instances [dict get $bit instance]
        foreach side {q qn} {
            set record [dict get $bit $side]
            lappend nets [dict get $record net] [dict get $record output]
            lappend instances [dict get $record load]
            lappend gate_pins {*}[dict get $record pins]
        }
    }
    set statics {VPWR rail VGND rail vpwr rail vgnd rail}
    set built [guarded {fev::chain::netlist $spef $nets $statics $instances $cell_dir}]

    # The decoder gates that the loads drive stand as their Liberty pin
    # capacitance. As cells they would double the run time of every release
    # for a load two inverters away from the pair.
    set lines [dict get $built lines]
    lappend lines "" "* Decoder inputs"
    set count 0
    set capacitances {}
    foreach entry $gate_pins {
        lassign $entry gate pin cell
        if {![dict exists $capacitances $cell $pin]} {
            dict set capacitances $cell $pin [pin_capacitance $liberty $cell $pin]
        }
        set node [guarded {fev::chain::node_of $built $gate:$pin}]
        lappend lines "cdecoder[incr count] $node vgnd [format %.6g [dict get $capacitances $cell $pin]]"
    }
    fev::chain::write [file join $output array.spice] "[join [list \
        "* fev_shuttle bit array as routed, written by $generator" \
        "* from `$command`" {*}$lines] \n]\n"

    # Map for the decks and the report
    set records [list "# Written by $generator from `$command`."]
    dict for {cell path} [dict get $built cells] {
        lappend records [list cell $cell $path]
        lassign [cell_devices $cell_dir $cell] devices
        lappend records [list devices $cell $devices]
    }
    lappend records [list equalise [guarded {fev::chain::node_of $built $equalise}] $equalise]
    dict for {index bit} [dict get $array bits] {
        set instance [dict get $bit instance]
        set cell_node x[fev::chain::spice_node $instance]
        set nodes [list A $cell_node.a B $cell_node.b]
        foreach side {q qn} {
            lappend nodes [string toupper $side] \
                [guarded {fev::chain::node_of $built $instance:[string toupper $side]}]
        }
        set loads [lmap side {q qn} {
            list x[fev::chain::spice_node [dict get $bit $side load]] $load_cell
        }]
        lappend records [list bit $index $instance $nodes $loads \
            [dict get $bit q net] [dict get $bit qn net]]
    }
    foreach entry $gate_pins {
        lassign $entry gate pin cell
        lappend records [list decoder $gate $pin $cell [format %.6g [dict get $capacitances $cell $pin]]]
    }
    lappend records {*}[fev::chain::grounded_records array $built $statics $nets]
    fev::chain::write [file join $output bits.map] "[join $records \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run bits_netlist {FEV BITS} fev::bits::build $argv
}
