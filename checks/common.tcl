#------------------------------------------------------------------------------
# common.tcl  Procedures shared by the project's checks
#------------------------------------------------------------------------------

namespace eval fev::common {}

# Lines of a Magic tech file as {number text}, comments dropped, continued
# lines joined and white space folded
proc fev::common::tech_lines {text} {
    set lines {}
    set pending ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$pending eq "" && ($trimmed eq "" || [string index $trimmed 0] eq "#")} {
            continue
        }
        if {$pending eq ""} {
            set start $number
        }
        if {[regexp {^(.*)\\$} $trimmed -> head]} {
            append pending "$head "
            continue
        }
        append pending $trimmed
        lappend lines [list $start [regsub -all {\s+} [string trim $pending] " "]]
        set pending ""
    }
    if {$pending ne ""} {
        error "line $start: continued line runs past the end of the file"
    }
    return $lines
}

# A file's text; a missing or unreadable file raises errorcode
proc fev::common::read_file {path what errorcode} {
    if {![file isfile $path]} {
        return -code error -errorcode $errorcode "no $what $path"
    }
    if {[catch {open $path} handle]} {
        return -code error -errorcode $errorcode "cannot read $what $path: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

#------------------------------------------------------------------------------
# LEF
#------------------------------------------------------------------------------

# The one MACRO of a LEF text: its name, SIZE, SITE, CLASS, each pin's
# DIRECTION and USE, and every RECT as {owner layer rect}, where the owner
# is a pin or <obs>. Errors start with the caller's tag.
proc fev::common::parse_lef {text path tag} {
    set macro ""
    set size {}
    set site ""
    set class ""
    set pins {}
    set shapes {}
    set owner ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regsub -all {\s+} [string trim [regsub {#.*$} $line ""]] " "]
        if {$words eq ""} {
            continue
        }
        switch -regexp -matchvar match -- $words {
            {^MACRO (\S+)$} {
                if {$macro ne ""} {
                    error "$tag: $path holds more than one MACRO (line $number)"
                }
                set macro [lindex $match 1]
            }
            {^SIZE (\S+) BY (\S+) ;$} {
                lassign [lrange $match 1 2] width height
                if {![string is double -strict $width] || ![string is double -strict $height]} {
                    error "$tag: $path line $number has a garbled SIZE: $line"
                }
                set size [list $width $height]
            }
            {^SITE (\S+) ;$} {
                set site [lindex $match 1]
            }
            {^CLASS (.+) ;$} {
                if {$owner eq ""} {
                    set class [lindex $match 1]
                }
            }
            {^PIN (\S+)$} {
                set owner [lindex $match 1]
                dict set pins $owner {direction "" use ""}
            }
            {^(DIRECTION|USE) (\S+) ;$} {
                if {[dict exists $pins $owner]} {
                    dict set pins $owner [string tolower [lindex $match 1]] [lindex $match 2]
                }
            }
            {^OBS$} {
                set owner "<obs>"
            }
            {^END (\S+)$} {
                if {[lindex $match 1] eq $owner} {
                    set owner ""
                }
            }
            {^LAYER (\S+) ;$} {
                set layer [lindex $match 1]
            }
            {^RECT } {
                if {$owner eq ""} {
                    error "$tag: $path line $number has a RECT outside a PIN or OBS"
                }
                set values [lrange $words 1 end]
                if {[llength $values] != 5 || [lindex $values end] ne ";"} {
                    error "$tag: $path line $number has a garbled RECT: $line"
                }
                set values [lrange $values 0 3]
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "$tag: $path line $number has a garbled RECT: $line"
                    }
                }
                lappend shapes [list $owner $layer $values]
            }
        }
    }
    if {$macro eq "" || $size eq {}} {
        error "$tag: $path has no MACRO with a SIZE"
    }
    dict create name $macro size $size site $site class $class pins $pins shapes $shapes
}

proc fev::common::read_lef {path tag} {
    if {[catch {read_file $path "LEF file" {FEV LEF}} text]} {
        error "$tag: $text"
    }
    parse_lef $text $path $tag
}

# Every line of a file that is neither blank nor a comment, as {number
# line}, the line as it stands
proc fev::common::data_lines {path what errorcode} {
    set lines {}
    set line_number 0
    foreach line [split [read_file $path $what $errorcode] \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed ne "" && [string index $trimmed 0] ne "#"} {
            lappend lines [list $line_number $line]
        }
    }
    return $lines
}

# The commit a report was made at, with -dirty for a changed work tree
proc fev::common::commit {root} {
    if {[auto_execok git] eq ""} {
        return "an unknown commit (git is not available)"
    }
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} hash]} {
        return "an unknown commit (git finds no work tree at $root)"
    }
    if {[catch {exec -ignorestderr git -C $root status --porcelain --untracked-files=no} changes]} {
        return "commit $hash (git status failed)"
    }
    if {$changes ne ""} {
        append hash -dirty
    }
    return "commit $hash"
}

# An absolute path as a report names it: kit files from $PDK_ROOT and project
# files from the project's root, so that a report reads the same on every
# machine. Relative paths are left as they are.
proc fev::common::display_path {root path} {
    if {[file pathtype $path] ne "absolute"} {
        return $path
    }
    set full [file normalize $path]
    set bases {}
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend bases [file normalize $::env(PDK_ROOT)] {$PDK_ROOT/}
    }
    lappend bases [file normalize $root] ""
    foreach {base prefix} $bases {
        if {[string first $base/ $full] == 0} {
            return $prefix[string range $full [string length $base/] end]
        }
    }
    return $path
}

# Every absolute path of a command line as a report names it
proc fev::common::display_command {root words} {
    join [lmap word $words {display_path $root $word}]
}

# Run a check's main procedure: an error it raises with its own error code
# is the check's message, any other is an internal error. Either exits 1.
proc fev::common::run {tag errorcode main arguments} {
    if {[catch {$main $arguments} message options]} {
        set message [string map {\n " "} $message]
        if {[dict get $options -errorcode] ne $errorcode} {
            set message "internal error: $message"
        }
        puts stderr "$tag: $message"
        exit 1
    }
}

# The first switch of a chain, the one whose IT net no switch drives. NET is
# a command prefix that gives the net on a switch's pin. Errors carry CODE.
proc fev::common::chain_start {switches net code} {
    set driven {}
    foreach name $switches {
        lappend driven [{*}$net $name OT] [{*}$net $name OB]
    }
    set starts [lmap name $switches {
        expr {[{*}$net $name IT] in $driven ? [continue] : $name}
    }]
    if {[llength $starts] != 1} {
        return -code error -errorcode $code "chain: [llength $starts] switches have an IT net\
            that no switch drives ([join [lsort $starts] {, }]), expected exactly one"
    }
    return [lindex $starts 0]
}

# A markdown table with padded columns, right-aligned where numeric lists
# the column's index
proc fev::common::table {header rows {numeric {}}} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    set index 0
    foreach width $widths {
        lappend rule [expr {$index in $numeric
            ? "[string repeat - [expr {$width - 1}]]:" : [string repeat - $width]}]
        incr index
    }
    set lines {}
    foreach row [list $header {} {*}$rows] {
        if {![llength $row]} {
            lappend lines "| [join $rule { | }] |"
            continue
        }
        set cells {}
        set index 0
        foreach cell $row width $widths {
            lappend cells [format [expr {$index in $numeric ? "%*s" : "%-*s"}] $width $cell]
            incr index
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}
