#------------------------------------------------------------------------------
# datasheet.tcl  Datasheet page and outline drawing of each cell
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]
source [file join [file dirname [file normalize [info script]]] logic.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks common.tcl]

namespace eval fev::sheet {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable generator char/datasheet.tcl
    variable corners   {tt_025C_3v30 ss_100C_3v00}

    # Every table is read at this input slew (ns) and at two loads: this
    # one (pF) and this many copies of the arc's own input pin.
    variable slew   0.1
    variable load   0.01
    variable fanout 4

    variable kit_library sky130_fd_sc_hd
    variable kit_corner  tt_025C_1v80

    # Drawing scale (px per um), margin (px) and layer colours
    variable scale  40
    variable margin 12
    variable colours {nwell #cfe8c8 pwell #f3e2c7 li1 #b07cc6 met1 #5b8fd0 met2 #d08a4a}

    # Nearest kit cell by function and drive, and how many of it make one
    # of ours. fev_xcbit_1 has none.
    variable context {
        fev_inv_1   {cell inv_1         count 1}
        fev_inv_2   {cell inv_2         count 1}
        fev_buf_4   {cell buf_4         count 1}
        fev_nand2_1 {cell nand2_2       count 1}
        fev_conb_1  {cell conb_1        count 1}
        fev_dfrtp_1 {cell dfrtp_1       count 1}
        fev_pufsw_1 {cell mux2_1        count 2}
        fev_arb_1   {cell nand2_1       count 2}
        fev_xcbit_1 {}
        fev_tap_1   {cell tapvpwrvgnd_1 count 1}
        fev_fill_1  {cell fill_1        count 1}
        fev_fill_2  {cell fill_2        count 1}
    }

    variable context_notes {
        fev_nand2_1 {fev_nand2_1 is drawn as a 2x drive, so the nearest kit cell is nand2_2 and
            not nand2_1.}
        fev_pufsw_1 {Each path of fev_pufsw_1 is a 2:1 multiplexer, so two mux2_1 stand for one
            switch. The figures are those of one mux2_1, and the area below is that of two.}
        fev_arb_1 {fev_arb_1 is a latch of two cross-coupled NAND gates, so two nand2_1 stand for
            it. Its output inverters have no counterpart. The figures are those of one nand2_1,
            and the area below is that of two.}
        fev_xcbit_1 {The kit has no cell like fev_xcbit_1, a cross-coupled pair that is released
            from equalisation, so no kit cell is shown.}
    }

    # How the PUF and bit cells are used in the block
    variable usage {
        fev_pufsw_1 {Sixteen fev_pufsw_1 form the delay chain of the block's arbiter PUF, one per
            row in a single column on a common axis, with OT and OB of each stage driving IT and
            IB of the next over a mirrored pair of straight met2 wires. C takes one bit of the
            challenge register. At C = 0 each input passes straight through, and at C = 1 the
            two paths cross. Both paths must have the same delay, so the skew row below limits
            the difference between them.}
        fev_arb_1 {fev_arb_1 ends the chain and decides which of T and B rose first. Between
            races T = B = 0 and the latch is idle (Q = QN = 0). Two fev_dfrtp_1 capture Q and QN
            on the clock edge after the one that registers launch, and a response is valid only
            when the two captured outputs differ. The bias row below is the arrival difference at which the decision
            changes in the nominal layout.}
        fev_xcbit_1 {Eight fev_xcbit_1 in the block share one EQ, and Q and QN of each bit drive
            one fev_inv_1 each. While EQ is high both outputs are held high. When EQ falls the
            pair resolves by mismatch and noise to Q = !QN, and the addressed bit is captured
            on both sides by fev_dfrtp_1 through the decoder. The read sequence waits longer
            than the resolve row below after EQ falls.}
    }
}

#------------------------------------------------------------------------------
# Errors and formatting
#------------------------------------------------------------------------------

proc fev::sheet::fail {message} {
    return -code error -errorcode {FEV SHEET} $message
}

# Run a reader of fev::char, whose errors come back as the writer's own
proc fev::sheet::checked {what script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq {FEV SHEET}} {
            return -options $options $result
        }
        fail "$what: [regsub {^(liberty|char): } $result ""]"
    }
    return $result
}

proc fev::sheet::shown {path} {
    variable root
    fev::common::display_path $root [file normalize $path]
}

proc fev::sheet::read_text {path what} {
    if {[catch {fev::common::read_file $path $what {FEV SHEET}} text]} {
        fail [regsub {^no (.*) (\S+)$} $text "no \\1 [shown $path]"]
    }
    return $text
}

proc fev::sheet::ps {value} {
    format %.1f [expr {$value * 1000.0}]
}

proc fev::sheet::femto {value} {
    format %.2f [expr {$value * 1000.0}]
}

proc fev::sheet::energy {value} {
    format %.1f [expr {$value * 1000.0}]
}

proc fev::sheet::nanowatt {value} {
    format %.3g $value
}

proc fev::sheet::micron {value} {
    format %.3f $value
}

# A value in a unit, or an empty cell where the Liberty gives none
proc fev::sheet::shown_value {unit value} {
    if {$value eq ""} {
        return ""
    }
    $unit $value
}

# Words of a paragraph written across several source lines
proc fev::sheet::paragraph {text} {
    regsub -all {\s+} [string trim $text] " "
}

proc fev::sheet::escape {text} {
    string map {| \\|} $text
}

#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

proc fev::sheet::library_from_text {text path corner} {
    set items [checked [shown $path] {fev::char::parse_liberty $text}]
    if {[llength $items] != 1 || [lindex $items 0 1] ne "library"} {
        fail "[shown $path] holds no single library group"
    }
    set body [lindex $items 0 3]
    set where [shown $path]

    # Units that every figure on the page assumes
    foreach {name expected} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW} {
        set value [checked $where {fev::char::attribute $body $name}]
        if {$value ne $expected} {
            fail "$where gives $name $value, and the writer reads $expected only"
        }
    }
    set capacitance [checked $where {fev::char::attribute $body capacitive_load_unit}]
    if {[llength $capacitance] != 2 || ![string is double -strict [lindex $capacitance 0]]
            || [lindex $capacitance 0] != 1 || [string tolower [lindex $capacitance 1]] ne "pf"} {
        fail "$where gives capacitive_load_unit ($capacitance), and the writer reads (1, pf) only"
    }

    set name [checked $where {fev::char::attribute $body default_operating_conditions}]
    if {$name ne $corner} {
        fail "$where is at $name, not at $corner"
    }
    set conditions {}
    foreach group [fev::char::groups $body operating_conditions] {
        if {[lindex $group 2] eq $name} {
            set conditions [lindex $group 3]
        }
    }
    if {$conditions eq {}} {
        fail "$where has no operating_conditions group $name"
    }
    set voltage [checked $where {fev::char::attribute $conditions voltage}]

    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [fev::char::groups $body $kind] {
            dict set templates [lindex $group 2] [lindex $group 3]
        }
    }
    set cells {}
    foreach group [fev::char::groups $body cell] {
        dict set cells [lindex $group 2] [lindex $group 3]
    }
    dict create path $path corner $corner voltage $voltage templates $templates cells $cells
}

proc fev::sheet::read_library {path corner} {
    library_from_text [read_text $path Liberty] $path $corner
}

