#------------------------------------------------------------------------------
# check_template.tcl  Refuse a template that breaks a kit rule
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set template [expr {[llength $argv] ? [lindex $argv 0] : [file join $here template.tcl]}]
if {![file isfile $template]} {
    puts stderr "check_template: no such file: $template"
    exit 1
}
if {[catch {source $template} message]} {
    puts stderr "check_template: cannot read $template: $message"
    exit 1
}
source [file join $here template_check.tcl]

if {[catch {fev::template_errors} errors]} {
    puts stderr "check_template: $errors"
    exit 1
}
foreach line $errors {
    puts stderr "check_template: $line"
}
if {[llength $errors]} {
    exit 1
}
puts "check_template: [llength [fev::template_rules]] band rules hold"
