#------------------------------------------------------------------------------
# template.tcl  Fevrin row template, in microns
#------------------------------------------------------------------------------

namespace eval fev {

    #--------------------------------------------------------------------------
    # Row, site and tracks
    #--------------------------------------------------------------------------

    variable row_height       4.07
    variable site_width       0.48
    variable site_name        fev_site
    variable met1_pitch       0.37
    variable met1_offset      0.185
    variable li1_pitch        0.48
    variable li1_offset       0.24
    variable met2_pitch       0.48
    variable met2_offset      0.24
    variable met3_pitch       0.74
    variable met4_pitch       0.96
    variable met5_pitch       3.33

    #--------------------------------------------------------------------------
    # Rails
    #--------------------------------------------------------------------------

    variable rail_met1_width  0.48
    variable rail_li1_width   0.17
    variable contact_size     0.17

    #--------------------------------------------------------------------------
    # Vertical bands, from the VGND edge
    #--------------------------------------------------------------------------

    # P-tap of fev_tap_1, then its HVNTM clearance, then the n-device band.
    variable ptap_bottom      0.135
    variable ptap_top         0.385
    variable hvntm_bottom     0.57
    variable ndiff_bottom     0.755
    variable ndiff_top        1.405
    variable hvntm_top        1.59
    variable nwell_bottom     1.745
    variable implant_edge     1.745
    variable pdiff_bottom     2.075
    variable pdiff_top        3.795
    variable ntap_bottom      3.315
    variable ntap_top         3.565

    # Every cell carries the P-tap's PSDM strip along the VGND edge and PSDM
    # up to the VPWR edge, so implants never meet corner to corner across a
    # rail. The NSDM of fev_tap_1 stops 0.38 um below VPWR.
    variable psdm_strip_top   0.51
    variable nsdm_island_top  3.69

    # Nwell reaches past the top edge and both sides by the MV p-diffusion
    # enclosure, so a lone cell is clean and neighbours merge.
    variable nwell_top_ext    0.055
    variable nwell_side_ext   0.18

    # Magic grows the HVI of the small P-tap to 0.84 um, 0.16 um past the
    # VGND edge, so every cell carries HVI that far to keep one edge.
    variable hvi_bottom_ext   0.16

    # HVNTM reaches past both sides, so that a lone one-site fill cell keeps
    # the HVNTM width. Every neighbour carries the same band and merges it.
    variable hvntm_side_ext   0.11

    #--------------------------------------------------------------------------
    # Side keep-outs
    #--------------------------------------------------------------------------

    variable keepout_diff     0.15
    variable keepout_ptap     0.22
    variable keepout_ntap     0.22
    variable keepout_poly     0.105
    variable keepout_li1      0.085
    variable keepout_met      0.07

    #--------------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------------

    variable devices          {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable min_width        0.42
    variable min_length       0.50
    variable vpwr             3.3

    #--------------------------------------------------------------------------
    # Kit rules the bands are built from
    #--------------------------------------------------------------------------

    variable rule_mv_tap_spacing        0.27
    variable rule_hvntm_enclosure       0.185
    variable rule_hvntm_width           0.70
    variable rule_ndiff_to_nwell        0.34
    variable rule_nwell_over_pdiff      0.33
    variable rule_nwell_over_ntap       0.33
    variable rule_nwell_width           0.84
    variable rule_hvi_width             0.60
    variable rule_hv_nwell_spacing      2.0
    variable rule_implant_width         0.38
    variable rule_implant_enclosure     0.125
    variable rule_mv_diff_spacing       0.30
    variable rule_ndiff_to_ptap         0.37
    variable rule_ndiff_to_ntap         0.27
    variable rule_pdiff_to_ptap         0.76
    variable rule_ptap_to_nwell         0.13
    variable rule_poly_spacing          0.21
    variable rule_li1_spacing           0.17
    variable rule_met_spacing           0.14
    variable rule_li1_overhang          0.02
}
