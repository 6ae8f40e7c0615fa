#------------------------------------------------------------------------------
# tapcell.tcl  End caps and well taps of the fevrin platform
#------------------------------------------------------------------------------

# Tap distance against LU.3 and LU.2
# Every P-diffusion must lie within 15.0 um of an N-tap contact (LU.3), and
# every N-diffusion within 15.0 um of a P-tap contact (LU.2). fev_tap_1 has
# both contacts 0.48 um from its left side, so contact to contact equals tap
# to tap. tapcell rounds its distance down to whole tap widths (0.96 um).
# With 14 um the first and last rows get a tap every 13.44 um, and the rows
# between get one every 27.84 um (twice the distance, rounded down),
# staggered against their neighbours. A diffusion midway between two taps of
# an inner row is then 13.92 um from both contacts along x, and at most
# 1.37 um away in y (p-diffusion 2.075 um, N-tap contact 3.44 um above the
# VGND edge), which is 13.99 um in all. That holds without the staggered taps
# of the row across the shared well. Every row also begins and ends with
# fev_tap_1, which covers the row ends.
tapcell \
  -distance $::env(FEVRIN_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
