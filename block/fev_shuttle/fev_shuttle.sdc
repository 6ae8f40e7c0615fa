#------------------------------------------------------------------------------
# fev_shuttle.sdc  Timing constraints of fev_shuttle
#------------------------------------------------------------------------------

create_clock -name clock -period 20.0 [get_ports clock]

set inputs  [delete_from_list [all_inputs] [get_ports clock]]
set outputs [all_outputs]

set_input_delay  4.0 -clock clock $inputs
set_output_delay 4.0 -clock clock $outputs
set_driving_cell -lib_cell fev_buf_4 -pin X $inputs
set_load 0.005 $outputs

# Ring loops
# Each ring is a combinational loop by design. The feedback arc of its
# fev_nand2_1 (A to Y) is disabled, so the ring times as a path from its
# enable to the mux and STA does not break the loop at a place of its own.
set_disable_timing -from A -to Y [get_cells -hierarchical {rings*gate}]

# Arbiter race
# The launch edge runs down both paths of the chain into the arbiter, which
# decides by a few picoseconds and may stay undecided for an unbounded time.
# The capture flops sample the result on a later clock, and the response
# flag marks an undecided capture, so the race is not timed.
set_false_path -to [get_pins {chain_capture_q/D chain_capture_qn/D}]
