#------------------------------------------------------------------------------
# balance_report.tcl  Balance, skew and bias report of a signoff run
#------------------------------------------------------------------------------

package require json
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char corners.tcl]

namespace eval fev::report {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable generator  checks/balance_report.tcl
    variable tolerance  1e-3
    variable skew_cell  fev_pufsw_1
    variable bias_cell  fev_arb_1
    variable number     {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable skew_names {c0_rise c0_fall c1_rise c1_fall}
}

proc fev::report::fail {message} {
    return -code error -errorcode {FEV REPORT} $message
}

# The characteriser's readers, with their errors reported as the report's own
proc fev::report::read_text {path what} {
    if {[catch {fev::char::read_text $path $what} text]} {
        fail [regsub {^char: } $text ""]
    }
    return $text
}

proc fev::report::number {value} {
    format %.6g $value
}

proc fev::report::delay {value} {
    format %.1f $value
}

proc fev::report::agree {first second} {
    variable tolerance
    expr {abs($first - $second) <= $tolerance * max(abs($first), abs($second))}
}

#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

proc fev::report::read_tables {path kind} {
    if {[catch {fev::char::read_tables $path $kind} tables]} {
        fail [regsub {^char: } $tables ""]
    }
    return $tables
}

proc fev::report::read_limits {path} {
    variable number
    variable skew_cell
    variable bias_cell

    set corners {}
    foreach corner [read_tables $path corner] {
        if {![dict exists $corner name]} {
            fail "a corner in $path has no name"
        }
        lappend corners [dict get $corner name]
    }
    if {![llength $corners]} {
        fail "no \[\[corner\]\] in $path"
    }

    set rows {}
    foreach spec [read_tables $path spec] {
        if {![dict exists $spec name]} {
            continue
        }
        set name [dict get $spec name]
        if {![regexp {^(balance|skew|bias)_(.+)$} $name -> kind cell]} {
            continue
        }
        if {![dict exists $spec max] || ![regexp "^$number\$" [dict get $spec max]]} {
            fail "row $name in $path has no numeric max"
        }
        dict set rows $kind $cell [dict get $spec max]
    }
    if {![dict exists $rows balance]} {
        fail "$path has no balance_CELL row"
    }
    foreach {kind cell} [list skew $skew_cell bias $bias_cell] {
        if {![dict exists $rows $kind $cell]} {
            fail "$path has no row ${kind}_$cell"
        }
    }
    dict set rows corners $corners
    return $rows
}

#------------------------------------------------------------------------------
# Run folder
#------------------------------------------------------------------------------

proc fev::report::read_run {folder} {
    if {![file isdirectory $folder]} {
        fail "no run folder $folder (run signoff run signoff/fevrin.toml first)"
    }
    set path [file join $folder report.json]
    set text [read_text $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        fail "$path is not JSON: [lindex [split $report \n] 0]"
    }
    foreach key {name verdict figures} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        fail "$path has no spec check"
    }
    return $report
}

# Signoff's own words on a row: its pending reason, else its item text.
proc fev::report::row_reason {report row} {
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] ne $row} {
            continue
        }
        if {[dict exists $item pending]} {
            return "pending: [dict get $item pending]"
        }
        return [dict get $item text]
    }
    return "signoff reports no item for this row"
}

# A bench was run when signoff made its folder or recorded one of its rows.
proc fev::report::bench_run {folder report bench rows} {
    if {[file isdirectory [file join $folder spec $bench]]} {
        return 1
    }
    foreach row $rows {
        if {[dict exists $report figures spec.$row]} {
            return 1
        }
    }
    return 0
}

