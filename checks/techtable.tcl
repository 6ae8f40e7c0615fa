#------------------------------------------------------------------------------
# techtable.tcl  GDS layers and MV devices against the S8 table
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fev::techtable {
    variable generator checks/techtable.tcl
    variable root      [file dirname [file dirname [file normalize [info script]]]]

    # Required pairs, and every name the layer goes by
    variable layers {
        THKOX  75/20  {THKOX HVI}
        NWELL  64/20  {NWELL}
        DIFF   65/20  {DIFF}
        TAP    65/44  {TAP}
        POLY   66/20  {POLY}
        LI     67/20  {LI}
        MET1   68/20  {MET1}
        BOUND  81/4   {BOUND}
    }
    variable boundary BOUND
    variable marker   STDCELL

    # Thick-oxide devices and their legacy names
    variable devices {
        nfet  sky130_fd_pr__nfet_g5v0d10v5  nhv
        pfet  sky130_fd_pr__pfet_g5v0d10v5  phv
    }

    variable findings {}
}

proc fev::techtable::fail {message} {
    return -code error -errorcode {FEV TECHTABLE} $message
}

proc fev::techtable::finding {text} {
    variable findings
    lappend findings $text
}

#------------------------------------------------------------------------------
# Tech file reading
#------------------------------------------------------------------------------

# Lines as {number words}, with comments dropped and continuations joined
proc fev::techtable::read_lines {path} {
    set text [fev::common::read_file $path "tech file" {FEV TECHTABLE}]

    if {[catch {fev::common::tech_lines $text} lines]} {
        fail "$path $lines"
    }
    return $lines
}

# Sections by name, and the lines that lie outside every section
proc fev::techtable::read_tech {path} {
    set sections [dict create]
    set outside {}
    set name ""
    foreach entry [read_lines $path] {
        lassign $entry number words
        if {$name eq ""} {
            if {[llength [split $words " "]] != 1} {
                lappend outside $entry
                continue
            }
            set name $words
            set start $number
            set body {}
            continue
        }
        if {$words ne "end"} {
            lappend body $entry
            continue
        }
        if {[dict exists $sections $name]} {
            dict set sections $name repeated $start
        } else {
            dict set sections $name [dict create line $start lines $body]
        }
        set name ""
    }
    if {$name ne ""} {
        fail "$path: section $name has no end line"
    }
    return [dict create path $path sections $sections outside $outside]
}

proc fev::techtable::section {tech name} {
    set path [dict get $tech path]
    if {![dict exists $tech sections $name]} {
        fail "$path has no $name section"
    }
    set section [dict get $tech sections $name]
    if {[dict exists $section repeated]} {
        fail "$path has a second $name section at line [dict get $section repeated]"
    }
    return [dict get $section lines]
}

proc fev::techtable::garbled {tech number words} {
    fail "[dict get $tech path] line $number: garbled line: $words"
}

#------------------------------------------------------------------------------
# Version
#------------------------------------------------------------------------------

proc fev::techtable::read_version {tech} {
    set version ""
    set description ""
    foreach entry [section $tech version] {
        lassign $entry number words
        if {[regexp {^version (\S+)$} $words -> value]} {
            set version $value
        } elseif {[regexp {^description "(.*)"$} $words -> value]} {
            set description $value
        }
    }
    if {$version eq "" || $description eq ""} {
        fail "[dict get $tech path]: the version section gives no version or no description"
    }
    return [list $version $description]
}

#------------------------------------------------------------------------------
# GDS output table
#------------------------------------------------------------------------------

