#------------------------------------------------------------------------------
# fev_shuttle.sdc  I/O constraints of fev_shuttle
#------------------------------------------------------------------------------

# The block has no flip-flop yet, so a virtual clock times the I/O only.
create_clock -name io_clock -period 50.0

set inputs  [all_inputs]
set outputs [all_outputs]

set_input_delay  10.0 -clock io_clock $inputs
set_output_delay 10.0 -clock io_clock $outputs
set_driving_cell -lib_cell fev_buf_4 -pin X $inputs
set_load 0.005 $outputs

# Ring loops
# Each ring is a combinational loop by design. The feedback arc of its
# fev_nand2_1 (A to Y) is disabled, so the ring times as a path from its
# enable to the mux and STA does not break the loop at a place of its own.
set_disable_timing -from A -to Y [get_cells -hierarchical {rings*gate}]