# The end of a group that opens at a brace, skipping strings and comments
proc fev::sheet::group_end {text open} {
    set depth 0
    set position $open
    while {[regexp -indices -start $position {[{}"]|/\*} $text found]} {
        set at [lindex $found 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set position [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set position [expr {$at + 1}]
            }
            "\"" {
                set close [string first "\"" $text [expr {$at + 1}]]
                if {$close < 0} {
                    return -1
                }
                set position [expr {$close + 1}]
            }
            default {
                set close [string first "*/" $text [expr {$at + 2}]]
                if {$close < 0} {
                    return -1
                }
                set position [expr {$close + 2}]
            }
        }
    }
    return -1
}

# The kit's Liberty is large, so only its head and the named cells are
# parsed, once.
proc fev::sheet::read_kit_library {path names corner} {
    set text [read_text $path "kit Liberty"]
    if {![regexp -indices {\n[ \t]*cell[ \t]*\(} $text first]} {
        fail "[shown $path] holds no cell"
    }
    set parts [list [string range $text 0 [lindex $first 0]]]
    foreach name $names {
        set pattern "\\n\[ \\t\]*cell\[ \\t\]*\\(\[ \\t\]*\"?$name\"?\[ \\t\]*\\)\[ \\t\\n\]*\\\{"
        if {![regexp -indices $pattern $text found]} {
            fail "[shown $path] has no cell $name"
        }
        set end [group_end $text [lindex $found 1]]
        if {$end < 0} {
            fail "[shown $path]: cell $name is never closed"
        }
        lappend parts [string range $text [lindex $found 0] $end]
    }
    lappend parts "\n\}\n"
    library_from_text [join $parts \n] $path $corner
}

# The table's variables: the first must be a slew, the second, if any, a
# load or the constrained pin's slew.
proc fev::sheet::table_variables {library table what} {
    set template [lindex $table 2]
    set templates [dict get $library templates]
    if {![dict exists $templates $template]} {
        fail "[shown [dict get $library path]]: $what uses template $template, which is not defined"
    }
    set body [dict get $templates $template]
    set first [checked "[shown [dict get $library path]] template $template" {
        fev::char::attribute $body variable_1}]
    if {$first ni {input_net_transition input_transition_time related_pin_transition}} {
        fail "[shown [dict get $library path]]: template $template has variable_1 $first, not a slew"
    }
    if {[catch {fev::char::attribute $body variable_2} second]} {
        return [list $first]
    }
    if {$second ni {total_output_net_capacitance constrained_pin_transition}} {
        fail "[shown [dict get $library path]]: template $template has variable_2 $second,\
            which the writer does not read"
    }
    list $first $second
}

# A table at the page's slew and the given load, by bilinear interpolation
# (linear for a table over one index)
proc fev::sheet::table_value {library table what {load ""}} {
    variable slew
    set variables [table_variables $library $table $what]
    set where "[shown [dict get $library path]]: $what"
    if {[llength $variables] == 1} {
        return [checked $where {fev::char::lookup_line $table $slew}]
    }
    if {[lindex $variables 1] eq "constrained_pin_transition"} {
        return [checked $where {fev::char::lookup $table $slew $slew}]
    }
    if {$load eq ""} {
        fail "$where needs a load"
    }
    checked $where {fev::char::lookup $table $slew $load}
}

proc fev::sheet::optional {body name} {
    if {[catch {fev::char::attribute $body $name} value]} {
        return ""
    }
    return $value
}

proc fev::sheet::one_table {body kind what} {
    set tables [fev::char::groups $body $kind]
    if {[llength $tables] > 1} {
        fail "$what has [llength $tables] $kind tables"
    }
    lindex $tables 0
}

# Pins, arcs, energies, limits and leakage of one cell of a library
proc fev::sheet::cell_view {library cell} {
    set where "[shown [dict get $library path]]: $cell"
    if {![dict exists $library cells $cell]} {
        fail "[shown [dict get $library path]] has no cell $cell"
    }
    set body [dict get $library cells $cell]

    set view [dict create name $cell area [checked $where {fev::char::attribute $body area}] \
        leakage [checked $where {fev::char::attribute $body cell_leakage_power}] \
        states {} pins {} arcs {} energies {} limits {} ff {}]
    foreach group [fev::char::groups $body leakage_power] {
        dict lappend view states [checked "$where leakage_power" {
            fev::char::attribute [lindex $group 3] value}]
    }
    foreach group [fev::char::groups $body ff] {
        set ff [dict create state [lindex $group 2 0]]
        foreach key {next_state clocked_on clear preset} {
            dict set ff $key [optional [lindex $group 3] $key]
        }
        dict set view ff $ff
    }

    foreach group [fev::char::groups $body pin] {
        set pin [lindex $group 2]
        set pin_body [lindex $group 3]
        set entry [dict create direction [checked "$where pin $pin" {
            fev::char::attribute $pin_body direction}]]
        foreach key {capacitance max_capacitance function} {
            dict set entry $key [optional $pin_body $key]
        }
        dict set view pins $pin $entry

        foreach timing [fev::char::groups $pin_body timing] {
            set timing_body [lindex $timing 3]
            set related [checked "$where pin $pin timing" {fev::char::attribute $timing_body related_pin}]
            set type [optional $timing_body timing_type]
            if {$type eq ""} {
                set type combinational
            }
            set what "$cell $related to $pin ($type)"
            switch -- $type {
                combinational - rising_edge - falling_edge {
                    set needed {cell_rise cell_fall rise_transition fall_transition}
                }
                clear {
                    set needed {cell_fall fall_transition}
                }
                preset {
                    set needed {cell_rise rise_transition}
                }
                setup_rising - hold_rising - recovery_rising - removal_rising
                - setup_falling - hold_falling - recovery_falling - removal_falling
                - min_pulse_width {
                    set needed {}
                }
                default {
                    fail "$where: $related to $pin has timing_type $type, which the writer does not read"
                }
            }
            set tables {}
            foreach kind {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                set table [one_table $timing_body $kind "[shown [dict get $library path]]: $what"]
                if {$table ne {}} {
                    dict set tables $kind $table
                }
            }
            foreach kind $needed {
                if {![dict exists $tables $kind]} {
                    fail "[shown [dict get $library path]]: $what has no $kind table"
                }
            }
            set arc [dict create related $related pin $pin type $type \
                sense [optional $timing_body timing_sense] tables $tables]
            if {$needed ne {}} {
                dict lappend view arcs $arc
            } else {
                if {![dict exists $tables rise_constraint] && ![dict exists $tables fall_constraint]} {
                    fail "[shown [dict get $library path]]: $what has no constraint table"
                }
                dict lappend view limits $arc
            }
        }

        foreach power [fev::char::groups $pin_body internal_power] {
            set power_body [lindex $power 3]
            set related [optional $power_body related_pin]
            set tables {}
            foreach kind {rise_power fall_power} {
                set table [one_table $power_body $kind "$where pin $pin internal_power"]
                if {$table ne {}} {
                    dict set tables $kind $table
                }
            }
            dict lappend view energies [dict create related $related pin $pin tables $tables]
        }
    }
    return $view
}

proc fev::sheet::input_pins {view} {
    set result {}
    dict for {pin entry} [dict get $view pins] {
        if {[dict get $entry direction] eq "input"} {
            lappend result $pin
        }
    }
    return $result
}

# An arc's name, with its sense where another arc joins the same pins
proc fev::sheet::arc_label {view arc} {
    set text "[dict get $arc related] to [dict get $arc pin]"
    set notes {}
    switch -- [dict get $arc type] {
        rising_edge  {lappend notes "rising edge"}
        falling_edge {lappend notes "falling edge"}
        clear        {lappend notes clear}
        preset       {lappend notes preset}
    }
    set twins 0
    foreach other [dict get $view arcs] {
        if {[dict get $other related] eq [dict get $arc related] && [dict get $other pin] eq [dict get $arc pin]} {
            incr twins
        }
    }
    if {$twins > 1} {
        lappend notes [string map {_ " "} [dict get $arc sense]]
    }
    if {[llength $notes]} {
        append text " ([join $notes {, }])"
    }
    return $text
}

# The two loads of an arc (pF): the fixed one and fanout 4 of its input
proc fev::sheet::arc_loads {view arc where} {
    variable load
    variable fanout
    set related [dict get $arc related]
    set capacitance ""
    if {[dict exists $view pins $related capacitance]} {
        set capacitance [dict get $view pins $related capacitance]
    }
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        fail "$where: input $related of [dict get $view name] has no capacitance"
    }
    list $load [expr {$fanout * $capacitance}]
}

# Rows of delay and output transition: an arc at each of its two loads. A
# load above the output's max_capacitance is not read, because the tables
# end there, and is named in the notes.
proc fev::sheet::timing_rows {library view {notesVar ""}} {
    variable fanout
    if {$notesVar ne ""} {
        upvar 1 $notesVar notes
    }
    set where [shown [dict get $library path]]
    set rows {}
    foreach arc [dict get $view arcs] {
        set label [arc_label $view $arc]
        set limit [dict get $view pins [dict get $arc pin] max_capacitance]
        lassign [arc_loads $view $arc $where] fixed loaded
        foreach value [list $fixed $loaded] tag [list "" " (fanout $fanout)"] {
            set row [list $label "[femto $value]$tag"]
            if {$limit ne "" && $value > $limit} {
                lappend notes "$label at [femto $value] fF (max_capacitance [femto $limit] fF)"
                lappend rows [concat $row [lrepeat 4 "over limit"]]
                continue
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $arc tables $kind]} {
                    lappend row [ps [table_value $library [dict get $arc tables $kind] \
                        "[dict get $view name] $label $kind" $value]]
                } else {
                    lappend row ""
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Each sequential limit as {key label reference value} in ps
proc fev::sheet::limit_values {library view} {
    set result {}
    foreach arc [dict get $view limits] {
        set type [dict get $arc type]
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        foreach kind {rise_constraint fall_constraint} edge {rise fall} {
            if {![dict exists $arc tables $kind]} {
                continue
            }
            set value [table_value $library [dict get $arc tables $kind] \
                "[dict get $view name] $pin $type $kind"]
            if {$type eq "min_pulse_width"} {
                set limit "pulse width"
                set label "$pin [expr {$edge eq "rise" ? "high" : "low"}]"
                set reference ""
            } else {
                lassign [split $type _] limit clock
                set label "$pin $edge"
                set reference "$related [string map {rising rise falling fall} $clock]"
            }
            lappend result [list [list $type $pin $related $edge] $limit $label $reference [ps $value]]
        }
    }
    return $result
}

proc fev::sheet::energy_rows {library view} {
    variable load
    set rows {}
    foreach entry [dict get $view energies] {
        set related [dict get $entry related]
        set label [expr {$related eq "" ? "[dict get $entry pin] alone" :
            "$related to [dict get $entry pin]"}]
        set values {}
        foreach kind {rise_power fall_power} {
            if {[dict exists $entry tables $kind]} {
                lappend values [table_value $library [dict get $entry tables $kind] \
                    "[dict get $view name] $label $kind" $load]
            } else {
                lappend values ""
            }
        }
        set known [lsearch -all -inline -not -exact $values ""]
        if {![llength $known]} {
            fail "[shown [dict get $library path]]: internal_power of [dict get $view name] $label\
                has no table"
        }
        set mean [expr {[tcl::mathop::+ {*}$known] / [llength $known]}]
        lappend rows [list $label {*}[lmap value $values {shown_value energy $value}] [energy $mean]]
    }
    return $rows
}

proc fev::sheet::leakage_row {corner view} {
    set states [dict get $view states]
    set row [list $corner [nanowatt [dict get $view leakage]]]
    if {[llength $states]} {
        lappend row [nanowatt [tcl::mathfunc::min {*}$states]] [nanowatt [tcl::mathfunc::max {*}$states]] \
            [llength $states]
    } else {
        lappend row "" "" 0
    }
    return $row
}

#------------------------------------------------------------------------------
# LEF
#------------------------------------------------------------------------------

proc fev::sheet::read_site {path} {
    set text [read_text $path "site LEF"]
    if {![regexp {\mSITE\s+(\S+)\s.*?\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> name width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        fail "[shown $path] has no SITE with a SIZE"
    }
    dict create name $name width $width height $height
}

proc fev::sheet::read_cell_lef {path} {
    checked [shown $path] {fev::common::parse_lef [read_text $path LEF] [shown $path] sheet}
}

proc fev::sheet::kit_macro {text path name} {
    if {![regexp -indices "\\nMACRO $name\\n" $text start]
            || ![regexp -indices -start [lindex $start 1] "\\nEND $name\\n" $text end]} {
        fail "[shown $path] has no MACRO $name"
    }
    checked [shown $path] {fev::common::parse_lef [string range $text {*}[list [lindex $start 0] \
        [lindex $end 1]]] [shown $path] sheet}
}

# Layers of a pin's port shapes, in order of first use
proc fev::sheet::pin_layers {macro pin} {
    set layers {}
    foreach shape [dict get $macro shapes] {
        lassign $shape owner layer
        if {$owner eq $pin && $layer ni $layers} {
            lappend layers $layer
        }
    }
    return $layers
}

#------------------------------------------------------------------------------
# Verilog model
#------------------------------------------------------------------------------

# Ports, regs, gates, assignments and flip-flops of a cell's Verilog model.
# Only the forms that the library's models use are read; anything else
# fails, so that no function goes unchecked.
proc fev::sheet::read_verilog {path cell} {
    set where [shown $path]
    set text [read_text $path "Verilog model"]
    set description ""
    regexp -line "^//\\s*[file tail $path]\\s+(.+?)\\s*$" $text -> description

    regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all -line {^\s*`.*$} $text "" text
    regsub {\mspecify\M.*\mendspecify\M} $text "" text
    if {![regexp "\\mmodule\\s+$cell\\s*\\((\[^;\]*)\\)\\s*;(.*)\\mendmodule\\M" $text -> header body]} {
        fail "$where has no module $cell"
    }

    set model [dict create description $description inputs {} outputs {} regs {} drivers {} flops {} \
        others {}]
    foreach {- direction name} [regexp -all -inline {\m(input|output|inout)\s+(?:wire\s+|reg\s+)?([A-Za-z_]\w*)} \
            $header] {
        switch -- $direction {
            input  {dict lappend model inputs $name}
            output {dict lappend model outputs $name}
            inout {
                if {$name ni {VPWR VGND}} {
                    fail "$where: inout port $name is not a supply"
                }
            }
        }
    }

    set body [string trim $body]
    while {$body ne ""} {
        if {[regexp {^always\s*@\s*\(([^)]*)\)\s*(.*)$} $body -> sensitivity rest]} {
            if {[regexp {^begin\M(.*)$} $rest -> rest]} {
                set depth 1
                set position 0
                while {$depth > 0} {
                    if {![regexp -indices -start $position {\m(begin|end)\M} $rest found]} {
                        fail "$where: an always block has no end"
                    }
                    incr depth [expr {[string range $rest {*}$found] eq "begin" ? 1 : -1}]
                    set position [expr {[lindex $found 1] + 1}]
                }
                set inner [string range $rest 0 [lindex $found 0]-1]
                set body [string trim [string range $rest $position end]]
            } else {
                set semicolon [string first ";" $rest]
                if {$semicolon < 0} {
                    fail "$where: an always block has no end"
                }
                set inner [string range $rest 0 $semicolon]
                set body [string trim [string range $rest $semicolon+1 end]]
            }
            set sensitivity [regsub -all {\s+} [string trim $sensitivity] " "]
            if {[regexp {^posedge (\w+) or negedge (\w+)$} $sensitivity -> clock clear]
                    && [regexp "^if\\(!$clear\\)(\\w+)<=1'b0;else\\1<=(\\w+);\$" \
                        [regsub -all {\s+} $inner ""] -> reg data]} {
                dict lappend model flops [dict create reg $reg clock $clock clear $clear data $data]
            } else {
                foreach {- reg} [regexp -all -inline {(\w+)\s*<=} $inner] {
                    if {$reg ni [dict get $model others]} {
                        dict lappend model others $reg
                    }
                }
            }
            continue
        }

        set semicolon [string first ";" $body]
        if {$semicolon < 0} {
            fail "$where: statement '[string range $body 0 40]' has no ';'"
        }
        set statement [regsub -all {\s+} [string trim [string range $body 0 $semicolon-1]] " "]
        set body [string trim [string range $body $semicolon+1 end]]
        if {[regexp {^wire [A-Za-z_]\w*(?: ?, ?[A-Za-z_]\w*)*$} $statement]} {
            continue
        }
        if {[regexp {^reg ([A-Za-z_]\w*)(?: ?= ?1'b[01])?$} $statement -> reg]} {
            dict lappend model regs $reg
        } elseif {[regexp {^(not|buf|nand|and|or|nor|xor|xnor) ?(?:[A-Za-z_]\w* ?)?\((.*)\)$} \
                $statement -> kind terminals]} {
            set nets [lmap net [split $terminals ,] {string trim $net}]
            if {[llength $nets] < 2 || ($kind in {not buf} && [llength $nets] != 2)} {
                fail "$where: gate '$statement' has the wrong number of terminals"
            }
            dict lappend model drivers [list [lindex $nets 0] $kind [lrange $nets 1 end]]
        } elseif {[regexp {^assign ([A-Za-z_]\w*) ?= ?(.+)$} $statement -> net expression]} {
            dict lappend model drivers [list $net assign $expression]
        } else {
            fail "$where: statement '$statement' is not one the writer reads"
        }
    }

    foreach flop [dict get $model flops] {
        if {[dict get $flop reg] ni [dict get $model regs]} {
            fail "$where: flip-flop [dict get $flop reg] is not declared as a reg"
        }
    }
    foreach reg [dict get $model others] {
        if {$reg ni [dict get $model regs]} {
            fail "$where: always block assigns $reg, which is not declared as a reg"
        }
    }
    if {[llength [dict get $model drivers]] > 10} {
        fail "$where: more than 10 driven nets"
    }
    return $model
}

proc fev::sheet::verilog_value {expression values where} {
    set text [regsub -all {1'b([01])} $expression {\1}]
    if {![regexp {^[A-Za-z0-9_ ~!&|^?:()]+$} $text]} {
        fail "$where: expression '$expression' is not one the writer reads"
    }
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $text] {
        if {![dict exists $values $name]} {
            fail "$where: expression '$expression' uses $name, which is no input, reg or net"
        }
    }
    set text [string map {~ !} $text]
    set text [regsub -all {[A-Za-z_]\w*} $text {[dict get $values \0]}]
    expr "($text) ? 1 : 0"
}

proc fev::sheet::gate_value {kind inputs values} {
    set levels [lmap net $inputs {dict get $values $net}]
    set ones [llength [lsearch -all $levels 1]]
    switch -- $kind {
        buf  {return [lindex $levels 0]}
        not  {return [expr {![lindex $levels 0]}]}
        and  {return [expr {$ones == [llength $levels]}]}
        nand {return [expr {$ones != [llength $levels]}]}
        or   {return [expr {$ones > 0}]}
        nor  {return [expr {$ones == 0}]}
        xor  {return [expr {$ones % 2}]}
        xnor {return [expr {1 - $ones % 2}]}
    }
}

# The output levels of every stable state of the model's gates and
# assignments at the given inputs and regs, as a sorted list of lists
proc fev::sheet::stable_outputs {model levels where} {
    set driven [lmap driver [dict get $model drivers] {lindex $driver 0}]
    foreach output [dict get $model outputs] {
        if {$output ni $driven} {
            fail "$where: output $output is driven by no gate or assignment"
        }
    }
    set found {}
    foreach guess [fev::char::assignments $driven] {
        set values [dict merge $levels $guess]
        set stable 1
        foreach driver [dict get $model drivers] {
            lassign $driver net kind terminals
            foreach net_name [expr {$kind eq "assign" ? {} : $terminals}] {
                if {![dict exists $values $net_name]} {
                    fail "$where: gate input $net_name is no input, reg or net"
                }
            }
            set value [expr {$kind eq "assign" ? [verilog_value $terminals $values $where]
                : [gate_value $kind $terminals $values]}]
            if {$value != [dict get $values $net]} {
                set stable 0
                break
            }
        }
        if {$stable} {
            lappend found [lmap output [dict get $model outputs] {dict get $values $output}]
        }
    }
    if {![llength $found]} {
        fail "$where: the gates have no stable state at [dict values $levels]"
    }
    lsort -unique $found
}

# Each output at each input: a level, a reg's name (or its inverse), or
# "held" where the gates keep more than one stable state
proc fev::sheet::model_table {model where} {
    set inputs [dict get $model inputs]
    set regs [dict get $model regs]
    set outputs [dict get $model outputs]
    set rows {}
    foreach levels [fev::char::assignments $inputs] {
        set by_reg {}
        foreach state [fev::char::assignments $regs] {
            lappend by_reg $state [stable_outputs $model [dict merge $levels $state] $where]
        }
        set row [dict values $levels]
        set index 0
        foreach output $outputs {
            set seen {}
            set held 0
            foreach {state found} $by_reg {
                if {[llength $found] > 1} {
                    set held 1
                }
                lappend seen $state [lsort -unique [lmap tuple $found {lindex $tuple $index}]]
            }
            set values [lsort -unique [concat {*}[dict values $seen]]]
            if {[llength $values] == 1} {
                lappend row [lindex $values 0]
            } elseif {$held} {
                lappend row held
            } else {
                set named ""
                foreach reg $regs {
                    foreach {form same} [list $reg 1 "!$reg" 0] {
                        set follows 1
                        dict for {state value} $seen {
                            if {$value != ([dict get $state $reg] == $same)} {
                                set follows 0
                            }
                        }
                        if {$follows && $named eq ""} {
                            set named $form
                        }
                    }
                }
                if {$named eq ""} {
                    fail "$where: $output depends on the regs in a way the writer cannot tabulate"
                }
                lappend row $named
            }
            incr index
        }
        lappend rows $row
    }
    return $rows
}

#------------------------------------------------------------------------------
# Function
#------------------------------------------------------------------------------

# The function section's text and table, checked between the Liberty of
# both corners and the Verilog model
proc fev::sheet::function_section {cell views model verilog_path} {
    set where [shown $verilog_path]
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set tt [lindex $views 0]

    # Pins agree between views
    foreach view $views {
        set liberty_inputs [lsort [input_pins $view]]
        set liberty_outputs [lsort [lmap {pin entry} [dict get $view pins] {
            expr {[dict get $entry direction] eq "output" ? $pin : [continue]}}]]
        if {$liberty_inputs ne [lsort $inputs] || $liberty_outputs ne [lsort $outputs]} {
            fail "$cell: the Liberty pins (inputs $liberty_inputs, outputs $liberty_outputs) differ from\
                those of $where (inputs [lsort $inputs], outputs [lsort $outputs])"
        }
    }
    set functions {}
    foreach output $outputs {
        set texts [lsort -unique [lmap view $views {dict get $view pins $output function}]]
        if {[llength $texts] != 1} {
            fail "$cell: the Liberty files give $output different functions ([join $texts {, }])"
        }
        dict set functions $output [lindex $texts 0]
    }
    set ffs [lsort -unique [lmap view $views {dict get $view ff}]]
    if {[llength $ffs] != 1} {
        fail "$cell: the Liberty files give different ff groups"
    }
    set ff [lindex $ffs 0]

    set model_rows [model_table $model $where]
    set header [concat $inputs $outputs]
    set text {}

    if {$ff ne {}} {
        return [flop_section $cell $ff $functions $model $model_rows $where]
    }

    set given [lsearch -all -inline -not -exact [dict values $functions] ""]
    if {[llength $given] == [llength $outputs]} {
        # Every output has a Liberty function: the model must agree at every input
        set rows {}
        foreach levels [fev::char::assignments $inputs] model_row $model_rows {
            set row [dict values $levels]
            foreach output $outputs {
                lappend row [checked "$cell function of $output" {
                    fev::char::evaluate [dict get $functions $output] $levels}]
            }
            if {$row ne $model_row} {
                fail "$cell: at [join [lmap {pin level} $levels {string cat "$pin = $level"}] {, }]\
                    the Liberty functions give outputs [lrange $row [llength $inputs] end] and\
                    $where gives [lrange $model_row [llength $inputs] end]"
            }
            lappend rows $row
        }
        set equations [join [lmap output $outputs {string cat "$output = " [dict get $functions $output]}] ", "]
        set sentence "The table below follows the Liberty function of each output ($equations),\
            which agrees with the Verilog model $where"
        append sentence [expr {[llength $inputs] ? " at every input." : "."}]
        return [list [list $sentence] $header $rows]
    }
    if {[llength $given]} {
        fail "$cell: the Liberty gives a function for some outputs only"
    }

    set sentences [list "The Liberty gives no function for [join $outputs { and }], so the table below is\
        derived from the Verilog model $where, whose gates are evaluated to their stable states."]
    if {[lsearch -exact [concat {*}$model_rows] held] >= 0} {
        lappend sentences "Where the gates have two stable states the outputs are marked held, and keep\
            the state that the earlier inputs left."
    }
    set regs [dict get $model regs]
    foreach reg $regs {
        lappend sentences "The model's reg $reg, which an always block sets, stands for the state\
            that the cell keeps."
    }
    list $sentences $header $model_rows
}

# A flip-flop's table from its ff group, once the model's always block is
# found to store the same input on the same clock and clear
proc fev::sheet::flop_section {cell ff functions model model_rows where} {
    set flops [dict get $model flops]
    if {[llength $flops] != 1} {
        fail "$cell: the Liberty has an ff group and $where has [llength $flops] flip-flops"
    }
    set flop [lindex $flops 0]
    set clear "![dict get $flop clear]"
    foreach {key expected} [list clocked_on [dict get $flop clock] next_state [dict get $flop data] \
            clear $clear preset ""] {
        if {[dict get $ff $key] ne $expected} {
            fail "$cell: the ff group has $key '[dict get $ff $key]' and $where gives '$expected'"
        }
    }

    # Each output follows the stored bit in both views
    set state [dict get $ff state]
    set reg [dict get $flop reg]
    set index [llength [dict get $model inputs]]
    foreach output [dict get $model outputs] {
        set function [dict get $functions $output]
        set levels [lsort -unique [lmap row $model_rows {lindex $row $index}]]
        if {$function ne $state || $levels ne [list $reg]} {
            fail "$cell: $output is '$function' in the Liberty and $levels in $where, not the stored bit"
        }
        incr index
    }

    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set reset [dict get $flop clear]
    set inputs [dict get $model inputs]
    set rows {}
    foreach case [list [list $reset 0 $clock any $data any] [list $reset 1 $clock rise $data 0] \
            [list $reset 1 $clock rise $data 1] [list $reset 1 $clock "no rise" $data any]] {
        set row [lmap input $inputs {dict get $case $input}]
        set value [expr {[dict get $case $reset] == 0 ? 0
            : [dict get $case $clock] eq "rise" ? [dict get $case $data] : "held"}]
        foreach output [dict get $model outputs] {
            lappend row $value
        }
        lappend rows $row
    }
    set sentence "$cell stores $data on the rising edge of $clock, and $reset low clears it whatever\
        the clock. The Liberty ff group (next_state $data, clocked_on $clock, clear $clear) agrees\
        with the always block of the Verilog model $where, and\
        [join [dict get $model outputs] { and }] [expr {[llength [dict get $model outputs]] > 1 ? "follow" : "follows"}]\
        the stored bit in both."
    list [list $sentence] [concat $inputs [dict get $model outputs]] $rows
}

#------------------------------------------------------------------------------
# Outline drawing
#------------------------------------------------------------------------------

proc fev::sheet::drawing {macro} {
    variable scale
    variable margin
    variable colours
    lassign [dict get $macro size] width height
    set pins [dict keys [dict get $macro pins]]

    set shapes {}
    set left 0.0
    set bottom 0.0
    set right $width
    set top $height
    foreach shape [dict get $macro shapes] {
        lassign $shape owner layer rect
        if {$owner eq "<obs>"} {
            continue
        }
        if {![dict exists $colours $layer]} {
            fail "[dict get $macro name]: pin $owner has a shape on layer $layer, which has no colour"
        }
        lappend shapes $shape
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }

    set legend 22
    set view_width [expr {($right - $left) * $scale + 2 * $margin}]
    set view_height [expr {($top - $bottom) * $scale + 2 * $margin + $legend}]
    set x0 [expr {$margin - $left * $scale}]
    set y0 [expr {$margin + $top * $scale}]

    set lines [list [format {<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="0 0 %.0f %.0f" font-family="sans-serif" font-size="11">} \
        $view_width $view_height $view_width $view_height]]
    lappend lines "<title>[dict get $macro name]: outline, rails and pins from its LEF</title>"
    lappend lines [format {<rect x="0" y="0" width="%.0f" height="%.0f" fill="#ffffff"/>} $view_width $view_height]

    # Shapes by layer, wells first
    set used {}
    foreach layer [dict keys $colours] {
        foreach shape $shapes {
            lassign $shape owner shape_layer rect
            if {$shape_layer ne $layer} {
                continue
            }
            if {$layer ni $used} {
                lappend used $layer
            }
            lassign $rect x1 y1 x2 y2
            lappend lines [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="%s" fill-opacity="0.7"/>} \
                [expr {$x0 + $x1 * $scale}] [expr {$y0 - $y2 * $scale}] \
                [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] [dict get $colours $layer]]
        }
    }
    lappend lines [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="#000000" stroke-width="1" stroke-dasharray="4 3"/>} \
        $x0 [expr {$y0 - $height * $scale}] [expr {$width * $scale}] [expr {$height * $scale}]]

    # Pin names on the largest metal shape of each pin
    foreach pin $pins {
        set best {}
        set best_area -1
        foreach shape $shapes {
            lassign $shape owner layer rect
            if {$owner ne $pin || $layer in {nwell pwell}} {
                continue
            }
            lassign $rect x1 y1 x2 y2
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$area > $best_area} {
                set best $rect
                set best_area $area
            }
        }
        if {$best eq {}} {
            continue
        }
        lassign $best x1 y1 x2 y2
        if {$pin in {VPWR VGND}} {
            set x [expr {$x0 + $x1 * $scale + 4}]
            set anchor start
        } else {
            set x [expr {$x0 + ($x1 + $x2) / 2.0 * $scale}]
            set anchor middle
        }
        lappend lines [format {<text x="%.1f" y="%.1f" text-anchor="%s" dominant-baseline="middle">%s</text>} \
            $x [expr {$y0 - ($y1 + $y2) / 2.0 * $scale}] $anchor $pin]
    }

    # Legend
    set x $margin
    set y [expr {$view_height - $legend / 2.0}]
    foreach layer $used {
        lappend lines [format {<rect x="%.1f" y="%.1f" width="10" height="10" fill="%s" fill-opacity="0.7"/>} \
            $x [expr {$y - 5}] [dict get $colours $layer]]
        lappend lines [format {<text x="%.1f" y="%.1f" dominant-baseline="middle">%s</text>} \
            [expr {$x + 14}] $y $layer]
        set x [expr {$x + 24 + 7 * [string length $layer]}]
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Balance report
#------------------------------------------------------------------------------

proc fev::sheet::markdown_cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    set cells [lrange [split [string range $line 1 end-1] |] 0 end]
    lmap cell $cells {string map {\x01 |} [string trim $cell]}
}

# Numbered sections of a markdown report, each with its tables as lists of
# dicts keyed by the header
proc fev::sheet::markdown_sections {text} {
    set sections {}
    set title ""
    set table {}
    set header {}
    foreach line [concat [split $text \n] [list ""]] {
        if {[regexp {^## [0-9]+\. (.+)$} $line -> next]} {
            set title $next
            dict set sections $title {}
            continue
        }
        if {[string index $line 0] eq "|" && $title ne ""} {
            set cells [markdown_cells $line]
            if {$header eq {}} {
                set header $cells
            } elseif {![regexp {^[-:| ]+$} $line]} {
                if {[llength $cells] != [llength $header]} {
                    fail "a table row under '$title' has [llength $cells] cells for [llength $header] columns"
                }
                set row {}
                foreach key $header cell $cells {
                    dict set row $key $cell
                }
                lappend table $row
            }
            continue
        }
        if {$header ne {}} {
            dict lappend sections $title $table
            set table {}
            set header {}
        }
    }
    return $sections
}

proc fev::sheet::read_balance {path} {
    variable corners
    set where [shown $path]
    if {[catch {markdown_sections [read_text $path "balance report"]} sections options]} {
        if {[dict get $options -errorcode] ne {FEV SHEET}} {
            return -options $options $sections
        }
        fail "$where: $sections"
    }
    set title "Specification figures"
    if {![dict exists $sections $title] || [llength [dict get $sections $title]] != 2} {
        fail "$where has no section '$title' with its two tables (written by checks/balance_report.tcl)"
    }
    lassign [dict get $sections $title] definitions values
    set rows {}
    foreach entry $definitions {
        foreach key {Row Figure Limit Unit Definition} {
            if {![dict exists $entry $key]} {
                fail "$where: the rows of '$title' have no column $key"
            }
        }
        dict set rows [dict get $entry Row] $entry
    }
    foreach entry $values {
        foreach key {Cell Row Corner Value Verdict} {
            if {![dict exists $entry $key]} {
                fail "$where: the values of '$title' have no column $key"
            }
        }
        if {![dict exists $rows [dict get $entry Row]]} {
            fail "$where: value of row [dict get $entry Row], which '$title' does not define"
        }
    }

    set balance {}
    foreach corner $corners {
        set key "Balance at $corner"
        if {![dict exists $sections $key] || ![llength [dict get $sections $key]]} {
            fail "$where has no table under '$key'"
        }
        foreach entry [lindex [dict get $sections $key] 0] {
            dict set balance $corner [dict get $entry Cell] $entry
        }
    }
    dict create path $path rows $rows values $values balance $balance
}

#------------------------------------------------------------------------------
# Page
#------------------------------------------------------------------------------

proc fev::sheet::heading {text sectionVar title} {
    upvar 1 $sectionVar section
    incr section
    lappend text "" "## $section. $title" ""
    return $text
}

proc fev::sheet::footprint_rows {macro site} {
    lassign [dict get $macro size] width height
    set sites [expr {$width / [dict get $site width]}]
    if {abs($sites - round($sites)) > 1e-6} {
        fail "[dict get $macro name] is $width um wide, not a whole number of [dict get $site name] sites"
    }
    if {abs($height - [dict get $site height]) > 1e-6} {
        fail "[dict get $macro name] is $height um high and [dict get $site name] [dict get $site height] um"
    }
    list [list [expr {int(round($sites))}] [micron $width] [micron $height] [micron [expr {$width * $height}]]]
}

proc fev::sheet::pin_rows {macro model views} {
    variable corners
    set rows {}
    foreach pin [concat [dict get $model inputs] [dict get $model outputs] {VPWR VGND}] {
        if {![dict exists $macro pins $pin]} {
            fail "[dict get $macro name]: the LEF has no pin $pin"
        }
        set entry [dict get $macro pins $pin]
        set direction [string tolower [dict get $entry direction]]
        set row [list $pin $direction [string tolower [dict get $entry use]] [join [pin_layers $macro $pin] ", "]]
        foreach view $views corner $corners {
            if {![dict exists $view pins $pin]} {
                lappend row ""
                continue
            }
            if {[dict get $view pins $pin direction] ne $direction} {
                fail "[dict get $macro name]: $pin is $direction in the LEF and\
                    [dict get $view pins $pin direction] in the Liberty at $corner"
            }
            lappend row [shown_value femto [dict get $view pins $pin capacitance]]
        }
        lappend rows $row
    }
    set extra [lsearch -all -inline -not -regexp [dict keys [dict get $macro pins]] \
        "^(?:[join [concat [dict get $model inputs] [dict get $model outputs] {VPWR VGND}] |])\$"]
    if {[llength $extra]} {
        fail "[dict get $macro name]: the LEF has pins [join $extra {, }] that the Verilog model lacks"
    }
    return $rows
}

# Spec rows of one cell from the balance report, as {row definition corner value unit limit verdict}
proc fev::sheet::spec_rows {balance cell} {
    set result {}
    foreach entry [dict get $balance values] {
        if {[dict get $entry Cell] ne $cell} {
            continue
        }
        set row [dict get $balance rows [dict get $entry Row]]
        lappend result [list [dict get $entry Row] [escape [dict get $row Definition]] \
            [dict get $entry Corner] [dict get $entry Value] [dict get $row Unit] \
            [dict get $row Limit] [dict get $entry Verdict]]
    }
    return $result
}

proc fev::sheet::kit_name {cell} {
    variable kit_library
    return ${kit_library}__$cell
}

proc fev::sheet::page {cell inputs} {
    variable generator
    variable corners
    variable slew
    variable load
    variable fanout
    variable context
    variable context_notes
    variable usage
    variable kit_corner

    set rail [expr {$cell in [dict get $inputs rail]}]
    set lef_path [file join [dict get $inputs lef] $cell.lef]
    set verilog_path [file join [dict get $inputs verilog] $cell.v]
    set macro [read_cell_lef $lef_path]
    if {[dict get $macro name] ne $cell} {
        fail "[shown $lef_path] holds MACRO [dict get $macro name], not $cell"
    }
    set site [dict get $inputs site]
    set model [read_verilog $verilog_path $cell]
    set balance [dict get $inputs balance]
    if {![dict exists $context $cell]} {
        fail "no kit cell is named as context for $cell"
    }
    set kit [dict get $context $cell]

    set views {}
    if {!$rail} {
        foreach corner $corners {
            lappend views [cell_view [dict get $inputs libraries $corner] $cell]
        }
    } elseif {[llength [concat [dict get $model inputs] [dict get $model outputs]]]} {
        fail "$cell has signal pins in [shown $verilog_path], so it must be characterised"
    }

    set liberty_files [join [lmap corner $corners {shown [dict get $inputs libraries $corner path]}] " and "]
    set sources [list {*}[lmap corner $corners {shown [dict get $inputs libraries $corner path]}] \
        [shown $lef_path] [shown [dict get $inputs site_path]] [shown $verilog_path] \
        [shown [dict get $balance path]]]
    if {$rail} {
        set sources [lrange $sources 2 end]
    }
    set kit_sources {}
    if {$kit ne {}} {
        set kit_sources [list [shown [dict get $inputs kit_lef_path]]]
        if {!$rail} {
            set kit_sources [linsert $kit_sources 0 [shown [dict get $inputs kit_library path]]]
        }
    }

    set text {}
    if {[llength $kit_sources]} {
        lappend text "Generated by $generator from [join $sources {, }] and, as context,\
            [join $kit_sources { and }]. Do not edit."
    } else {
        lappend text "Generated by $generator from [join $sources {, }]. Do not edit."
    }
    lappend text "" "# $cell" ""
    set description [dict get $model description]
    if {$description eq ""} {
        fail "[shown $verilog_path] has no banner line naming the cell"
    }
    lappend text "[string trimright $description .]."
    if {[dict exists $usage $cell]} {
        lappend text "" [paragraph [dict get $usage $cell]]
    }
    set section 0

    # Function
    set text [heading $text section Function]
    if {$rail} {
        lappend text "$cell has no signal pin. Its Verilog model [shown $verilog_path] has the supply\
            pins VPWR and VGND only, and the cell is not in the Liberty files."
    } else {
        lassign [function_section $cell $views $model $verilog_path] sentences header rows
        lappend text [join $sentences " "] "" [fev::common::table $header $rows]
    }

    # Footprint
    set text [heading $text section Footprint]
    lappend text "The size below is that of [shown $lef_path], on the [dict get $site name] site of\
        [micron [dict get $site width]] um by [micron [dict get $site height]] um from\
        [shown [dict get $inputs site_path]]."
    lappend text "" [fev::common::table {Sites "Width (um)" "Height (um)" "Area (um2)"} \
        [footprint_rows $macro $site] {0 1 2 3}]
    if {!$rail} {
        lassign [dict get $macro size] width height
        foreach view $views corner $corners {
            if {abs([dict get $view area] - $width * $height) > 1e-3} {
                fail "$cell has area [dict get $view area] in the Liberty at $corner and\
                    [expr {$width * $height}] in [shown $lef_path]"
            }
        }
    }
    lappend text "" "The drawing shows the cell boundary (dashed) with the shapes of every pin port\
        in the LEF, rails included. Obstructions are left out." \
        "" "!\[$cell outline, rails and pins\]($cell.svg)"

    # Pins
    set text [heading $text section Pins]
    if {$rail} {
        lappend text "The pins below are those of the LEF. The cell is not characterised, so no\
            capacitance is given."
        lappend text "" [fev::common::table {Pin Direction Use Layers} \
            [lmap row [pin_rows $macro $model {}] {lrange $row 0 3}]]
    } else {
        lappend text "The pins below are those of the LEF, with the input capacitance that\
            $liberty_files give, each at its own corner."
        set header [list Pin Direction Use Layers]
        foreach corner $corners {
            lappend header "Capacitance at $corner (fF)"
        }
        lappend text "" [fev::common::table $header [pin_rows $macro $model $views] {4 5}]
        set limits {}
        foreach output [dict get $model outputs] {
            set values [lmap view $views {dict get $view pins $output max_capacitance}]
            if {[lsearch -exact $values ""] < 0} {
                lappend limits "$output to [join [lmap value $values corner $corners {
                    string cat [femto $value] " fF at " $corner}] { and }]"
            }
        }
        if {[llength $limits]} {
            lappend text "" "The Liberty files limit the load (max_capacitance) of [join $limits {, and of }]."
        }
    }

    if {!$rail} {
        # Timing
        set text [heading $text section Timing]
        set arcs [dict get [lindex $views 0] arcs]
        if {![llength $arcs]} {
            if {![llength [dict get $model inputs]]} {
                lappend text "$cell has no input, so the Liberty gives it no timing arc."
            } else {
                lappend text "The Liberty gives $cell no timing arc. Its behaviour is held by the\
                    specification rows below."
            }
        } else {
            lappend text "The delay and output transition of each arc are read from the Liberty\
                tables by bilinear interpolation, at an input slew of [format %g $slew] ns and two\
                loads: [format %g [expr {$load * 1000}]] fF, and fanout $fanout, which is $fanout times the capacitance of\
                the arc's own input pin at that corner. Delays are in ps from 50 % of the input to\
                50 % of the output, and transitions in ps from 20 % to 80 %."
            foreach view $views corner $corners {
                set library [dict get $inputs libraries $corner]
                set notes {}
                set rows [timing_rows $library $view notes]
                if {[llength $rows] != 2 * [llength $arcs]} {
                    fail "$cell has [expr {[llength $rows] / 2}] arcs at $corner and [llength $arcs] at\
                        [lindex $corners 0]"
                }
                lappend text "" "At $corner, from [shown [dict get $library path]]:"
                lappend text "" [fev::common::table {Arc "Load (fF)" "Rise delay (ps)" "Fall delay (ps)" \
                    "Rise transition (ps)" "Fall transition (ps)"} $rows {2 3 4 5}]
                if {[llength $notes]} {
                    lappend text "" "The rows marked over limit load the output beyond its\
                        max_capacitance, where the tables end, so they are not read:\
                        [join $notes {, }]."
                }
            }
        }

        # Sequential limits
        if {[llength [dict get [lindex $views 0] limits]]} {
            set text [heading $text section "Sequential limits"]
            lappend text "Setup, hold, recovery and removal are read from the tables of\
                $liberty_files at [format %g $slew] ns on both the clock and the constrained pin, and\
                pulse widths at [format %g $slew] ns on the pin itself, in ps."
            set found {}
            foreach view $views corner $corners {
                foreach entry [limit_values [dict get $inputs libraries $corner] $view] {
                    lassign $entry key limit label reference value
                    dict set found $key head [list $limit $label $reference]
                    dict set found $key $corner $value
                }
            }
            set rows {}
            dict for {key entry} $found {
                set row [dict get $entry head]
                foreach corner $corners {
                    if {![dict exists $entry $corner]} {
                        fail "$cell has the $limit limit of [lindex $key 1] at one corner only"
                    }
                    lappend row [dict get $entry $corner]
                }
                lappend rows $row
            }
            lappend text "" [fev::common::table [list Limit Pin Against {*}[lmap corner $corners {
                string cat $corner " (ps)"}]] $rows {3 4}]
        }

        # Energy and leakage
        set text [heading $text section "Energy and leakage"]
        set rows {}
        foreach view $views corner $corners {
            foreach row [energy_rows [dict get $inputs libraries $corner] $view] {
                lappend rows [linsert $row 0 $corner]
            }
        }
        if {[llength $rows]} {
            lappend text "The internal energy of each transition is read from the internal_power\
                tables of $liberty_files in the same way, at [format %g $slew] ns and\
                [format %g [expr {$load * 1000}]] fF, in fJ. It is the supply energy of the\
                transition less leakage and, on a rising output, less the energy that charges the\
                load, so a falling entry can be negative. The mean is that of the rising and falling\
                output, or input where no output switches."
            lappend text "" [fev::common::table {Corner Arc "Rise (fJ)" "Fall (fJ)" "Mean (fJ)"} $rows {2 3 4}]
            lappend text ""
        }
        lappend text "The leakage below is the cell_leakage_power of $liberty_files, the mean over\
            the states that each lists, in nW."
        lappend text "" [fev::common::table {Corner "Mean (nW)" "Least (nW)" "Greatest (nW)" States} \
            [lmap view $views corner $corners {leakage_row $corner $view}] {1 2 3 4}]
    }

    # Specification figures
    set text [heading $text section "Specification figures"]
    set rows [spec_rows $balance $cell]
    set balanced [lsearch -all -inline -index 0 -glob $rows balance_*]
    if {![llength $rows]} {
        if {$rail} {
            fail "[shown [dict get $balance path]] gives no specification row of $cell, which has no\
                other figure"
        }
        lappend text "No row of the specification judges $cell."
    } else {
        lappend text "The rows of the specification that judge $cell are listed below as\
            [shown [dict get $balance path]] gives them from its signoff run, at each corner."
        lappend text "" [fev::common::table {Row Definition Corner Value Unit Limit Verdict} $rows {3}]
    }
    if {[llength $balanced] && [lsearch -exact -index 6 $balanced "not measured"] < 0} {
        set lines {}
        foreach corner $corners {
            if {![dict exists $balance balance $corner $cell]} {
                fail "[shown [dict get $balance path]] has a balance row of $cell but no line for it at $corner"
            }
            set entry [dict get $balance balance $corner $cell]
            lappend lines [list $corner [dict get $entry "Worst arc"] [dict get $entry "Rise (ps)"] \
                [dict get $entry "Fall (ps)"] [dict get $entry Imbalance]]
        }
        lappend text "" "The balance row is the slower output edge over the faster one on the worst arc\
            at fanout 4, from the same report:"
        lappend text "" [fev::common::table {Corner "Worst arc" "Rise (ps)" "Fall (ps)" Imbalance} $lines {2 3 4}]
    }

    # Kit context
    set text [heading $text section "Nearest $::fev::sheet::kit_library cell"]
    if {[dict exists $context_notes $cell]} {
        lappend text [paragraph [dict get $context_notes $cell]]
    }
    if {$kit ne {}} {
        if {[dict exists $context_notes $cell]} {
            lappend text ""
        }
        set text [concat $text [kit_context $cell $kit $inputs $rail]]
    }
    return "[join $text \n]\n"
}

proc fev::sheet::kit_context {cell kit inputs rail} {
    variable kit_corner
    variable corners
    set name [kit_name [dict get $kit cell]]
    set count [dict get $kit count]
    set macro [dict get $inputs kit_macros $name]
    lassign [dict get $macro size] width height
    set area [expr {$width * $height}]
    set lef [shown [dict get $inputs kit_lef_path]]

    set text {}
    if {$rail} {
        lappend text "$name is the nearest cell of the kit. The kit's tt Liberty does not hold it, so\
            only its size is given, from $lef, as context."
    } else {
        set library [dict get $inputs kit_library]
        lappend text "$name is the nearest cell of the kit by function and drive. Its figures are\
            given at its own corner, $kit_corner, from [shown [dict get $library path]] and $lef.\
            They are context at [format %g [dict get $library voltage]] V and not a comparison\
            target for $cell at [join $corners { or }]."
    }
    set rows [list [list $name [micron $width] [micron $height] [micron $area]]]
    if {$count > 1} {
        lappend rows [list "$count x $name" "" "" [micron [expr {$count * $area}]]]
    }
    lappend text "" [fev::common::table {Cell "Width (um)" "Height (um)" "Area (um2)"} $rows {1 2 3}]
    if {$rail} {
        return $text
    }

    set library [dict get $inputs kit_library]
    set view [cell_view $library $name]
    set rows {}
    dict for {pin entry} [dict get $view pins] {
        lappend rows [list $pin [dict get $entry direction] [shown_value femto [dict get $entry capacitance]]]
    }
    lappend text "" "Its pins and their capacitance at $kit_corner are listed below."
    lappend text "" [fev::common::table {Pin Direction "Capacitance (fF)"} $rows {2}]
    set rows [timing_rows $library $view]
    if {[llength $rows]} {
        lappend text "" "Its arcs, read as in the timing section above at its own fanout 4:"
        lappend text "" [fev::common::table {Arc "Load (fF)" "Rise delay (ps)" "Fall delay (ps)" \
            "Rise transition (ps)" "Fall transition (ps)"} $rows {2 3 4 5}]
    }
    set rows [lmap entry [limit_values $library $view] {lrange $entry 1 end}]
    if {[llength $rows]} {
        lappend text "" "Its sequential limits, read as above:"
        lappend text "" [fev::common::table [list Limit Pin Against "$kit_corner (ps)"] $rows {3}]
    }
    lappend text "" "Its leakage (cell_leakage_power) is [nanowatt [dict get $view leakage]] nW."
    return $text
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::sheet::options {arguments} {
    variable root
    variable corners
    variable kit_library
    variable kit_corner
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        puts stderr "usage: tclsh char/datasheet.tcl OUTPUT_FOLDER CELLS RAIL_CELLS\
            \[-tt LIB\] \[-ss LIB\] \[-lef FOLDER\] \[-verilog FOLDER\] \[-balance MD\]\
            \[-kit_lib LIB\] \[-kit_lef LEF\]"
        exit 2
    }
    lassign $arguments output cells rail
    set settings [dict create \
        -tt      [file join $root lib fevrin__[lindex $corners 0].lib] \
        -ss      [file join $root lib fevrin__[lindex $corners 1].lib] \
        -lef     [file join $root lef] \
        -verilog [file join $root cells] \
        -balance [file join $root doc reports balance.md]]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
        set kit [file join $::env(PDK_ROOT) $pdk libs.ref $kit_library]
        dict set settings -kit_lib [file join $kit lib ${kit_library}__$kit_corner.lib]
        dict set settings -kit_lef [file join $kit lef $kit_library.lef]
    }
    foreach {key value} [lrange $arguments 3 end] {
        if {![dict exists $settings $key] && $key ni {-kit_lib -kit_lef}} {
            fail "unknown option $key"
        }
        dict set settings $key $value
    }
    foreach key {-kit_lib -kit_lef} {
        if {![dict exists $settings $key]} {
            fail "PDK_ROOT is not set, so the kit's files are not found (or give $key)"
        }
    }
    foreach cell $rail {
        if {$cell ni $cells} {
            fail "rail cell $cell is not among the cells"
        }
    }
    list $output $cells $rail $settings
}

proc fev::sheet::main {arguments} {
    variable corners
    variable context
    lassign [options $arguments] output cells rail settings

    # Inputs, each read once
    set inputs [dict create rail $rail lef [dict get $settings -lef] verilog [dict get $settings -verilog]]
    foreach corner $corners key {-tt -ss} {
        dict set inputs libraries $corner [read_library [dict get $settings $key] $corner]
    }
    dict set inputs site_path [file join [dict get $settings -lef] fev_site.lef]
    dict set inputs site [read_site [dict get $inputs site_path]]
    dict set inputs balance [read_balance [dict get $settings -balance]]

    set kit_cells {}
    set kit_rail {}
    foreach cell $cells {
        if {![dict exists $context $cell]} {
            fail "no kit cell is named as context for $cell"
        }
        if {[dict get $context $cell] eq {}} {
            continue
        }
        set name [kit_name [dict get $context $cell cell]]
        if {$cell in $rail} {
            lappend kit_rail $name
        } elseif {$name ni $kit_cells} {
            lappend kit_cells $name
        }
    }
    variable kit_corner
    dict set inputs kit_library [read_kit_library [dict get $settings -kit_lib] $kit_cells $kit_corner]
    dict set inputs kit_lef_path [dict get $settings -kit_lef]
    set lef_text [read_text [dict get $settings -kit_lef] "kit LEF"]
    foreach name [concat $kit_cells $kit_rail] {
        dict set inputs kit_macros $name [kit_macro $lef_text [dict get $settings -kit_lef] $name]
    }

    # Pages
    set pages {}
    foreach cell $cells {
        set macro [read_cell_lef [file join [dict get $inputs lef] $cell.lef]]
        dict set pages $cell.md [page $cell $inputs]
        dict set pages $cell.svg [drawing $macro]
    }
    file mkdir $output
    dict for {name text} $pages {
        set path [file join $output $name]
        set handle [open $path.part w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
        file rename -force $path.part $path
    }
    puts "datasheet: [llength $cells] pages in $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fev::common::run datasheet {FEV SHEET} fev::sheet::main $argv
}