# Magic writes GDS with the first style of the cifoutput section.
proc fev::techtable::read_output {tech} {
    set path [dict get $tech path]
    set style ""
    set blocks {}
    set block ""
    foreach entry [section $tech cifoutput] {
        lassign $entry number words
        set fields [split $words " "]
        set keyword [lindex $fields 0]
        if {$keyword eq "style"} {
            if {[llength $fields] < 2} {
                garbled $tech $number $words
            }
            if {$style ne ""} {
                break
            }
            set style [lindex $fields 1]
            continue
        }
        if {$style eq ""} {
            fail "$path line $number: cifoutput holds a line before its first style"
        }

        switch -- $keyword {
            layer - templayer {
                if {[llength $fields] < 2 || [llength $fields] > 3} {
                    garbled $tech $number $words
                }
                if {$block ne ""} {
                    lappend blocks $block
                }
                set block [dict create kind $keyword name [lindex $fields 1] line $number \
                    sources [split [lindex $fields 2] ,] calma {}]
            }
            or {
                if {$block eq "" || [llength $fields] != 2} {
                    garbled $tech $number $words
                }
                dict lappend block sources {*}[split [lindex $fields 1] ,]
            }
            boundary {
                if {$block eq ""} {
                    garbled $tech $number $words
                }
                dict lappend block sources "cell boundary"
            }
            calma {
                if {![regexp {^calma (\d+) (\d+)$} $words -> number_field datatype]} {
                    garbled $tech $number $words
                }
                if {$block eq "" || [dict get $block kind] ne "layer"} {
                    fail "$path line $number: calma line outside a layer"
                }
                if {[dict get $block calma] ne ""} {
                    fail "$path line $number: second calma line for layer [dict get $block name]"
                }
                # Read with scan, because expr takes a leading zero as octal.
                dict set block calma "[scan $number_field %d]/[scan $datatype %d]"
                dict set block calma_line $number
            }
        }
    }
    if {$block ne ""} {
        lappend blocks $block
    }
    if {$style eq ""} {
        fail "$path: the cifoutput section has no style"
    }

    # Templayers in a source list stand for their own sources
    set templayers [dict create]
    foreach block $blocks {
        if {[dict get $block kind] eq "templayer"} {
            dict set templayers [dict get $block name] [dict get $block sources]
        }
    }
    set layers {}
    foreach block $blocks {
        if {[dict get $block kind] eq "layer"} {
            dict set block sources [expand $templayers [dict get $block sources]]
            lappend layers $block
        }
    }
    return [dict create style $style layers $layers]
}

proc fev::techtable::expand {templayers sources {depth 0}} {
    if {$depth > 20} {
        fail "templayers refer to each other in a loop"
    }
    set result {}
    foreach source $sources {
        if {[dict exists $templayers $source]} {
            lappend result {*}[expand $templayers [dict get $templayers $source] [expr {$depth + 1}]]
        } elseif {$source ne ""} {
            lappend result $source
        }
    }
    return [lsort -unique $result]
}

# The layer of one name list, as {name values sources}
proc fev::techtable::lookup {tech output canonical names} {
    set path [dict get $tech path]
    set found {}
    foreach block [dict get $output layers] {
        if {[dict get $block name] in $names} {
            lappend found $block
        }
    }
    if {![llength $found]} {
        set listed [expr {$names eq [list $canonical] ? "" : " ([join $names { or }])"}]
        fail "$path: no layer $canonical$listed in cifoutput style [dict get $output style]"
    }
    set used [lsort -unique [lmap block $found {dict get $block name}]]
    if {[llength $used] > 1} {
        fail "$path: layer $canonical is ambiguous, cifoutput names both [join $used { and }]"
    }

    set values {}
    set sources {}
    foreach block $found {
        if {[dict get $block calma] eq ""} {
            fail "$path line [dict get $block line]: layer [dict get $block name] has no calma line"
        }
        lappend values [dict get $block calma]
        lappend sources {*}[dict get $block sources]
    }
    return [list [lindex $used 0] [lsort -unique $values] [lsort -unique $sources]]
}

proc fev::techtable::names {output} {
    lsort -unique [lmap block [dict get $output layers] {dict get $block name}]
}

