#------------------------------------------------------------------------------
# corners.tcl  Corners from the limits file and their model lines
#------------------------------------------------------------------------------

namespace eval fev::char {}

proc fev::char::read_text {path what} {
    if {![file isfile $path]} {
        error "char: no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every [[KIND]] table of a TOML file whose values are plain strings or
# numbers, as a list of dicts.
proc fev::char::read_tables {path kind} {
    set tables {}
    set inside 0
    set row 0
    foreach line [split [read_text $path "limits file"] \n] {
        incr row
        set line [string trim [regsub {\s*#[^"]*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            if {$inside} {
                lappend tables {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "char: unreadable line $row in $path: $line"
        }
        lset tables end [dict replace [lindex $tables end] $key [string trim $value \"]]
    }
    return $tables
}

# The [[corner]] tables of a TOML limits file, as a dict by name.
proc fev::char::read_corners {path} {
    set corners [read_tables $path corner]

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "char: a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "char: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    if {![dict size $result]} {
        error "char: no corner in $path"
    }
    return $result
}

# The parameter and continuous-model lines of one section of the kit's
# combined library. The legacy discrete models that the section also
# includes serve no g5v0d10v5 device and take most of the load time.
proc fev::char::model_lines {library process} {
    set lines [split [read_text $library "model library"] \n]

    set folder [file dirname $library]
    set inside 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase "^\\.lib\\s+$process\\s*$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            break
        }
        if {[regexp -nocase {^\.param} $line]} {
            lappend result $line
        } elseif {[regexp -nocase {^\.include\s+"?(continuous/(parameters_[a-z_]+|models_global|models_fet)\.spice)"?} \
                $line -> file]} {
            lappend result ".include [file join $folder $file]"
        }
    }
    if {!$inside} {
        error "char: no section '$process' in $library"
    }
    if {[llength [lsearch -all -regexp $result {models_fet}]] != 1} {
        error "char: section '$process' of $library has no continuous fet models"
    }
    return $result
}
