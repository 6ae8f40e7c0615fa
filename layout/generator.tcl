#------------------------------------------------------------------------------
# generator.tcl  Magic procedures that draw Fevrin cells
#------------------------------------------------------------------------------

namespace eval fev {
    variable cell         ""
    variable width        0.0
    variable scale        0.0
    variable device_count 0
    variable ports        {}
    variable lef_class    CORE
}

#------------------------------------------------------------------------------
# Checks that need no layout
#------------------------------------------------------------------------------

proc fev::check_size {type w l} {
    variable devices
    variable min_width
    variable min_length
    if {![dict exists $devices $type]} {
        error "fev: device type '$type' is not one of: [dict keys $devices]"
    }
    foreach {name value limit} [list W $w $min_width L $l $min_length] {
        if {![string is double -strict $value]} {
            error "fev: $type $name '$value' is not a number"
        }
        # Compare on the 5 nm grid so that 0.42 is not refused as 0.41999.
        if {round($value * 200) < round($limit * 200)} {
            error "fev: $type $name = $value um is below the $limit um minimum"
        }
    }
}

proc fev::check_tech {} {
    if {![info exists ::env(PDK)]} {
        error "fev: PDK is not set"
    }
    if {[catch {tech name} name] || $name ne $::env(PDK)} {
        error "fev: Magic runs tech '$name', not $::env(PDK); check PDK_ROOT and PDK"
    }
}

