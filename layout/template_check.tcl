#------------------------------------------------------------------------------
# template_check.tcl  Kit rules that the template bands must keep
#------------------------------------------------------------------------------

# Each rule: name, smaller edge, larger edge, least distance. Distances are
# compared on the 5 nm grid.
proc fev::template_rules {} {
    list \
        {tap_to_tap_across_rail      0                 ptap_bottom   rule_mv_tap_spacing/2} \
        {ptap_to_hvntm               ptap_top          hvntm_bottom  rule_hvntm_enclosure} \
        {hvntm_over_ndiff_bottom     hvntm_bottom      ndiff_bottom  rule_hvntm_enclosure} \
        {hvntm_over_ndiff_top        ndiff_top         hvntm_top     rule_hvntm_enclosure} \
        {hvntm_width                 hvntm_bottom      hvntm_top     rule_hvntm_width} \
        {hvntm_spacing_across_rail   -hvntm_bottom     hvntm_bottom  rule_hvntm_width} \
        {ndiff_to_nwell              ndiff_top         nwell_bottom  rule_ndiff_to_nwell} \
        {nwell_over_pdiff            nwell_bottom      pdiff_bottom  rule_nwell_over_pdiff} \
        {nwell_spacing_across_rail   -nwell_bottom     nwell_bottom  rule_hv_nwell_spacing} \
        {ptap_to_nwell               ptap_top          nwell_bottom  rule_ptap_to_nwell} \
        {ptap_to_pdiff               ptap_top          pdiff_bottom  rule_pdiff_to_ptap} \
        {nsdm_over_ndiff             ndiff_top         implant_edge  rule_implant_enclosure} \
        {psdm_over_pdiff             implant_edge      pdiff_bottom  rule_implant_enclosure} \
        {pdiff_li1_to_vpwr_rail      pdiff_top+rule_li1_overhang  row_height-rail_li1_width/2  rule_li1_spacing} \
        {nwell_over_ntap_top         ntap_top          row_height+nwell_top_ext  rule_nwell_over_ntap} \
        {nwell_over_pdiff_top        pdiff_top         row_height+nwell_top_ext  rule_nwell_over_pdiff} \
        {psdm_strip_over_ptap        ptap_top          psdm_strip_top  rule_implant_enclosure} \
        {psdm_strip_width            0                 psdm_strip_top  rule_implant_width} \
        {nsdm_strip_to_ndiff         psdm_strip_top    ndiff_bottom    rule_implant_enclosure} \
        {nsdm_band_width             psdm_strip_top    implant_edge    rule_implant_width} \
        {nsdm_island_over_ntap_top   ntap_top          nsdm_island_top rule_implant_enclosure} \
        {psdm_top_strip_width        nsdm_island_top   row_height      rule_implant_width} \
        {ntap_in_nwell               nwell_bottom      ntap_bottom   rule_nwell_over_ntap} \
        {tap_to_tap_across_top_rail  ntap_top          row_height    rule_mv_tap_spacing/2} \
        {nwell_over_pdiff_side       -nwell_side_ext   keepout_diff  rule_nwell_over_pdiff} \
        {ndiff_to_ptap_side          -keepout_diff     keepout_ptap  rule_ndiff_to_ptap} \
        {diff_spacing_side           -keepout_diff     keepout_diff  rule_mv_diff_spacing} \
        {poly_spacing_side           -keepout_poly     keepout_poly  rule_poly_spacing} \
        {li1_spacing_side            -keepout_li1      keepout_li1   rule_li1_spacing} \
        {met_spacing_side            -keepout_met      keepout_met   rule_met_spacing} \
        {nwell_width_one_site        0                 site_width+2*nwell_side_ext  rule_nwell_width} \
        {hvi_width_one_site          0                 site_width+2*nwell_side_ext  rule_hvi_width} \
        {implant_width_one_site      0                 site_width    rule_implant_width} \
        {hvntm_width_one_site        0                 site_width+2*hvntm_side_ext  rule_hvntm_width}
}

# Evaluate an edge such as "row_height-rail_li1_width/2" over fev variables.
proc fev::template_value {text} {
    set expression [regsub -all {([a-z][a-z0-9_]*)} $text {$::fev::\1}]
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "template: '$text' is not a number: $value"
    }
    return $value
}

# Return a list of broken rules; an empty list means the template holds.
proc fev::template_errors {} {
    variable row_height
    variable met1_pitch
    variable nwell_bottom
    variable keepout_ptap
    set errors {}

    set tracks [expr {$row_height / $met1_pitch}]
    if {abs($tracks - round($tracks)) > 1e-6 || round($tracks) != 11} {
        lappend errors "row_height: $row_height um is not 11 met1 pitches of $met1_pitch um"
    }
    if {round($nwell_bottom * 200) < 200} {
        lappend errors "nwell_bottom: $nwell_bottom um is below 1.00 um"
    }
    if {round($keepout_ptap * 200) < round(0.22 * 200)} {
        lappend errors "keepout_ptap: $keepout_ptap um is below 0.22 um"
    }

    foreach rule [template_rules] {
        lassign $rule name low high least
        set distance [expr {[template_value $high] - [template_value $low]}]
        set least [template_value $least]
        if {round($distance * 200) < round($least * 200)} {
            lappend errors [format "%s: %.3f um, below %.3f um" $name $distance $least]
        }
    }
    return $errors
}
