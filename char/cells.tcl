#------------------------------------------------------------------------------
# cells.tcl  Characterisation setup of each cell
#------------------------------------------------------------------------------

namespace eval fev::char {
    variable cells [dict create]

    # Input slews (ns, 20 to 80 %) and load fractions of max_capacitance
    variable slews          {0.02 0.05 0.1 0.2 0.4 0.8 1.5}
    variable load_fractions {0.004 0.015 0.04 0.1 0.25 0.5 1.0}

    # Slews (ns) of the clock and of the constrained pin in constraint and
    # pulse-width tables
    variable constraint_slews {0.02 0.4 1.5}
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
    set setup [cell_setup $name]
    if {![dict exists $setup max_capacitance]} {
        error "char: $name has no max_capacitance"
    }
    set maximum [dict get $setup max_capacitance]
    lmap fraction $load_fractions {format %.4g [expr {$fraction * $maximum}]}
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

fev::char::cell fev_inv_1 {
    inputs          {A}
    outputs         {Y "!A"}
    max_capacitance 0.075
}

fev::char::cell fev_inv_2 {
    inputs          {A}
    outputs         {Y "!A"}
    max_capacitance 0.15
}

fev::char::cell fev_buf_4 {
    inputs          {A}
    outputs         {X "A"}
    max_capacitance 0.3
}

fev::char::cell fev_nand2_1 {
    inputs          {A EN}
    outputs         {Y "!(A&EN)"}
    max_capacitance 0.1
}

fev::char::cell fev_pufsw_1 {
    inputs          {IT IB C}
    outputs         {OT "(IT&!C)|(IB&C)" OB "(IB&!C)|(IT&C)"}
    max_capacitance 0.05
}

# A latch: Q and QN follow the first of T and B to rise, so each arc is
# taken with the other input low, where it is deterministic.
fev::char::cell fev_arb_1 {
    inputs          {T B}
    outputs         {Q "" QN ""}
    arcs            {{T Q {B 0} rise} {B QN {T 0} rise}}
    leakage_states  {{T 0 B 0} {T 0 B 1} {T 1 B 0}}
    max_capacitance 0.08
}

# A metastable bit: only the equalised state is deterministic, so the cell
# has pins, capacitance and leakage but no arcs; a bench stands in.
fev::char::cell fev_xcbit_1 {
    inputs          {EQ}
    outputs         {Q "" QN ""}
    arcs            {}
    leakage_states  {{EQ 1}}
    max_capacitance 0.08
}

# A flip-flop: Q follows the state IQ. Clear is taken with the clock at
# each level and D high, since D moves only a stack node of the master in
# either phase and so no more than 2 % of the delay. Each leakage state
# gives the level of every input and of Q.
fev::char::cell fev_dfrtp_1 {
    inputs          {CLK D RESET_B}
    outputs         {Q "IQ"}
    ff              {IQ IQN next_state D clocked_on CLK clear !RESET_B}
    clear_states    {{CLK 0 D 1} {CLK 1 D 1}}
    leakage_states  {{CLK 0 D 0 RESET_B 0 Q 0} {CLK 0 D 0 RESET_B 1 Q 0} {CLK 0 D 1 RESET_B 1 Q 1}
                     {CLK 1 D 0 RESET_B 1 Q 0} {CLK 1 D 1 RESET_B 1 Q 1}}
    max_capacitance 0.075
}

# A tie cell: constant outputs, one leakage state, and no table, so no
# max_capacitance either.
fev::char::cell fev_conb_1 {
    inputs          {}
    outputs         {HI "1" LO "0"}
}
