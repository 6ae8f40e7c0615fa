#------------------------------------------------------------------------------
# column_pins.tcl  Stage-net access of the switch and arbiter column
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout template.tcl]
source [file join $here common.tcl]

namespace eval fev::column {
    # Pads of the kit's L1M1_PR and M1M2_PR vias, half sizes in um
    variable mcon_half   0.085
    variable pad_half_x  0.16
    variable pad_half_y  0.13
    variable met1_space  0.14
    variable met2_half   0.07
    variable met2_space  0.14
}

#------------------------------------------------------------------------------
# LEF reading
#------------------------------------------------------------------------------

proc fev::column::read_lef {path} {
    fev::common::read_lef $path column
}

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

proc fev::column::inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer u1 v1 u2 v2
    set tolerance 1e-6
    expr {$x1 >= $u1 - $tolerance && $y1 >= $v1 - $tolerance &&
          $x2 <= $u2 + $tolerance && $y2 <= $v2 + $tolerance}
}

proc fev::column::overlaps {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    set tolerance 1e-6
    expr {$x1 < $u2 - $tolerance && $u1 < $x2 - $tolerance &&
          $y1 < $v2 - $tolerance && $v1 < $y2 - $tolerance}
}

proc fev::column::grow {rect by} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

proc fev::column::sites {macro} {
    set width [lindex [dict get $macro size] 0]
    set count [expr {$width / $::fev::site_width}]
    if {abs($count - round($count)) > 1e-6} {
        error "column: [dict get $macro name] is $width um wide, not a whole number of sites"
    }
    expr {int(round($count))}
}

# Site indices at which a pin can take a via stack from a vertical met2
# wire: li1 of the pin under the mcon cut on some met1 track, a met1 pad
# that keeps its spacing to other nets, and a met2 column free of others.
proc fev::column::access {macro pin} {
    variable mcon_half
    variable pad_half_x
    variable pad_half_y
    variable met1_space
    variable met2_half
    variable met2_space
    set height [lindex [dict get $macro size] 1]
    set own_li1 {}
    set other_met1 {}
    set other_met2 {}
    set found 0
    foreach shape [dict get $macro shapes] {
        lassign $shape owner layer rect
        if {$owner eq $pin} {
            set found 1
            if {$layer eq "li1"} {
                lappend own_li1 $rect
            }
        } elseif {$layer eq "met1"} {
            lappend other_met1 $rect
        } elseif {$layer eq "met2"} {
            lappend other_met2 $rect
        }
    }
    if {!$found} {
        error "column: [dict get $macro name] has no pin $pin"
    }

    set result {}
    for {set i 0} {$i < [sites $macro]} {incr i} {
        set x [expr {$::fev::met2_offset + $i * $::fev::met2_pitch}]
        set column [list [expr {$x - $met2_half - $met2_space}] 0 \
            [expr {$x + $met2_half + $met2_space}] $height]
        set blocked 0
        foreach rect $other_met2 {
            if {[overlaps $column $rect]} {
                set blocked 1
            }
        }
        if {$blocked} {
            continue
        }
        for {set j 1} {$j <= 9} {incr j} {
            set y [expr {$::fev::met1_offset + $j * $::fev::met1_pitch}]
            set cut [list [expr {$x - $mcon_half}] [expr {$y - $mcon_half}] \
                [expr {$x + $mcon_half}] [expr {$y + $mcon_half}]]
            set pad [list [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] \
                [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]]
            set landed 0
            foreach rect $own_li1 {
                if {[inside $cut $rect]} {
                    set landed 1
                }
            }
            set clear 1
            foreach rect $other_met1 {
                if {[overlaps [grow $pad $met1_space] $rect]} {
                    set clear 0
                }
            }
            if {$landed && $clear} {
                lappend result $i
                break
            }
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Column plan
#------------------------------------------------------------------------------

# Stage nets alternate between two adjacent tracks, so an input and the
# output that feeds the next row need access on both of one pair.
proc fev::column::pairs {first second} {
    set result {}
    foreach i $first {
        if {$i + 1 in $first && $i in $second && $i + 1 in $second} {
            lappend result [list $i [expr {$i + 1}]]
        }
    }
    return $result
}

proc fev::column::mirrored {indices sites} {
    lsort -integer [lmap i $indices {expr {$sites - 1 - $i}}]
}

proc fev::column::check {switch_lef arbiter_lef} {
    set switch [read_lef $switch_lef]
    set arbiter [read_lef $arbiter_lef]
    set switch_sites [sites $switch]
    set arbiter_sites [sites $arbiter]
    if {($switch_sites - $arbiter_sites) % 2 != 0} {
        error "column: [dict get $switch name] has $switch_sites sites and\
            [dict get $arbiter name] $arbiter_sites, so their centre lines cannot meet"
    }
    set shift [expr {($arbiter_sites - $switch_sites) / 2}]

    foreach pin {IT IB OT OB} {
        set tracks($pin) [access $switch $pin]
    }
    foreach pin {T B} {
        set tracks($pin) [lmap i [access $arbiter $pin] {expr {$i - $shift}}]
    }
    foreach {pin mirror} {IT IB OT OB T B} {
        if {[mirrored $tracks($pin) $switch_sites] ne [lsort -integer $tracks($mirror)]} {
            error "column: access sites of $mirror ($tracks($mirror)) are not the mirror\
                of $pin's ($tracks($pin))"
        }
    }

    set chain [pairs $tracks(IT) $tracks(OT)]
    set ending {}
    foreach pair $chain {
        if {[lindex $pair 0] in $tracks(T) && [lindex $pair 1] in $tracks(T)} {
            lappend ending $pair
        }
    }
    if {$chain eq {}} {
        error "column: IT and OT share no pair of adjacent access sites\
            (IT at $tracks(IT), OT at $tracks(OT))"
    }
    if {$ending eq {}} {
        error "column: T of the arbiter reaches none of the pairs $chain\
            (T at $tracks(T), in switch sites)"
    }
    return [lindex $ending 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/column_pins.tcl SWITCH_LEF ARBITER_LEF"
        exit 2
    }
    if {[catch {fev::column::check {*}$argv} pair]} {
        puts stderr $pair
        exit 1
    }
    lassign $pair a b
    set x_a [expr {$::fev::met2_offset + $a * $::fev::met2_pitch}]
    set x_b [expr {$::fev::met2_offset + $b * $::fev::met2_pitch}]
    puts "column: stage nets alternate between the met2 tracks at x = $x_a and $x_b um of the switch"
}