# Values printed under the expected names, as lists in the order printed.
# Only a whole line of the form "name = number" is read, because ngspice's
# meas lines also carry an equals sign followed by targ and trig times.
proc fev::report::printed_values {path expected} {
    variable number
    set figures {}
    set row 0
    foreach line [split [read_text $path "testbench log"] \n] {
        incr row
        if {![regexp {^\s*([A-Za-z0-9_]+)} $line -> name] || ![regexp "^(?:$expected)\$" $name]} {
            continue
        }
        if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            fail "garbled value at line $row of $path: [string trim $line]"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# Values printed once each under the expected names
proc fev::report::read_figures {path expected} {
    set figures {}
    dict for {name values} [printed_values $path $expected] {
        if {[llength $values] > 1} {
            fail "$path prints $name twice"
        }
        dict set figures $name [lindex $values 0]
    }
    return $figures
}

# The log of a bench at a corner, which must exist
proc fev::report::bench_log {folder bench corner} {
    set path [file join $folder spec $bench $corner run.log]
    if {![file isfile $path]} {
        fail "no log $path of the $bench testbench at $corner"
    }
    return $path
}

proc fev::report::bench_logs {folder bench corners expected} {
    set logs {}
    foreach corner $corners {
        set path [bench_log $folder $bench $corner]
        dict set logs $corner [read_figures $path $expected]
    }
    return $logs
}

#------------------------------------------------------------------------------
# Balance
#------------------------------------------------------------------------------

proc fev::report::positive {value name path} {
    if {$value <= 0} {
        fail "$name = $value in $path is not a positive delay"
    }
    return $value
}

# The cell a printed name belongs to, the longest cell name that prefixes it.
proc fev::report::owner {name cells} {
    set best ""
    foreach cell $cells {
        if {[string match ${cell}_* $name] && [string length $cell] > [string length $best]} {
            set best $cell
        }
    }
    return $best
}

proc fev::report::balance {folder report limits} {
    set corners [dict get $limits corners]
    set cells [dict keys [dict get $limits balance]]
    set result [dict create corners {}]
    set rows [lmap cell $cells {string cat balance_ $cell}]
    if {![bench_run $folder $report balance $rows]} {
        return $result
    }

    set expected "(?:[join $cells |])_(?:imbalance|\[a-z0-9_\]+_(?:rise|fall|slew)_ps)"
    set logs [bench_logs $folder balance $corners $expected]
    foreach corner $corners {
        set path [file join $folder spec balance $corner run.log]
        foreach {line other} [regexp -all -line -inline {^\s*([a-z0-9_]+)_imbalance\s*=} [read_text $path log]] {
            if {$other ni $cells} {
                fail "$path prints ${other}_imbalance but the limits file has no row balance_$other"
            }
        }
    }

    # Figures by cell and arc
    set found {}
    set arcs {}
    dict for {corner figures} $logs {
        dict for {name value} $figures {
            set cell [owner $name $cells]
            set rest [string range $name [string length $cell]+1 end]
            if {$rest eq "imbalance"} {
                dict set found $cell $corner imbalance $value
            } elseif {[regexp {^(.+)_(rise|fall|slew)_ps$} $rest -> arc edge]} {
                dict set found $cell $corner arcs $arc $edge $value
                if {![dict exists $arcs $cell] || $arc ni [dict get $arcs $cell]} {
                    dict lappend arcs $cell $arc
                }
            }
        }
    }

    # Per corner, worst arc and agreement
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            continue
        }
        foreach corner $corners {
            set path [file join $folder spec balance $corner run.log]
            if {![dict exists $found $cell $corner imbalance]} {
                fail "missing figure ${cell}_imbalance in $path"
            }
            if {![dict exists $arcs $cell]} {
                fail "$path has no arc of $cell (no ${cell}_ARC_rise_ps)"
            }
            set imbalance [positive [dict get $found $cell $corner imbalance] ${cell}_imbalance $path]

            set table {}
            set worst ""
            set worst_ratio 0
            foreach arc [dict get $arcs $cell] {
                set values {}
                foreach edge {rise fall slew} {
                    if {![dict exists $found $cell $corner arcs $arc $edge]} {
                        fail "missing figure ${cell}_${arc}_${edge}_ps in $path"
                    }
                    dict set values $edge [positive [dict get $found $cell $corner arcs $arc $edge] \
                        ${cell}_${arc}_${edge}_ps $path]
                }
                set rise [dict get $values rise]
                set fall [dict get $values fall]
                dict set values ratio [expr {max($rise, $fall) / min($rise, $fall)}]
                dict set values slower [expr {$rise > $fall ? "rise" : $fall > $rise ? "fall" : "neither"}]
                dict set table $arc $values
                if {[dict get $values ratio] > $worst_ratio} {
                    set worst $arc
                    set worst_ratio [dict get $values ratio]
                }
            }

            if {![agree $worst_ratio $imbalance]} {
                fail "$cell at $corner: printed imbalance [number $imbalance] and worst arc\
                    $worst ratio [number $worst_ratio] differ by more than 0.1 %, so the testbench\
                    and this report disagree"
            }
            dict set result corners $corner $cell [dict create imbalance $imbalance worst $worst arcs $table]
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Skew and bias
#------------------------------------------------------------------------------

# Every figure of a single-cell bench at every corner, or none at all.
proc fev::report::single {folder report corners bench row names} {
    if {![bench_run $folder $report $bench [list $row]]} {
        return {}
    }
    set logs [bench_logs $folder $bench $corners [join $names |]]
    set printed 0
    dict for {corner figures} $logs {
        incr printed [dict size $figures]
    }
    if {!$printed} {
        return {}
    }
    foreach corner $corners {
        foreach name $names {
            if {![dict exists $logs $corner $name]} {
                fail "missing figure $name in [file join $folder spec $bench $corner run.log]"
            }
        }
    }
    return $logs
}

proc fev::report::skew {folder report limits} {
    variable skew_cell
    variable skew_names
    set prefix ${skew_cell}_skew
    set names [list ${prefix}_abs_ps ${prefix}_sensitivity_ps_per_af ${prefix}_extra_af]
    foreach name $skew_names {
        lappend names ${prefix}_${name}_ps
    }
    set logs [single $folder $report [dict get $limits corners] skew skew_$skew_cell $names]

    set result {}
    dict for {corner figures} $logs {
        set path [file join $folder spec skew $corner run.log]
        set largest -1
        set worst ""
        foreach name $skew_names {
            set value [dict get $figures ${prefix}_${name}_ps]
            if {abs($value) > $largest} {
                set largest [expr {abs($value)}]
                set worst $name
            }
        }
        set printed [dict get $figures ${prefix}_abs_ps]
        if {![agree $largest $printed]} {
            fail "$skew_cell at $corner: printed skew [number $printed] ps and largest magnitude\
                [number $largest] ps differ by more than 0.1 %"
        }
        set sensitivity [dict get $figures ${prefix}_sensitivity_ps_per_af]
        if {$sensitivity == 0} {
            fail "${prefix}_sensitivity_ps_per_af is zero in $path, so it gives no wire budget"
        }
        dict set result $corner [dict create skew $printed worst $worst sensitivity $sensitivity \
            extra [dict get $figures ${prefix}_extra_af]]
        foreach name $skew_names {
            dict set result $corner $name [dict get $figures ${prefix}_${name}_ps]
        }
    }
    return $result
}

proc fev::report::bias {folder report limits} {
    variable bias_cell
    set names [list ${bias_cell}_bias_ps ${bias_cell}_bias_abs_ps]
    set logs [single $folder $report [dict get $limits corners] arbiter bias_$bias_cell $names]

    set result {}
    dict for {corner figures} $logs {
        set signed [dict get $figures ${bias_cell}_bias_ps]
        set printed [dict get $figures ${bias_cell}_bias_abs_ps]
        if {![agree [expr {abs($signed)}] $printed]} {
            fail "$bias_cell at $corner: printed bias magnitude [number $printed] ps and |[number $signed]| ps\
                differ by more than 0.1 %"
        }
        dict set result $corner [dict create bias $signed magnitude $printed]
    }
    return $result
}

#------------------------------------------------------------------------------
# Every specification row
#------------------------------------------------------------------------------

# The run's configuration, which names the benches and the rows that the
# limits file does not hold
proc fev::report::configuration {report} {
    variable root
    file join $root signoff [dict get $report name].toml
}

proc fev::report::library_cells {path} {
    set text [read_text $path "signoff configuration"]
    set start [string first "\n\[library\]" $text]
    if {$start < 0 || ![regexp -start $start {\ncells\s*=\s*\[([^\]]*)\]} $text -> names]} {
        fail "$path has no cells list under \[library\]"
    }
    regexp -all -inline {[A-Za-z0-9_]+} [regsub -all {#[^\n]*} $names ""]
}

# Library cells that a deck instantiates, in the order of their first
# instance
proc fev::report::deck_cells {path cells} {
    set text [read_text $path "testbench deck"]
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set words [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        set cell [lindex $words end]
        if {$cell in $cells && $cell ni $found} {
            lappend found $cell
        }
    }
    return $found
}

proc fev::report::limit_text {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    expr {$low ne "" ? "min $low" : "max $high"}
}

# Distance inside the limits; negative outside
proc fev::report::margin {spec value} {
    set margins {}
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    tcl::mathfunc::min {*}$margins
}

# Values that a row's logs print, as {cell corner value} entries in the
# order printed. One value at each corner for each cell of the deck is
# assigned in the order of the cells' first instances.
proc fev::report::row_values {folder report row bench quantity corners owners deck} {
    set logs {}
    foreach corner $corners {
        set printed [printed_values [bench_log $folder $bench $corner] $quantity]
        dict set logs $corner [expr {[dict exists $printed $quantity] ? [dict get $printed $quantity] : {}}]
    }

    # A row that no log prints was not measured, as signoff says
    if {![llength [concat {*}[dict values $logs]]]} {
        if {[dict exists $report figures spec.$row]} {
            fail "report.json records spec.$row = [dict get $report figures spec.$row] but no log\
                prints $quantity"
        }
        return {}
    }

    set entries {}
    dict for {corner values} $logs {
        set path [file join $folder spec $bench $corner run.log]
        if {![llength $values]} {
            fail "missing figure $quantity in $path"
        }
        if {[llength $owners] == 1} {
            set cells [lrepeat [llength $values] $owners]
        } elseif {[llength $values] == [llength $owners]} {
            set cells $owners
        } else {
            fail "$path prints [llength $values] values of $quantity for the cells\
                [join $owners {, }] of $deck, so they cannot be told apart"
        }
        foreach cell $cells value $values {
            lappend entries [list $cell $corner $value]
        }
    }
    return $entries
}

# Every [[spec]] row of the limits file and the configuration, with the
# cells it judges and its values as {cell corner value} entries. A row
# whose bench was not run has no entries.
proc fev::report::spec_rows {folder report limits_path limits} {
    variable number
    variable root
    set config [configuration $report]
    set cells [library_cells $config]
    set decks {}
    foreach bench [read_tables $config bench] {
        if {[dict exists $bench name] && [dict exists $bench deck]} {
            dict set decks [dict get $bench name] [dict get $bench deck]
        }
    }

    set result {}
    foreach spec [concat [read_tables $limits_path spec] [read_tables $config spec]] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                fail "a \[\[spec\]\] row of $limits_path or $config has no $key"
            }
        }
        set row [dict get $spec name]
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            fail "row $row has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $spec $key] && ![regexp "^$number\$" [dict get $spec $key]]} {
                fail "row $row has a $key that is not a number"
            }
        }
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $spec figure] -> bench quantity]
                || ![dict exists $decks $bench]} {
            fail "row $row reads [dict get $spec figure], which is no figure of a testbench in $config"
        }

        # A row named after a cell of its deck judges that cell alone
        set deck [dict get $decks $bench]
        set owners [deck_cells [file join $root $deck] $cells]
        foreach cell $owners {
            if {[string match *_$cell $row]} {
                set owners [list $cell]
                break
            }
        }

        set entries {}
        if {[bench_run $folder $report $bench [list $row]]} {
            set entries [row_values $folder $report $row $bench $quantity [dict get $limits corners] $owners $deck]
        }

        # Signoff's figure is the value with the least margin
        if {[llength $entries] && [dict exists $report figures spec.$row]} {
            set recorded [dict get $report figures spec.$row]
            set worst [lindex [lsort -real -index 0 [lmap entry $entries {
                list [margin $spec [lindex $entry 2]] [lindex $entry 2]}]] 0 1]
            if {![agree $worst $recorded]} {
                fail "report.json records spec.$row = $recorded but the logs give [number $worst]"
            }
        }
        lappend result [dict create spec $spec cells $owners entries $entries]
    }
    return $result
}

