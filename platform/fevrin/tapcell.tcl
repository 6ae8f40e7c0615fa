#------------------------------------------------------------------------------
# tapcell.tcl  End caps and well taps of the fevrin platform
#------------------------------------------------------------------------------

# Tap distance against LU.3 and LU.2
# checks/tappitch.tcl computes a largest pitch of 62 sites (29.76 um), tap
# to tap, from the 15.0 um reach of LU.3 and LU.2. tapcell rounds the
# distance down to whole tap widths (0.96 um) in the first and last rows
# and takes twice the distance, rounded down, in the rows between, which
# start half that far in and are staggered against their neighbours. At
# 29.28 um the end rows get a tap every 28.80 um and the others one every
# 58.56 um, so each nwell and substrate strip, shared by two rows, has a
# contact every 29.28 um. Next to an end cap the gap can grow by one tap
# width less one site, to 29.76 um, which is the pitch. 29.76 um would give
# 30.24 um there. Every row begins and ends with fev_tap_1.
tapcell \
  -distance $::env(FEVRIN_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
