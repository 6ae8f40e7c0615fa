#------------------------------------------------------------------------------
# block_magic.tcl  Magic extraction of a block's routed wires from its DEF
#------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "block_magic: $message"
    exit 1
}

foreach name {FEV_DEF FEV_TECH_LEF FEV_OUTPUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set def_path [file normalize $::env(FEV_DEF)]
set tech_lef [file normalize $::env(FEV_TECH_LEF)]
set output   [file normalize $::env(FEV_OUTPUT)]
foreach {path what} [list $def_path DEF $tech_lef "technology LEF"] {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
}
set handle [open $def_path]
set found [regexp -line {^DESIGN\s+(\S+)} [read $handle] -> design]
close $handle
if {!$found} {
    fail "$def_path has no DESIGN statement"
}

# Routed wires only
# No cell is loaded, so that Magic sees the same geometry as OpenRCX, the
# routing, vias and power straps. Magic reports every component as an
# undefined cell and leaves it out.
file mkdir $output
cd $output
lef read $tech_lef
def read $def_path -labels
load $design
select top cell
extract all

if {![file isfile [file join $output $design.ext]]} {
    fail "Magic wrote no $design.ext in $output"
}
puts "block_magic: wrote [file join $output $design.ext]"
quit -noprompt
