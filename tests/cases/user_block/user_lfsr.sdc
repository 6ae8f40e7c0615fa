#------------------------------------------------------------------------------
# user_lfsr.sdc  Timing constraints of user_lfsr
#------------------------------------------------------------------------------

create_clock -name clock -period 20.0 [get_ports clock]

set inputs  [delete_from_list [all_inputs] [get_ports clock]]
set outputs [all_outputs]

set_input_delay  4.0 -clock clock $inputs
set_output_delay 4.0 -clock clock $outputs
set_driving_cell -lib_cell fev_buf_4 -pin X $inputs
set_load 0.005 $outputs
