#------------------------------------------------------------------------------
# tappitch.tcl  Largest tap pitch and tapcell distance
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval fev::tappitch {
    # Latch-up rules and the diffusion band each one covers
    variable rules {LU.3 LU.2}

    # Row counts and row lengths tried for the tapcell distance
    variable most_rows 6
}

proc fev::tappitch::fail {message} {
    return -code error -errorcode {FEV TAPPITCH} $message
}

proc fev::tappitch::read_text {path what} {
    fev::common::read_file $path $what {FEV TAPPITCH}
}

proc fev::tappitch::nm {um} {
    expr {int(round($um * 1000.0))}
}

proc fev::tappitch::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

#------------------------------------------------------------------------------
# Tech file
#------------------------------------------------------------------------------

# Lines as {number words}, with comments dropped and continuations joined
proc fev::tappitch::tech_lines {path} {
    if {[catch {fev::common::tech_lines [read_text $path "tech file"]} lines]} {
        fail "$path $lines"
    }
    lmap entry $lines {
        lassign $entry number text
        list $number [split $text " "]
    }
}

# Sections of the tech file by name, each a list of {number words}
proc fev::tappitch::sections {path} {
    set result [dict create]
    set name ""
    foreach entry [tech_lines $path] {
        lassign $entry number words
        if {$name eq ""} {
            set name [lindex $words 0]
            set body {}
            continue
        }
        if {$words eq "end"} {
            dict set result $name $body
            set name ""
            continue
        }
        lappend body $entry
    }
    foreach needed {types cifoutput drc} {
        if {![dict exists $result $needed]} {
            fail "$path has no $needed section"
        }
    }
    return $result
}

# Every name of a tile type, keyed by each of its names
proc fev::tappitch::aliases {types} {
    set result [dict create]
    foreach entry $types {
        set names [split [lindex $entry 1 1] ,]
        foreach name $names {
            dict set result $name $names
        }
    }
    return $result
}

# Templayers of one cifoutput style, each {number sources operations}, and
# the style's distance unit in nm
proc fev::tappitch::cif_style {cifoutput path wanted} {
    set layers [dict create]
    set unit ""
    set inside 0
    set current ""
    foreach entry $cifoutput {
        lassign $entry number words
        set key [lindex $words 0]
        if {$key eq "style"} {
            set inside [expr {[lindex $words 1] eq $wanted}]
            set current ""
            continue
        }
        if {!$inside} {
            continue
        }
        switch -- $key {
            scalefactor {
                switch -- [lindex $words end] {
                    nanometers {set unit 1.0}
                    angstroms  {set unit 0.1}
                    default    {set unit 10.0}
                }
            }
            templayer - layer {
                set current [lindex $words 1]
                dict set layers $current [list $number [lindex $words 2] {}]
            }
            default {
                if {$current ne ""} {
                    set operations [lindex [dict get $layers $current] 2]
                    lappend operations [list $number $words]
                    dict set layers $current [lreplace [dict get $layers $current] 2 2 $operations]
                }
            }
        }
    }
    if {$unit eq ""} {
        fail "$path has no cifoutput style $wanted with a scalefactor"
    }
    return [list $unit $layers]
}

