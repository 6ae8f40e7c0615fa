#------------------------------------------------------------------------------
# build_cell.tcl  Build one cell in Magic from its Tcl source
#------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "build_cell: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/build_cell.tcl CELL BUILD_DIR"
}
lassign $argv cell build

foreach name {PDK_ROOT PDK} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set techdir [file join $env(PDK_ROOT) $env(PDK) libs.tech magic]
set magicrc [file join $techdir $env(PDK).magicrc]
set techfile [file join $techdir $env(PDK).tech]
foreach path [list $magicrc $techfile] {
    if {![file isfile $path]} {
        fail "no such file: $path (check PDK_ROOT and PDK)"
    }
}

set here   [file dirname [file normalize [info script]]]
set source [file join $here cells $cell.tcl]
if {![file isfile $source]} {
    fail "no layout source for $cell: $source"
}

#------------------------------------------------------------------------------
# Magic run
#------------------------------------------------------------------------------

file mkdir [file join $build scripts]
set script [file join $build scripts $cell.tcl]
set handle [open $script w]
puts $handle [string map [list @HERE@ $here @SOURCE@ $source @BUILD@ [file normalize $build]] {
if {[catch {
    source @HERE@/template.tcl
    source @HERE@/generator.tcl
    source @SOURCE@
    fev::finish @BUILD@
} message]} {
    puts stderr "build_cell: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
}]
close $handle

set log [file join $build scripts $cell.log]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script >& $log} message]} {
    fail "Magic failed on $cell, see $log: $message"
}
set handle [open $log]
set text [read $handle]
close $handle
if {[string first "build_cell:" $text] >= 0} {
    fail "Magic failed on $cell, see $log"
}
foreach view [list gds/$cell.gds lef/$cell.lef] {
    if {![file isfile [file join $build $view]]} {
        fail "$cell wrote no $view"
    }
}