# Every layer written on a pair, as "NAME (sources, line N)"
proc fev::techtable::on_pair {output pair} {
    set result {}
    foreach block [dict get $output layers] {
        if {[dict get $block calma] eq $pair} {
            set sources [dict get $block sources]
            if {![llength $sources]} {
                set sources {no source types}
            }
            set line [dict get $block calma_line]
            lappend result "[dict get $block name] (from [join $sources {, }], line $line)"
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Extraction devices
#------------------------------------------------------------------------------

proc fev::techtable::read_devices {tech} {
    set style ""
    set all ""
    set variants ""
    set devices {}
    foreach entry [section $tech extract] {
        lassign $entry number words
        set fields [split $words " "]
        switch -- [lindex $fields 0] {
            style {
                if {[llength $fields] < 2} {
                    garbled $tech $number $words
                }
                set style [lindex $fields 1]
                set all [expr {[lindex $fields 2] eq "variants" ? [lindex $fields 3] : ""}]
                set variants $all
            }
            variant - variants {
                if {[llength $fields] != 2} {
                    garbled $tech $number $words
                }
                set variants [expr {[lindex $fields 1] eq "*" ? $all : [lindex $fields 1]}]
            }
            device {
                if {[llength $fields] < 4} {
                    garbled $tech $number $words
                }
                lappend devices [dict create line $number style $style variants $variants \
                    class [lindex $fields 1] name [lindex $fields 2] \
                    types [split [lindex $fields 3] ,]]
            }
        }
    }
    if {![llength $devices]} {
        fail "[dict get $tech path]: the extract section has no device lines"
    }
    return $devices
}

proc fev::techtable::where {device} {
    set text "style [dict get $device style]"
    if {[dict get $device variants] ne ""} {
        append text ", variants [dict get $device variants]"
    }
    return $text
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

proc fev::techtable::compare_layers {reference installed ref_output inst_output} {
    variable layers
    variable findings
    set rows {}
    set apart {}
    foreach {canonical required names} $layers {
        lassign [lookup $reference $ref_output $canonical $names] ref_name ref_values ref_sources
        lassign [lookup $installed $inst_output $canonical $names] inst_name inst_values inst_sources
        set common [lmap source $ref_sources {expr {$source in $inst_sources ? $source : [continue]}}]
        set ref_only [lmap source $ref_sources {expr {$source ni $inst_sources ? $source : [continue]}}]
        set inst_only [lmap source $inst_sources {expr {$source ni $ref_sources ? $source : [continue]}}]
        if {[llength $ref_only] || [llength $inst_only]} {
            lappend apart [list $canonical [cell $ref_only ", "] [cell $inst_only ", "]]
        }
        set before [llength $findings]

        if {$ref_name ne $inst_name} {
            set text "$canonical is named $ref_name in the reference and $inst_name in the\
                installed file."
            if {$ref_name ni [names $inst_output]} {
                append text " The installed file has no layer $ref_name."
            }
            if {$inst_name ni [names $ref_output]} {
                append text " The reference has no layer $inst_name."
            }
            finding $text
        }
        foreach {file values} [list reference $ref_values "installed file" $inst_values] {
            if {[llength $values] > 1} {
                finding "$canonical is written on [join $values { and }] by the $file."
            }
        }
        if {$ref_values ne $inst_values} {
            set text "$canonical is written on [join $ref_values { and }] by the reference and on\
                [join $inst_values { and }] by the installed file."
            foreach {file values} [list reference $ref_values "installed file" $inst_values] {
                if {$values ne [list $required]} {
                    append text " The $file differs from the required $required."
                }
            }
            finding $text
        } elseif {$ref_values ne [list $required]} {
            finding "$canonical is written on [join $ref_values { and }] by both files, not on the\
                required $required."
        }
        if {![llength $common]} {
            finding "$canonical shares no source type between the files (reference\
                [join $ref_sources {, }], installed [join $inst_sources {, }])."
        }

        set verdict [expr {[llength $findings] > $before ? "differs" : "equal"}]
        if {$verdict eq "differs" && $ref_values eq $inst_values && $ref_values eq [list $required]} {
            set verdict "name differs"
        }
        lappend rows [list $canonical $required $ref_name [join $ref_values ", "] \
            $inst_name [join $inst_values ", "] [cell $common ", "] $verdict]
    }
    return [list $rows $apart]
}

# The pairs that carry the boundary in either file, with their layers
proc fev::techtable::compare_pairs {ref_output inst_output} {
    variable layers
    variable boundary
    variable marker
    set pairs {}
    foreach {canonical required names} $layers {
        if {$canonical eq $boundary} {
            lappend pairs $required
        }
    }
    foreach output [list $ref_output $inst_output] {
        foreach block [dict get $output layers] {
            if {[dict get $block name] eq $boundary} {
                lappend pairs [dict get $block calma]
            }
        }
    }

    set rows {}
    foreach pair [lsort -unique -dictionary $pairs] {
        set ref_layers [on_pair $ref_output $pair]
        set inst_layers [on_pair $inst_output $pair]
        set ref_names [lsort [lmap text $ref_layers {lindex $text 0}]]
        set inst_names [lsort [lmap text $inst_layers {lindex $text 0}]]
        if {$ref_names ne $inst_names} {
            set text "$pair carries [phrase $ref_names] in the reference and [phrase $inst_names] in\
                the installed file."
            foreach name $inst_names {
                if {$name ni [names $ref_output]} {
                    append text " The reference has no layer $name."
                }
            }
            foreach name $ref_names {
                if {$name ni [names $inst_output]} {
                    append text " The installed file has no layer $name."
                }
            }
            finding $text
        }
        lappend rows [list $pair [cell $ref_layers] [cell $inst_layers]]
    }

    set present [list [expr {$marker in [names $ref_output]}] [expr {$marker in [names $inst_output]}]]
    return [list $rows $present]
}

proc fev::techtable::phrase {names} {
    switch -- [llength $names] {
        0 {return nothing}
        1 {return [lindex $names 0]}
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc fev::techtable::cell {texts {separator "; "}} {
    expr {[llength $texts] ? [join $texts $separator] : "none"}
}

proc fev::techtable::compare_devices {reference installed} {
    variable devices
    set ref_devices [read_devices $reference]
    set inst_devices [read_devices $installed]
    set lines {}
    set rows {}
    set others {}
    foreach {kind name legacy} $devices {
        set inst_lines [lmap device $inst_devices {
            expr {[dict get $device name] eq $name ? $device : [continue]}
        }]
        if {![llength $inst_lines]} {
            fail "[dict get $installed path]: no device line for $name in the extract section"
        }
        set types [lsort -unique [concat {*}[lmap device $inst_lines {dict get $device types}]]]

        set ref_lines {}
        foreach device $ref_devices {
            set shared [lmap type [dict get $device types] {expr {$type in $types ? $type : [continue]}}]
            set own [expr {[dict get $device name] eq $legacy}]
            if {$own || ([llength $shared] && [dict get $device name] ne "Ignore")} {
                lappend ref_lines $device
            }
        }
        if {![llength $ref_lines]} {
            fail "[dict get $reference path]: no thick-oxide $kind in the extract section\
                (no device $legacy and none extracted from [join $types {, }])"
        }
        set ref_names [lsort -unique [lmap device $ref_lines {dict get $device name}]]
        set ref_types [lsort -unique [concat {*}[lmap device $ref_lines {dict get $device types}]]]

        foreach {file list} [list reference $ref_lines installed $inst_lines] {
            foreach device $list {
                lappend lines [list $kind $file [dict get $device line] [dict get $device style] \
                    [dict get $device variants] [dict get $device class] [dict get $device name] \
                    [join [dict get $device types] ", "]]
            }
        }

        finding "The legacy $legacy is $name in the installed file, extracted from [join $types {, }]."
        if {$legacy ni $ref_names} {
            finding "The reference has no device named $legacy."
        }
        foreach device $ref_lines {
            if {[dict get $device name] ne $legacy} {
                finding "The reference names the [join [dict get $device types] {, }] device\
                    [dict get $device name], not $legacy, at line [dict get $device line]\
                    ([where $device])."
            }
            if {[dict get $device types] ne $types} {
                finding "The reference extracts [dict get $device name] from\
                    [join [dict get $device types] {, }] at line [dict get $device line], and the\
                    installed file extracts $name from [join $types {, }]."
            }
        }
        foreach device $inst_lines {
            if {[dict get $device types] ne $types} {
                finding "The installed file extracts $name from [join [dict get $device types] {, }]\
                    at line [dict get $device line] and from [join $types {, }] elsewhere."
            }
        }

        set finding "renamed"
        if {$ref_names ne [list $legacy] || $ref_types ne $types} {
            append finding ", reference inconsistent"
        }
        lappend rows [list $kind $legacy [join $ref_names ", "] $name \
            "[join $ref_types {, }] / [join $types {, }]" $finding]

        # Other installed devices on the same Magic type
        foreach device $inst_devices {
            set shared [lmap type [dict get $device types] {expr {$type in $types ? $type : [continue]}}]
            if {[llength $shared] && [dict get $device name] ni [list $name Ignore]} {
                dict lappend others [join $types ", "] [dict get $device name]
            }
        }
    }
    return [list $lines $rows $others]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# A table with padded columns
proc fev::techtable::document {reference installed ref_output inst_output layer_rows apart
                               pair_rows present device_lines device_rows others} {
    variable generator
    variable root
    variable findings
    variable marker
    lassign [read_version $reference] ref_version ref_title
    lassign [read_version $installed] inst_version inst_title
    set ref_path [dict get $reference path]
    set inst_path [dict get $installed path]
    set count [llength $findings]

    set aliases {}
    foreach {canonical required names} [set [namespace current]::layers] {
        foreach name $names {
            if {$name ne $canonical} {
                lappend aliases "$name for $canonical"
            }
        }
    }

    set text {}
    lappend text "Generated by $generator from [fev::common::display_path $root $inst_path] and\
        [fev::common::display_path $root $ref_path]. Do not edit."
    lappend text ""
    lappend text "# Fevrin tech table against the S8 reference"
    lappend text ""
    lappend text "The installed tech file is \"$inst_title\", version $inst_version, and the\
        reference is the older S8 Magic tech file \"$ref_title\", version $ref_version. GDS pairs\
        (layer/datatype) are read from the first style of each cifoutput section, which is the\
        style Magic writes GDS with (style [dict get $inst_output style] in the installed file and\
        [dict get $ref_output style] in the reference). Device names are read from the device lines\
        of each extract section. Only the version, cifoutput and extract sections are read, and\
        only the first cifoutput style. Each value is compared with the library's requirement and between the two\
        files, and the check found $count differences, listed in section 4."
    lappend text ""

    lappend text "## 1. GDS layers"
    lappend text ""
    lappend text "A layer is found by its name or by the other name that the same layer goes by\
        ([phrase $aliases]). The match is confirmed by the Magic types that both files draw the layer\
        from, with templayers resolved to their own sources. The pairs are listed below."
    lappend text ""
    lappend text [fev::common::table {Layer Required {Reference name} Reference {Installed name} Installed \
        {Drawn from in both} Finding} $layer_rows]
    lappend text ""
    if {[llength $apart]} {
        lappend text "The source types below are found in one file only. They change which shapes\
            are written on a layer, not its pair, and are not counted as differences."
        lappend text ""
        lappend text [fev::common::table {Layer {Reference only} {Installed only}} $apart]
        lappend text ""
    }

    lappend text "## 2. Layer 81/4 and the cell boundary"
    lappend text ""
    lappend text "Every layer that either file writes on a pair used for the cell boundary is listed\
        below, with its source types and the line of its calma statement."
    lappend text ""
    lappend text [fev::common::table {{GDS pair} Reference Installed} $pair_rows]
    lappend text ""
    lassign $present ref_marker inst_marker
    lappend text "The layer $marker is [expr {$inst_marker ? "present" : "absent"}] in the installed\
        file and [expr {$ref_marker ? "present" : "absent"}] in the reference."
    lappend text ""

    lappend text "## 3. Thick-oxide devices"
    lappend text ""
    lappend text "The device lines below extract the thick-oxide transistors. A reference line is\
        listed when it carries the legacy name or is extracted from the same Magic type as the\
        installed device."
    lappend text ""
    lappend text [fev::common::table {Device File Line Style Variants Class Name {Magic type}} $device_lines]
    lappend text ""
    lappend text "The names map as follows."
    lappend text ""
    lappend text [fev::common::table {Device {Legacy name} {Reference names} {Installed name} \
        {Magic type (reference / installed)} Finding} $device_rows]
    lappend text ""
    dict for {types names} $others {
        lappend text "The installed file also extracts [phrase [lsort -unique $names]] from $types.\
            Those devices are not compared."
        lappend text ""
    }

    lappend text "## 4. Differences"
    lappend text ""
    if {$count} {
        lappend text "The differences between the files and the requirement are listed below."
        lappend text ""
        set index 0
        foreach item $findings {
            lappend text "[incr index]. $item"
        }
    } else {
        lappend text "No difference was found."
    }
    lappend text ""

    set outside {}
    foreach tech [list $reference $installed] {
        foreach entry [dict get $tech outside] {
            lassign $entry number words
            lappend outside "Line $number of [dict get $tech path] lies outside every section and\
                is not read (\"[string trim [string range $words 0 99]]\")."
        }
    }
    if {[llength $outside]} {
        lappend text "## 5. Lines not read"
        lappend text ""
        lappend text {*}$outside
        lappend text ""
    }

    return [join $text \n]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::techtable::main {arguments} {
    variable findings
    if {[llength $arguments] != 3} {
        fail "usage: tclsh checks/techtable.tcl INSTALLED_TECH REFERENCE_TECH OUTPUT_MD"
    }
    lassign $arguments installed_path reference_path output

    set installed [read_tech $installed_path]
    set reference [read_tech $reference_path]
    set inst_output [read_output $installed]
    set ref_output [read_output $reference]

    lassign [compare_layers $reference $installed $ref_output $inst_output] layer_rows apart
    lassign [compare_pairs $ref_output $inst_output] pair_rows present
    lassign [compare_devices $reference $installed] device_lines device_rows others

    set text [document $reference $installed $ref_output $inst_output $layer_rows $apart \
        $pair_rows $present $device_lines $device_rows $others]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts $handle $text
    close $handle
    file rename -force $output.part $output

    foreach item $findings {
        puts "techtable: difference: $item"
    }
    puts "techtable: [llength $findings] differences, report written to $output"
}

fev::common::run techtable {FEV TECHTABLE} fev::techtable::main $argv