proc fev::on_grid {value} {
    expr {abs($value * 200 - round($value * 200)) < 1e-6}
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

proc fev::internal {um} {
    variable scale
    expr {int(round($um / $scale))}
}

proc fev::box_um {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc fev::box_list {args} {
    set values {}
    foreach value $args {
        lappend values [internal $value]
    }
    return $values
}

#------------------------------------------------------------------------------
# Cell start
#------------------------------------------------------------------------------

proc fev::start_cell {name sites} {
    variable cell
    variable width
    variable scale
    variable site_width
    variable device_count
    variable ports
    variable lef_class
    if {![string is integer -strict $sites] || $sites < 1} {
        error "fev: $name needs a whole number of sites, not '$sites'"
    }
    check_tech
    drc off
    snap internal
    set scale [cif scale out]
    set cell $name
    set width [expr {$sites * $site_width}]
    set device_count 0
    set ports {}
    set lef_class CORE
    cellname create ${name}_devices
    load ${name}_devices
    box values 0 0 0 0
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# Place a gencell device with its diffusion centred at (xc, yc), in one of
# the DEF orientations N, FN, S and FS. Gate contacts and vias are left out
# and drawn by the cell, which wires on li1.
proc fev::device {type xc yc w l {fingers 1} {orientation N}} {
    variable devices
    variable device_count
    check_size $type $w $l
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fev: finger count '$fingers' is not a whole number"
    }
    set turns {N 0 FN h S 180 FS v}
    if {![dict exists $turns $orientation]} {
        error "fev: orientation '$orientation' is not one of: [dict keys $turns]"
    }
    set model [dict get $devices $type]
    set gname [magic::gencell_makecell sky130::$model \
        w $w l $l nf $fingers m 1 guard 0 topc 0 botc 0 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0]
    box values 0 0 0 0
    getcell $gname [dict get $turns $orientation] child 0 0 parent [internal $xc] [internal $yc]
    incr device_count
    return $gname
}

# Diffusion pitch of a multi-finger gencell device: gate plus one contact.
proc fev::finger_pitch {l} {
    expr {$l + 0.29}
}

proc fev::diff_length {l fingers} {
    expr {$fingers * [finger_pitch $l] + 0.29}
}

# nfets stand on the bottom of the n band and pfets hang from the top of the
# p band, so the gap between them stays free for gate contacts.
proc fev::nfet {xc w l {fingers 1}} {
    variable ndiff_bottom
    variable ndiff_top
    if {round(($ndiff_bottom + $w) * 200) > round($ndiff_top * 200)} {
        error "fev: nfet W = $w um does not fit the n band"
    }
    device nfet $xc [expr {$ndiff_bottom + $w / 2.0}] $w $l $fingers
}

proc fev::pfet {xc w l {fingers 1}} {
    variable pdiff_bottom
    variable pdiff_top
    if {round(($pdiff_top - $w) * 200) < round($pdiff_bottom * 200)} {
        error "fev: pfet W = $w um does not fit the p band"
    }
    device pfet $xc [expr {$pdiff_top - $w / 2.0}] $w $l $fingers
}

# x of each source/drain contact column of a device centred at xc.
proc fev::columns {xc l fingers} {
    set pitch [finger_pitch $l]
    set first [expr {$xc - $fingers * $pitch / 2.0}]
    set result {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend result [expr {$first + $i * $pitch}]
    }
    return $result
}

# x of each gate centre of a device centred at xc.
proc fev::gates {xc l fingers} {
    set pitch [finger_pitch $l]
    set first [expr {$xc - ($fingers - 1) * $pitch / 2.0}]
    set result {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend result [expr {$first + $i * $pitch}]
    }
    return $result
}

# Flatten the placed devices into the cell itself; every later edit, and
# every planted fault, then acts on flat paint.
proc fev::flatten_devices {} {
    variable cell
    flatten $cell
    load $cell
    cellname delete ${cell}_devices
    if {[lsearch -exact [cellname list allcells] ${cell}_half] >= 0} {
        cellname delete ${cell}_half
    }
    foreach name [cellname list allcells] {
        if {[string match "sky130_fd_pr__*" $name]} {
            cellname delete $name
        }
    }
    box values 0 0 0 0
}

#------------------------------------------------------------------------------
# Mirrored halves
#------------------------------------------------------------------------------

# Everything drawn after this, devices and wires, goes into a half cell in
# the coordinates of the whole cell.
proc fev::start_half {} {
    variable cell
    if {$cell eq ""} {
        error "fev: start_half needs a cell, call fev::start_cell first"
    }
    cellname create ${cell}_half
    load ${cell}_half
    box values 0 0 0 0
}

# Place the half as drawn and flipped about the vertical centre line, then
# flatten both into the cell, so the two halves cannot drift apart.
proc fev::mirror_halves {} {
    variable cell
    variable width
    if {$cell eq "" || [lsearch -exact [cellname list allcells] ${cell}_half] < 0} {
        error "fev: mirror_halves needs a half, call fev::start_half first"
    }
    load ${cell}_devices
    box values 0 0 0 0
    getcell ${cell}_half child 0 0 parent 0 0
    getcell ${cell}_half h child 0 0 parent [internal $width] 0
    flatten_devices
}

proc fev::mirror_x {x} {
    variable width
    expr {$width - $x}
}

proc fev::mirror_box {box} {
    lassign $box x1 y1 x2 y2
    list [mirror_x $x2] $y1 [mirror_x $x1] $y2
}

# Least width and spacing of each wiring layer.
proc fev::wire_rule {layer} {
    switch -- $layer {
        li - locali {return {0.17 0.17}}
        metal1 - m1 {return {0.14 0.14}}
        metal2 - m2 {return {0.14 0.14}}
        default {error "fev: '$layer' is not a wiring layer (li, metal1, metal2)"}
    }
}

# Two horizontal wires that cross the centre line as mirror images of each
# other. The first runs from x_near to x_far at y_first, the second is its
# mirror at y_second. Their tracks are the only difference between them.
proc fev::crossing_pair {layer x_near x_far y_first y_second wire_width} {
    variable width
    lassign [wire_rule $layer] least_width least_space
    foreach value [list $x_near $x_far $y_first $y_second $wire_width] {
        if {![string is double -strict $value]} {
            error "fev: crossing_pair value '$value' is not a number"
        }
    }
    set centre [expr {$width / 2.0}]
    if {!($x_near < $centre && $x_far > $centre)} {
        error "fev: crossing wire from $x_near to $x_far does not cross the centre line at $centre"
    }
    if {round($wire_width * 200) < round($least_width * 200)} {
        error "fev: $layer crossing wire $wire_width um is narrower than $least_width um"
    }
    set pitch [expr {abs($y_first - $y_second)}]
    if {round($pitch * 200) < round(($wire_width + $least_space) * 200)} {
        error "fev: $layer crossing wires $pitch um apart, below [expr {$wire_width + $least_space}] um"
    }
    set half [expr {$wire_width / 2.0}]
    paint $layer $x_near [expr {$y_first - $half}] $x_far [expr {$y_first + $half}]
    paint $layer [mirror_x $x_far] [expr {$y_second - $half}] \
        [mirror_x $x_near] [expr {$y_second + $half}]
}

#------------------------------------------------------------------------------
# Paint and contacts
#------------------------------------------------------------------------------

proc fev::paint {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc fev::erase {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    magic::erase $layer
}

# Gate poly of length l, centred on x, from y1 to y2.
proc fev::gate_poly {x l y1 y2} {
    set half [expr {$l / 2.0}]
    paint poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Poly contact with poly around it and li1 over it, 0.08 um past the cut
# in y so that li1 may leave the contact in either direction.
proc fev::poly_contact {xc yc} {
    set half [expr {0.17 / 2.0}]
    paint poly [expr {$xc - $half - 0.05}] [expr {$yc - $half - 0.08}] \
        [expr {$xc + $half + 0.05}] [expr {$yc + $half + 0.08}]
    paint li [expr {$xc - $half}] [expr {$yc - $half - 0.08}] \
        [expr {$xc + $half}] [expr {$yc + $half + 0.08}]
    paint pc [expr {$xc - $half}] [expr {$yc - $half}] \
        [expr {$xc + $half}] [expr {$yc + $half}]
}

# li1 to met1 contact; met1 reaches 0.06 um past the cut in x.
proc fev::mcon {xc yc} {
    set half [expr {0.17 / 2.0}]
    paint li [expr {$xc - $half}] [expr {$yc - $half}] \
        [expr {$xc + $half}] [expr {$yc + $half}]
    paint metal1 [expr {$xc - $half - 0.06}] [expr {$yc - $half - 0.03}] \
        [expr {$xc + $half + 0.06}] [expr {$yc + $half + 0.03}]
    paint mcon [expr {$xc - $half}] [expr {$yc - $half}] \
        [expr {$xc + $half}] [expr {$yc + $half}]
}

# Tap diffusion with one contact at its centre, tied by a solid li1 block
# to the rail at rail_y so that no li1 notch forms beside the contact.
proc fev::tap {type x1 y1 x2 y2 rail_y} {
    switch -- $type {
        ptap {set diffusion mvpsd; set contact mvpsc}
        ntap {set diffusion mvnsd; set contact mvnsc}
        default {error "fev: tap type '$type' is not ptap or ntap"}
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set half [expr {0.17 / 2.0}]
    paint $diffusion $x1 $y1 $x2 $y2
    set far [expr {$rail_y < $yc ? $yc + $half : $yc - $half}]
    paint li [expr {$xc - $half - 0.08}] [expr {min($far, $rail_y)}] \
        [expr {$xc + $half + 0.08}] [expr {max($far, $rail_y)}]
    paint $contact [expr {$xc - $half}] [expr {$yc - $half}] \
        [expr {$xc + $half}] [expr {$yc + $half}]
}

#------------------------------------------------------------------------------
# Rails, wells and mask hints
#------------------------------------------------------------------------------

# y of horizontal met1 track j, counted from the VGND rail's track 0.
proc fev::track {j} {
    variable met1_offset
    variable met1_pitch
    expr {$met1_offset + $j * $met1_pitch}
}

proc fev::site_centres {} {
    variable width
    variable site_width
    set result {}
    set sites [expr {int(round($width / $site_width))}]
    for {set i 0} {$i < $sites} {incr i} {
        lappend result [expr {($i + 0.5) * $site_width}]
    }
    return $result
}

proc fev::rails {} {
    variable width
    variable row_height
    variable rail_met1_width
    variable rail_li1_width
    set met_half [expr {$rail_met1_width / 2.0}]
    set li_half  [expr {$rail_li1_width / 2.0}]
    foreach {name y use} [list VGND 0.0 ground VPWR $row_height power] {
        paint li 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        paint metal1 0 [expr {$y - $met_half}] $width [expr {$y + $met_half}]
        foreach x [site_centres] {
            paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        pin $name metal1 0 [expr {$y - $met_half}] $width [expr {$y + $met_half}] \
            inout $use
    }
}

# Default implant bands: the PSDM strip on the VGND edge, NSDM up to the
# implant edge, PSDM above it.
proc fev::implant_bands {} {
    variable width
    variable row_height
    variable implant_edge
    variable psdm_strip_top
    list nsdm [list [list 0 $psdm_strip_top $width $implant_edge]] \
         psdm [list [list 0 0 $width $psdm_strip_top] [list 0 $implant_edge $width $row_height]]
}

# Clip every well and marker that gencell drew to the template and set the
# mask hints, so that every cell carries the same edges.
proc fev::template_layers {{bands {}}} {
    variable width
    variable row_height
    variable nwell_bottom
    variable nwell_top_ext
    variable nwell_side_ext
    variable hvi_bottom_ext
    variable hvntm_bottom
    variable hvntm_top
    variable hvntm_side_ext
    if {$bands eq {}} {
        set bands [implant_bands]
    }
    set left   [expr {-$nwell_side_ext}]
    set right  [expr {$width + $nwell_side_ext}]
    set top    [expr {$row_height + $nwell_top_ext}]
    box values -100000 -100000 100000 100000
    magic::erase nwell
    paint nwell $left $nwell_bottom $right $top

    set hints [dict create \
        STDCELL [list [list 0 0 $width $row_height]] \
        HVI     [list [list $left [expr {-$hvi_bottom_ext}] $right $top]] \
        HVNTM   [list [list [expr {-$hvntm_side_ext}] $hvntm_bottom \
                     [expr {$width + $hvntm_side_ext}] $hvntm_top]] \
        NSDM    [dict get $bands nsdm] \
        PSDM    [dict get $bands psdm]]
    mask_hints $hints
    property FIXED_BBOX [box_list 0 0 $width $row_height]
}

# Magic 8.3.629 can keep only the first box of a mask-hint property set
# after another property, so at most one layer may have several boxes, and
# it is set before any other property of the cell.
proc fev::mask_hints {hints} {
    set several [dict filter $hints script {layer boxes} {expr {[llength $boxes] > 1}}]
    if {[dict size $several] > 1} {
        error "fev: mask hints of [join [dict keys $several] " and "] both have several boxes"
    }
    foreach layer [concat [dict keys $several] [dict keys $hints]] {
        if {[info exists done($layer)]} {
            continue
        }
        set done($layer) 1
        set values {}
        foreach rect [dict get $hints $layer] {
            lappend values {*}[box_list {*}$rect]
        }
        property MASKHINTS_$layer $values
    }
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

proc fev::pin {name layer x1 y1 x2 y2 direction {use signal}} {
    variable ports
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class $direction
    port $name use $use
    lappend ports $name
}

#------------------------------------------------------------------------------
# Finish and write
#------------------------------------------------------------------------------

# LEF macro class of the cell, written by finish. Core cells that the flow
# places by class, such as fill cells, set theirs after start_cell.
proc fev::lef_class {class} {
    variable lef_class
    set known {CORE {CORE SPACER} {CORE TIEHIGH} {CORE TIELOW} {CORE WELLTAP}}
    if {[lsearch -exact $known $class] < 0} {
        error "fev: LEF class '$class' is not one of: [join $known {, }]"
    }
    set lef_class $class
}

proc fev::finish {build {symmetry "X Y"}} {
    variable cell
    variable width
    variable row_height
    variable site_name
    variable lef_class
    property LEFclass $lef_class
    property LEFsite $site_name
    property LEFsymmetry $symmetry
    box values 0 0 0 0
    select clear
    foreach folder {gds lef mag} {
        file mkdir [file join $build $folder]
    }
    gds write [file join $build gds $cell.gds]
    set lef [file join $build lef $cell.lef]
    lef write $lef -pinonly
    banner $lef "# $cell.lef  Cell abstract, generated by layout/build_cell.tcl through Magic's lef write; do not edit."
    save [file join $build mag $cell]
}

proc fev::banner {path line} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "$line\n$text"
    close $handle
}