# The latch-up rule of that name: its missing layer, diffusion types,
# reach layer, contact types and grow steps in nm
proc fev::tappitch::latchup_rule {tech path rule} {
    set style ""
    set found {}
    set variants {}
    foreach entry [dict get $tech drc] {
        lassign $entry number words
        switch -- [lindex $words 0] {
            cifstyle {set style [lindex $words 1]}
            variants {set variants [lrange $words 1 end]}
            cifmaxwidth {
                if {[string first "($rule)" [join $words]] >= 0} {
                    lappend found [list $number $words $variants]
                }
            }
        }
    }
    if {[llength $found] != 1} {
        fail "$path has [llength $found] cifmaxwidth rules for $rule, not one"
    }
    lassign [lindex $found 0] rule_line words variants
    if {$style eq ""} {
        fail "$path names no cifstyle in its drc section"
    }
    if {[lsearch -glob $variants *(full)*] < 0} {
        fail "$path line $rule_line: $rule is not in the full DRC style"
    }
    lassign $words -> missing width
    if {$width ne "0"} {
        fail "$path line $rule_line: $rule allows width $width of its missing layer, not 0"
    }

    lassign [cif_style [dict get $tech cifoutput] $path $style] unit layers
    if {![dict exists $layers $missing]} {
        fail "$path: cifoutput style $style has no templayer $missing for $rule"
    }
    lassign [dict get $layers $missing] missing_line diffusion operations
    set reach ""
    foreach operation $operations {
        lassign $operation number op
        if {[lindex $op 0] eq "and-not" && [dict exists $layers [lindex $op 1]]} {
            set reach [lindex $op 1]
        }
    }
    if {$reach eq ""} {
        fail "$path line $missing_line: $missing takes away no reach layer"
    }

    # A reach layer may only grow and stay inside its well, so that the sum
    # of its grow steps is the reach.
    lassign [dict get $layers $reach] reach_line contacts operations
    set steps {}
    foreach operation $operations {
        lassign $operation number op
        switch -- [lindex $op 0] {
            grow {
                set value [lindex $op 1]
                if {[llength $op] != 2 || ![string is double -strict $value] || $value <= 0} {
                    fail "$path line $number: grow '[lrange $op 1 end]' is not a positive distance"
                }
                lappend steps [expr {int(round($value * $unit))}]
            }
            and - and-not {}
            default {
                fail "$path line $number: $reach does '[lindex $op 0]', which the pitch cannot follow"
            }
        }
    }
    if {![llength $steps]} {
        fail "$path line $reach_line: $reach never grows"
    }
    if {[string match *pdiff* $diffusion]} {
        set band p
    } elseif {[string match *ndiff* $diffusion]} {
        set band n
    } else {
        fail "$path line $missing_line: $missing is '$diffusion', neither P- nor N-diffusion"
    }
    return [dict create rule $rule line $rule_line style $style missing $missing \
        diffusion $diffusion band $band reach $reach contacts [split $contacts ,] steps $steps]
}

#------------------------------------------------------------------------------
# Template and tap layout
#------------------------------------------------------------------------------

proc fev::tappitch::read_template {path} {
    read_text $path template
    set interp [interp create -safe]
    if {[catch {$interp invokehidden source $path} message]} {
        interp delete $interp
        fail "cannot source template $path: $message"
    }
    set result [dict create]
    foreach name {site_width row_height keepout_diff pdiff_bottom pdiff_top ndiff_bottom ndiff_top} {
        if {[catch {$interp eval [list set ::fev::$name]} value]} {
            interp delete $interp
            fail "template $path sets no $name"
        }
        if {![string is double -strict $value] || $value < 0} {
            interp delete $interp
            fail "template $path: $name is '$value', not a distance"
        }
        dict set result $name [nm $value]
    }
    interp delete $interp
    if {[dict get $result site_width] == 0 || [dict get $result row_height] == 0} {
        fail "template $path has a zero site or row"
    }
    return $result
}

# Width and rectangles of a .mag file, in nm
proc fev::tappitch::read_mag {path lambda_nm} {
    set text [read_text $path "tap layout"]
    set scale ""
    set layer ""
    set width ""
    set rects [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            magscale {
                lassign $words -> numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                        || $numerator <= 0 || $denominator <= 0} {
                    fail "$path line $number: magscale '[lrange $words 1 end]' is not a scale"
                }
                set scale [expr {$lambda_nm * $numerator / double($denominator)}]
            }
            << {set layer [lindex $words 1]}
            rect {
                if {$layer eq "properties" || $layer eq "labels"} {
                    continue
                }
                set values [lrange $words 1 4]
                if {[llength $values] != 4 || [llength [lsearch -all -not -regexp $values {^-?\d+$}]]} {
                    fail "$path line $number: '$line' is not a rectangle"
                }
                dict lappend rects $layer $values
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set box [lrange $words 2 5]
                    if {[llength [lsearch -all -not -regexp $box {^-?\d+$}]] || [llength $box] != 4} {
                        fail "$path line $number: FIXED_BBOX '$box' is not a box"
                    }
                    set width $box
                }
            }
        }
    }
    if {$scale eq ""} {
        fail "$path has no magscale"
    }
    if {$width eq ""} {
        fail "$path has no FIXED_BBOX"
    }
    lassign $width x1 y1 x2 y2
    set result [dict create width [expr {int(round(($x2 - $x1) * $scale))}] rects {}]
    dict for {name boxes} $rects {
        set converted {}
        foreach box $boxes {
            lassign $box bx1 by1 bx2 by2
            lappend converted [list [expr {int(round(($bx1 - $x1) * $scale))}] \
                [expr {int(round(($by1 - $y1) * $scale))}] \
                [expr {int(round(($bx2 - $x1) * $scale))}] [expr {int(round(($by2 - $y1) * $scale))}]]
        }
        dict set result rects $name $converted
    }
    return $result
}