proc fev::report::judged {spec value} {
    expr {[margin $spec $value] >= 0 ? "met" : "missed"}
}

#------------------------------------------------------------------------------
# Judgement
#------------------------------------------------------------------------------

# Each row as a list of its name, cell, figure, values by corner, limit and
# unit. The printed figure is judged, not the recomputed one, to match signoff.
proc fev::report::rows {limits balance skew bias} {
    variable skew_cell
    variable bias_cell
    set rows {}
    dict for {cell limit} [dict get $limits balance] {
        set values {}
        dict for {corner cells} [dict get $balance corners] {
            if {[dict exists $cells $cell]} {
                dict set values $corner [dict get $cells $cell imbalance]
            }
        }
        lappend rows [list balance_$cell $cell imbalance $values $limit ""]
    }
    set values {}
    dict for {corner figures} $skew {
        dict set values $corner [dict get $figures skew]
    }
    lappend rows [list skew_$skew_cell $skew_cell skew $values [dict get $limits skew $skew_cell] " ps"]
    set values {}
    dict for {corner figures} $bias {
        dict set values $corner [dict get $figures magnitude]
    }
    lappend rows [list bias_$bias_cell $bias_cell bias $values [dict get $limits bias $bias_cell] " ps"]
    return $rows
}

# Signoff's figure spec.ROW is the worst printed value of this run, so a
# difference means the logs are not the ones that signoff judged.
proc fev::report::match_signoff {report rows} {
    foreach entry $rows {
        lassign $entry row cell what values
        if {![dict exists $report figures spec.$row]} {
            continue
        }
        set recorded [dict get $report figures spec.$row]
        if {![dict size $values]} {
            fail "report.json records spec.$row = $recorded but no log prints it"
        }
        set worst [tcl::mathfunc::max {*}[dict values $values]]
        if {![agree $worst $recorded]} {
            fail "report.json records spec.$row = $recorded but the logs give [number $worst]"
        }
    }
}

