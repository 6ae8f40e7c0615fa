#------------------------------------------------------------------------------
# make_tracks.tcl  Routing tracks of the Fevrin row template
#------------------------------------------------------------------------------

source [file join $::env(FEVRIN_ROOT) layout template.tcl]

# Every offset is half a pitch from the die origin, which puts li1 and met2
# on site centres and met1 on the cells' own tracks. The die must therefore
# start at the origin, with the core x on a whole site.
foreach {layer pitch} [list \
    li1  $fev::li1_pitch \
    met1 $fev::met1_pitch \
    met2 $fev::met2_pitch \
    met3 $fev::met3_pitch \
    met4 $fev::met4_pitch \
    met5 $fev::met5_pitch] {
  set offset [expr {$pitch / 2.0}]
  make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}