# Contacts of the tap that a reach layer grows from
proc fev::tappitch::tap_contacts {tap aliases rule path} {
    set names {}
    foreach type [dict get $rule contacts] {
        if {[dict exists $aliases $type]} {
            lappend names {*}[dict get $aliases $type]
        } else {
            lappend names $type
        }
    }
    set contacts {}
    dict for {layer boxes} [dict get $tap rects] {
        if {$layer in $names} {
            lappend contacts {*}$boxes
        }
    }
    if {![llength $contacts]} {
        fail "$path has no [join [dict get $rule contacts] " or "] for [dict get $rule rule]"
    }
    return $contacts
}

#------------------------------------------------------------------------------
# One-row pitch
#------------------------------------------------------------------------------

# Largest pitch in sites at which the reach of one tap's contacts meets that
# of the next tap's contacts, or leaves its gap where no cell may draw
# diffusion (within the side keep-out of either tap).
proc fev::tappitch::row_pitch {rule contacts template tap_width} {
    set grow [tcl::mathop::+ {*}[dict get $rule steps]]
    set site [dict get $template site_width]
    set keepout [dict get $template keepout_diff]
    set height [dict get $template row_height]

    set left [lindex [lsort -integer [lmap box $contacts {lindex $box 0}]] 0]
    set right [lindex [lsort -integer [lmap box $contacts {lindex $box 2}]] end]
    set bottom [lindex [lsort -integer [lmap box $contacts {lindex $box 1}]] 0]
    set top [lindex [lsort -integer [lmap box $contacts {lindex $box 3}]] end]

    # The band's diffusion in this row and in the flipped row across the
    # shared rail must lie within reach in y.
    set low [dict get $template [dict get $rule band]diff_bottom]
    set high [dict get $template [dict get $rule band]diff_top]
    if {$bottom + $top > $height} {
        set far [expr {2 * $height - $low}]
        set reach_y [expr {max($far - $top, $bottom - $low)}]
    } else {
        set far [expr {-$low}]
        set reach_y [expr {max($high - $top, $bottom + $high)}]
    }
    if {$reach_y > $grow} {
        fail "[dict get $rule rule]: diffusion lies [um $reach_y] um from the contact in y, beyond the [um $grow] um reach"
    }

    set sites [expr {$tap_width / $site + 1}]
    set last ""
    while {1} {
        set pitch [expr {$sites * $site}]
        set gap_low [expr {$right + $grow}]
        set gap_high [expr {$pitch + $left - $grow}]
        set open_low [expr {max($gap_low, $tap_width + $keepout)}]
        set open_high [expr {min($gap_high, $pitch - $keepout)}]
        if {$open_low < $open_high} {
            break
        }
        set last $sites
        incr sites
        if {$sites > 100000} {
            fail "[dict get $rule rule]: no pitch up to 100000 sites leaves diffusion out of reach"
        }
    }
    if {$last eq ""} {
        fail "[dict get $rule rule]: diffusion next to the tap is out of reach at the smallest pitch"
    }
    return [dict create rule [dict get $rule rule] grow $grow left $left right $right \
        bottom $bottom top $top reach_y $reach_y sites $last \
        window [list [expr {$sites}] $open_low $open_high]]
}

#------------------------------------------------------------------------------
# tapcell distance
#------------------------------------------------------------------------------