proc fev::report::verdict {value limit} {
    expr {$value <= $limit ? "met" : "missed"}
}

proc fev::report::misses {rows} {
    set result {}
    foreach entry $rows {
        lassign $entry row cell what values limit unit
        set worst ""
        dict for {corner value} $values {
            if {$value > $limit && ($worst eq "" || $value > [dict get $values $worst])} {
                set worst $corner
            }
        }
        if {$worst ne ""} {
            lappend result [format "  %-14s %s %s%s at %s (limit %s%s)" $cell $what \
                [number [dict get $values $worst]] $unit $worst [number $limit] $unit]
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Provenance
#------------------------------------------------------------------------------

proc fev::report::commit {} {
    variable root
    fev::common::commit $root
}

#------------------------------------------------------------------------------
# Markdown
#------------------------------------------------------------------------------

# A table with padded columns. Columns named in numeric are right-aligned.
proc fev::report::document {folder report limits balance skew bias rows specs} {
    variable generator
    variable skew_cell
    variable bias_cell
    variable skew_names
    set corners [dict get $limits corners]
    set command "signoff run signoff/[dict get $report name].toml"
    set band [number [tcl::mathfunc::max {*}[dict values [dict get $limits balance]]]]
    set skew_limit [number [dict get $limits skew $skew_cell]]
    set bias_limit [number [dict get $limits bias $bias_cell]]
    set cells [dict keys [dict get $limits balance]]

    set text {}
    lappend text "Generated by $generator from `$command` (SIGNOFF [dict get $report verdict])\
        at [commit]. Do not edit."
    lappend text "" "# Fevrin balance, switch skew and arbiter bias" ""
    lappend text "Every cell with a data arc must keep its slower output edge within $band times\
        its faster one on its worst arc at fanout 4. The two paths of $skew_cell must differ by at\
        most $skew_limit ps, and the arrival difference at which $bias_cell changes its decision\
        must be at most $bias_limit ps. The figures\
        below are those that the testbenches printed in $folder at every\
        corner of the specification. Each cell's imbalance and the largest skew are recomputed\
        from the printed delays and agree with the printed figures to 0.1 %. Delays are in ps."

    # Balance per corner
    set section 0
    foreach corner $corners {
        incr section
        lappend text "" "## $section. Balance at $corner" ""
        lappend text "The cells are listed below with the rise and fall delay of their worst arc."
        set lines {}
        foreach cell $cells {
            set limit [number [dict get $limits balance $cell]]
            if {![dict exists $balance corners $corner $cell]} {
                lappend lines [list $cell "" "" "" "" $limit "not measured"]
                continue
            }
            set figures [dict get $balance corners $corner $cell]
            set worst [dict get $figures worst]
            set arc [dict get $figures arcs $worst]
            set imbalance [dict get $figures imbalance]
            lappend lines [list $cell $worst [delay [dict get $arc rise]] [delay [dict get $arc fall]] \
                [number $imbalance] $limit [verdict $imbalance [dict get $limits balance $cell]]]
        }
        lappend text "" [fev::common::table {Cell "Worst arc" "Rise (ps)" "Fall (ps)" Imbalance Limit Verdict} $lines {2 3 4 5}]

        set lines {}
        foreach cell $cells {
            if {![dict exists $balance corners $corner $cell]} {
                continue
            }
            dict for {arc values} [dict get $balance corners $corner $cell arcs] {
                lappend lines [list $cell $arc [delay [dict get $values slew]] [delay [dict get $values rise]] \
                    [delay [dict get $values fall]] [format %.4f [dict get $values ratio]] \
                    [dict get $values slower]]
            }
        }
        if {[llength $lines]} {
            lappend text "" "Every measured arc is listed below, with the input slew at the cell under\
                test and the output edge that is slower."
            lappend text "" [fev::common::table {Cell Arc "Input slew (ps)" "Rise (ps)" "Fall (ps)" Ratio "Slower edge"} \
                $lines {2 3 4 5}]
        } else {
            lappend text "" "No arc was measured at $corner."
        }
    }

    # Skew
    incr section
    lappend text "" "## $section. Switch skew of $skew_cell" ""
    if {[dict size $skew]} {
        lappend text "The skew is the IT path's delay minus the IB path's, for each challenge C and\
            output edge, and is listed below in ps with its largest magnitude."
        set lines {}
        foreach corner $corners {
            set figures [dict get $skew $corner]
            set line [list $corner]
            foreach name $skew_names {
                lappend line [number [dict get $figures $name]]
            }
            regexp {c(.)_(.+)} [dict get $figures worst] -> challenge edge
            lappend line [number [dict get $figures skew]] "C = $challenge, $edge" $skew_limit \
                [verdict [dict get $figures skew] [dict get $limits skew $skew_cell]]
            lappend lines $line
        }
        lappend text "" [fev::common::table {Corner "C = 0 rise" "C = 0 fall" "C = 1 rise" "C = 1 fall" "Largest" \
            "Largest at" Limit Verdict} $lines {1 2 3 4 5 7}]

        lappend text "" "The testbench also measures how the skew moves with extra load on one\
            output. The wire budget below is the one-sided load that would use the whole skew\
            limit of $skew_limit ps by itself."
        set lines {}
        foreach corner $corners {
            set figures [dict get $skew $corner]
            set sensitivity [dict get $figures sensitivity]
            lappend lines [list $corner [number [dict get $figures extra]] [number $sensitivity] \
                [format %.1f [expr {[dict get $limits skew $skew_cell] / abs($sensitivity)}]]]
        }
        lappend text "" [fev::common::table {Corner "Extra load (aF)" "Sensitivity (ps/aF)" "Wire budget (aF)"} \
            $lines {1 2 3}]
    } else {
        lappend text "The skew of $skew_cell was not measured ([row_reason $report skew_$skew_cell])."
    }

    # Bias
    incr section
    lappend text "" "## $section. Arbiter bias of $bias_cell" ""
    if {[dict size $bias]} {
        lappend text "The bias is the difference in arrival time of T and B at which Q changes,\
            with the nominal layout, and is listed below in ps."
        set lines {}
        foreach corner $corners {
            set figures [dict get $bias $corner]
            lappend lines [list $corner [number [dict get $figures bias]] [number [dict get $figures magnitude]] \
                $bias_limit [verdict [dict get $figures magnitude] [dict get $limits bias $bias_cell]]]
        }
        lappend text "" [fev::common::table {Corner "Bias (ps)" "Magnitude (ps)" Limit Verdict} $lines {1 2 3}]
    } else {
        lappend text "The bias of $bias_cell was not measured ([row_reason $report bias_$bias_cell])."
    }

    # Every specification row
    incr section
    lappend text "" "## $section. Specification figures" ""
    lappend text "Every row of the specification that this run judges is listed below, from the limits\
        file and the run's configuration [fev::common::display_path $::fev::report::root [configuration $report]],\
        with the testbench figure that it reads."
    set lines {}
    foreach entry $specs {
        set spec [dict get $entry spec]
        lappend lines [list [dict get $spec name] [dict get $spec figure] [limit_text $spec] \
            [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}] \
            [string map {| \\|} [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]]]
    }
    lappend text "" [fev::common::table {Row Figure Limit Unit Definition} $lines]
    lappend text "" "The values that each testbench printed are listed below by cell and corner. Where one\
        row covers several cells of its deck, the deck prints one value for each cell in the order of\
        their first instances, and the values are assigned in that order."
    set lines {}
    foreach entry $specs {
        set spec [dict get $entry spec]
        set row [dict get $spec name]
        if {![llength [dict get $entry entries]]} {
            foreach cell [dict get $entry cells] {
                lappend lines [list $cell $row "" "" "not measured"]
            }
            continue
        }
        foreach item [dict get $entry entries] {
            lassign $item cell corner value
            lappend lines [list $cell $row $corner [number $value] [judged $spec $value]]
        }
    }
    lappend text "" [fev::common::table {Cell Row Corner Value Verdict} $lines {3}]

    # Misses and rows not measured
    incr section
    lappend text "" "## $section. Misses" ""
    set lines {}
    foreach entry $specs {
        set spec [dict get $entry spec]
        foreach item [dict get $entry entries] {
            lassign $item cell corner value
            if {[judged $spec $value] eq "missed"} {
                lappend lines [list [dict get $spec name] $cell $corner [number $value] [limit_text $spec]]
            }
        }
    }
    if {[llength $lines]} {
        lappend text "The rows below miss their limit at the corners given. Signoff judges these\
            rows, so a miss is listed here and not raised as an error."
        lappend text "" [fev::common::table {Row Cell Corner Value Limit} $lines {3}]
    } else {
        lappend text "No measured row misses its limit."
    }
    set lines {}
    foreach entry $specs {
        if {![llength [dict get $entry entries]]} {
            set row [dict get $entry spec name]
            lappend lines [list $row [row_reason $report $row]]
        }
    }
    if {[llength $lines]} {
        lappend text "" "The rows below were not measured at any corner. The reason is signoff's\
            own for each row."
        lappend text "" [fev::common::table {Row Reason} $lines]
    }
    return "[join $text \n]\n"
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::report::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/balance_report.tcl RUN_FOLDER LIMITS_FILE OUTPUT_MD"
        exit 2
    }
    lassign $arguments folder limits_path output

    set report [read_run $folder]
    set limits [read_limits $limits_path]
    set balance [balance $folder $report $limits]
    set skew [skew $folder $report $limits]
    set bias [bias $folder $report $limits]
    set rows [rows $limits $balance $skew $bias]
    match_signoff $report $rows
    set specs [spec_rows $folder $report $limits_path $limits]

    set text [document $folder $report $limits $balance $skew $bias $rows $specs]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.part $output

    set missed [misses $rows]
    if {[llength $missed]} {
        puts "Balance report misses:"
        puts [join $missed \n]
    } else {
        puts "Balance report misses: none"
    }
    set absent {}
    foreach entry $rows {
        if {![dict size [lindex $entry 3]]} {
            lappend absent [lindex $entry 0]
        }
    }
    if {[llength $absent]} {
        puts "Balance report not measured: [join $absent]"
    }
}

fev::common::run balance_report {FEV REPORT} fev::report::main $argv
