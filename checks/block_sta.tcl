#------------------------------------------------------------------------------
# block_sta.tcl  Timing of the routed block at one corner
#------------------------------------------------------------------------------

foreach name {FEV_ODB FEV_LIB FEV_SDC FEV_SPEF FEV_OUTPUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "block_sta: $name is not set"
        exit 1
    }
}
foreach name {FEV_ODB FEV_LIB FEV_SDC FEV_SPEF} {
    if {![file isfile $::env($name)]} {
        puts stderr "block_sta: no file $::env($name) ($name)"
        exit 1
    }
}
file mkdir $::env(FEV_OUTPUT)

read_db $::env(FEV_ODB)
read_liberty $::env(FEV_LIB)
read_sdc $::env(FEV_SDC)
read_spef $::env(FEV_SPEF)
set_propagated_clock [all_clocks]

# Figures
set clocks [all_clocks]
if {[llength $clocks] != 1} {
    puts stderr "block_sta: the constraints hold [llength $clocks] clocks, expected one"
    exit 1
}
set clock [lindex $clocks 0]
set handle [open [file join $::env(FEV_OUTPUT) figures.txt] w]
puts $handle "library [file tail $::env(FEV_LIB)]"
puts $handle "clock [get_full_name $clock]"
puts $handle "period [get_property $clock period]"
puts $handle "setup [sta::worst_slack -max]"
puts $handle "hold [sta::worst_slack -min]"
close $handle

# Reports the judge reads
report_checks -path_delay max -format full -digits 4 > [file join $::env(FEV_OUTPUT) setup_path.txt]
report_check_types -min_pulse_width -format end -digits 4 > [file join $::env(FEV_OUTPUT) pulse_width.txt]

# The race into the capture flops is cut, so its arrival is reported apart
foreach name {chain_capture_q chain_capture_qn} {
    sta::redirect_file_begin [file join $::env(FEV_OUTPUT) race_$name.txt]
    report_arrival [get_pins $name/D]
    sta::redirect_file_end
}
