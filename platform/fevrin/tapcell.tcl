#------------------------------------------------------------------------------
# tapcell.tcl  End caps and well taps of the fevrin platform
#------------------------------------------------------------------------------

# Tap distance against LU.3 and LU.2
# Every P-diffusion must lie within 15.0 um of an N-tap contact (LU.3), and
# every N-diffusion within 15.0 um of a P-tap contact (LU.2). fev_tap_1 holds
# both contacts at 0.48 um from its left side. tapcell rounds the distance
# down to whole tap widths, 14 um to 14 x 0.96 = 13.44 um, and puts taps at
# that pitch in the first and last rows and at twice it, staggered, in the
# rows between. In an inner row a point midway between two of its own taps
# is then 13.44 um from each contact along x. The device bands lie within
# 1.5 um of the contacts in y, so no diffusion is more than
# sqrt(13.44^2 + 1.5^2) = 13.5 um from a contact of its own row, before the
# staggered taps of the row that shares its well are counted. Every row also
# begins and ends with fev_tap_1, so the row ends are covered too.
tapcell \
  -distance $::env(FEVRIN_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
