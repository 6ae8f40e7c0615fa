#------------------------------------------------------------------------------
# pdn.tcl  Power grid of the fevrin platform
#------------------------------------------------------------------------------

# Supply nets
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND

# Rails and straps
# VGND straps are centred at FEVRIN_STRAP_OFFSET from the core's left edge
# and VPWR straps half a pitch further on. Each drops a via stack onto every
# rail it crosses, which blocks met2 and met3 there, so fixed groups keep
# clear of them.
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 \
  -pitch $::env(FEVRIN_STRAP_PITCH) -offset $::env(FEVRIN_STRAP_OFFSET)
add_pdn_connect -grid grid -layers {met1 met4}