# Tap x positions in one row as OpenROAD's tapcell places them: end caps at
# both ends, every floor(D / w) tap widths in the first and last rows, and
# every floor(2D / w) tap widths in the others, starting half that far in
# rows of even index and a whole step in rows of odd index.
proc fev::tappitch::tapcell_row {distance tap_width site length index rows} {
    set last [expr {$length - $tap_width}]
    set taps [list 0 $last]
    if {$index == 0 || $index == $rows - 1} {
        set step [expr {($distance / $tap_width) * $tap_width}]
        set x $step
    } else {
        set step [expr {((2 * $distance) / $tap_width) * $tap_width}]
        set x [expr {$index % 2 ? $step : ($step / 2 / $site) * $site}]
    }
    if {$step <= 0} {
        return ""
    }
    while {$x + $tap_width <= $last} {
        lappend taps $x
        set x [expr {$x + $step}]
    }
    return $taps
}

# Widest gap between neighbouring taps of any well or substrate region,
# each shared by the two rows across a rail, as {gap length rows region}
proc fev::tappitch::worst_gap {distance tap_width site limit} {
    variable most_rows
    set worst [list 0 0 0 ""]
    set longest [expr {4 * $distance + 6 * $tap_width}]
    for {set length [expr {2 * $tap_width + $site}]} {$length <= $longest} {incr length $site} {
        for {set rows 1} {$rows <= $most_rows} {incr rows} {
            set row_taps {}
            for {set index 0} {$index < $rows} {incr index} {
                set taps [tapcell_row $distance $tap_width $site $length $index $rows]
                if {$taps eq ""} {
                    return [list [expr {$limit + 1}] $length $rows "no tap step"]
                }
                lappend row_taps $taps
            }

            # Region below row 0, between each pair of rows, above the top row
            for {set edge 0} {$edge <= $rows} {incr edge} {
                set taps {}
                if {$edge > 0} {
                    lappend taps {*}[lindex $row_taps [expr {$edge - 1}]]
                }
                if {$edge < $rows} {
                    lappend taps {*}[lindex $row_taps $edge]
                }
                set taps [lsort -integer -unique $taps]
                for {set i 1} {$i < [llength $taps]} {incr i} {
                    set gap [expr {[lindex $taps $i] - [lindex $taps [expr {$i - 1}]]}]
                    if {$gap > [lindex $worst 0]} {
                        set region [expr {$edge % 2 ? "nwell" : "substrate"}]
                        if {$edge == 0} {
                            set where "$region below row 0"
                        } elseif {$edge == $rows} {
                            set where "$region above row [expr {$rows - 1}]"
                        } else {
                            set where "$region between rows [expr {$edge - 1}] and $edge"
                        }
                        set worst [list $gap $length $rows $where]
                    }
                }
            }
        }
    }
    return $worst
}

