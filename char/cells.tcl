#------------------------------------------------------------------------------
# cells.tcl  Characterisation setup of each cell
#------------------------------------------------------------------------------

namespace eval fev::char {
    variable cells [dict create]

    # Input slews (ns, 20 to 80 %) and load fractions of max_capacitance
    variable slews          {0.02 0.05 0.1 0.2 0.4 0.8 1.5}
    variable load_fractions {0.004 0.015 0.04 0.1 0.25 0.5 1.0}
}

proc fev::char::cell {name body} {
    variable cells
    dict set cells $name $body
}

proc fev::char::cell_setup {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "char: no characterisation setup for cell '$name'"
    }
    dict get $cells $name
}

proc fev::char::loads {name} {
    variable load_fractions
    set maximum [dict get [cell_setup $name] max_capacitance]
    lmap fraction $load_fractions {format %.4g [expr {$fraction * $maximum}]}
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

fev::char::cell fev_inv_2 {
    inputs          {A}
    outputs         {Y "!A"}
    max_capacitance 0.15
}

fev::char::cell fev_nand2_1 {
    inputs          {A EN}
    outputs         {Y "!(A&EN)"}
    max_capacitance 0.1
}