# Largest distance, in steps of half a tap width, up to which every row
# length and row count keeps neighbouring contacts within the pitch
proc fev::tappitch::tapcell_distance {pitch tap_width site} {
    set half [expr {$tap_width / 2}]
    set distance $tap_width
    set good ""
    while {1} {
        set worst [worst_gap $distance $tap_width $site $pitch]
        if {[lindex $worst 0] > $pitch} {
            break
        }
        set good [list $distance $worst]
        incr distance $half
    }
    if {$good eq ""} {
        fail "no tapcell distance keeps the taps within [um $pitch] um"
    }
    return [list {*}$good $distance $worst]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc fev::tappitch::main {arguments} {
    variable rules
    if {[llength $arguments] != 3} {
        fail "usage: tclsh checks/tappitch.tcl TECH TEMPLATE TAP_MAG"
    }
    lassign $arguments tech_path template_path tap_path

    set tech [sections $tech_path]
    set aliases [aliases [dict get $tech types]]
    set template [read_template $template_path]

    # Magic's internal unit is the gdsii style's lambda
    lassign [cif_style [dict get $tech cifoutput] $tech_path gdsii] unit -
    set lambda ""
    foreach entry [dict get $tech cifoutput] {
        lassign $entry number words
        if {[lindex $words 0] eq "scalefactor"} {
            set lambda [expr {[lindex $words 1] * $unit}]
            break
        }
    }
    if {![string is double -strict $lambda] || $lambda <= 0} {
        fail "$tech_path: no scalefactor gives the size of lambda"
    }
    set tap [read_mag $tap_path $lambda]
    set tap_width [dict get $tap width]
    set site [dict get $template site_width]
    if {$tap_width <= 0 || $tap_width % $site} {
        fail "$tap_path is [um $tap_width] um wide, not a whole number of [um $site] um sites"
    }

    puts "Tap pitch from the latch-up rules"
    puts ""
    puts [format "  %-28s %s" "Tech file" $tech_path]
    puts [format "  %-28s %s" "Template" $template_path]
    puts [format "  %-28s %s" "Tap layout" $tap_path]
    puts [format "  %-28s %s um, %d sites" "Tap width" [um $tap_width] [expr {$tap_width / $site}]]
    puts [format "  %-28s %s um" "Site width" [um $site]]
    puts [format "  %-28s %s um" "Diffusion side keep-out" [um [dict get $template keepout_diff]]]
    puts ""

    set results {}
    foreach name $rules {
        set rule [latchup_rule $tech $tech_path $name]
        set contacts [tap_contacts $tap $aliases $rule $tap_path]
        set result [row_pitch $rule $contacts $template $tap_width]
        lappend results $result
        foreach key {grow left right bottom top reach_y sites window} {
            set $key [dict get $result $key]
        }
        lassign $window wide open_low open_high
        puts "  $name ([dict get $rule missing], line [dict get $rule line], style [dict get $rule style] full)"
        puts [format "    %-26s %s" "Diffusion" [dict get $rule diffusion]]
        puts [format "    %-26s %s from %s" "Reach" [dict get $rule reach] [join [dict get $rule contacts] ,]]
        puts [format "    %-26s %d steps, %s um" "Grow" [llength [dict get $rule steps]] [um $grow]]
        puts [format "    %-26s x %s to %s um, y %s to %s um" "Contact in the tap" \
            [um $left] [um $right] [um $bottom] [um $top]]
        puts [format "    %-26s %s um" "Reach from contact centre" [um [expr {$grow + ($right - $left) / 2}]]]
        puts [format "    %-26s %s um (within %s um)" "Diffusion in y, from edge" [um $reach_y] [um $grow]]
        puts [format "    %-26s %s um = contact width + 2 x grow" "Contact to contact" \
            [um [expr {$right - $left + 2 * $grow}]]]
        puts [format "    %-26s %d sites, %s um" "Largest pitch" $sites [um [expr {$sites * $site}]]]
        puts [format "    %-26s %d sites leave x %s to %s um of the span out of reach" "One site wider" \
            $wide [um $open_low] [um $open_high]]
        puts ""
    }

    set pitch [lindex [lsort -integer [lmap result $results {dict get $result sites}]] 0]
    set limiting [lmap result $results {
        expr {[dict get $result sites] == $pitch ? [dict get $result rule] : [continue]}
    }]
    set pitch_um [expr {$pitch * $site}]
    puts "  Pitch $pitch sites, [um $pitch_um] um, set by [join $limiting " and "]"
    puts ""

    lassign [tapcell_distance $pitch_um $tap_width $site] distance worst next next_worst
    set half [expr {$tap_width / 2}]
    puts "tapcell distance"
    puts ""
    puts [format "  %-28s %s um (every value below %s um places the same taps)" "Largest distance" \
        [um $distance] [um [expr {$distance + $half}]]]
    puts [format "  %-28s %s um" "First and last rows" [um [expr {($distance / $tap_width) * $tap_width}]]]
    puts [format "  %-28s %s um" "Other rows" [um [expr {((2 * $distance) / $tap_width) * $tap_width}]]]
    lassign $worst gap length rows region
    puts [format "  %-28s %s um (%s, %d rows of %s um)" "Widest contact gap" [um $gap] $region $rows [um $length]]
    lassign $next_worst gap length rows region
    puts [format "  %-28s %s um gives %s um (%s, %d rows of %s um)" "Next distance" [um $next] \
        [um $gap] $region $rows [um $length]]
    puts ""
    puts "tappitch: pitch $pitch sites [um $pitch_um] um, tapcell distance [um $distance] um"
}

fev::common::run tappitch {FEV TAPPITCH} fev::tappitch::main $argv
