# Varactor layout

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval ::varactor_layout {
    namespace import ::leaf::*
    # Control lines at the bottom, lower edge of each 1 um line
    variable lines {VSS 0.0 VDD 1.5 VTUNE 3.0}
    # Local tracks above them
    variable tracks {bias 4.5 half 5.5}
    # Lower edge of every guard ring
    variable floor 6.6
    # Transistor row centre
    variable row_y 9.6
}

interp alias {} ::varactor_layout::place {} ::leaf::place_at_origin

# Lower edge of a line or a track
proc ::varactor_layout::level {net} {
    variable lines
    variable tracks
    if {[dict exists $lines $net]} {
        return [dict get $lines $net]
    }
    return [dict get $tracks $net]
}

# Drop a metal1 riser from top to a line or track and via it there
proc ::varactor_layout::riser {x top net} {
    set bottom [level $net]
    set height [expr {$net in {bias half} ? 0.5 : 1.0}]
    set middle [expr {$bottom + $height / 2.0}]
    rect metal1 [expr {$x - 0.16}] [expr {$middle - 0.18}] [expr {$x + 0.16}] $top
    rect via1 [expr {$x - 0.13}] [expr {$middle - 0.13}] [expr {$x + 0.13}] [expr {$middle + 0.13}]
}

# Name an inner net by a label on one of its shapes, not a port
proc ::varactor_layout::net_label {name layer x y} {
    box values [ux $x] [uy $y] [ux $x] [uy $y]
    label $name c $layer
}

# Via one metal1 stripe to metal2 over a span of it
proc ::varactor_layout::stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Tie an li ring point to a metal1 pad
proc ::varactor_layout::ring_tie {x y1 y2} {
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
}

# Draw a poly resistor as one snake of equal straight segments
#
# The ring's lower edge sits on the floor. Returns the centre x of the
# first and last segments, the pad heights {low high} of the lower ends,
# those of the upper ends and the top of the ring.
proc ::varactor_layout::resistor {instance x length segments} {
    variable floor
    lassign [place $instance sky130_fd_pr__res_high_po_0p35 $x 0 l $length nx $segments snake 1] llx lly urx ury
    set lift [expr {$floor + 0.085 - $lly}]
    select cell $instance
    lassign [box values] left bottom
    move to $left [expr {$bottom + [um $lift]}]
    select clear
    set centre $lift
    set low [list [expr {$centre + $lly + 0.565}] [expr {$centre + $lly + 2.725}]]
    set high [list [expr {$centre + $ury - 2.725}] [expr {$centre + $ury - 0.565}]]
    set first [expr {$x - ($segments - 1) / 2.0 * 0.83}]
    set last [expr {$first + ($segments - 1) * 0.83}]

    # End contacts up to metal1
    foreach {segment pad} [list $first $low $last [expr {$segments % 2 == 1 ? $high : $low}]] {
        lassign $pad y1 y2
        rect viali [expr {$segment - 0.085}] [expr {$y1 + 0.1}] [expr {$segment + 0.085}] [expr {$y2 - 0.1}]
        rect metal1 [expr {$segment - 0.145}] [expr {$y1 + 0.04}] [expr {$segment + 0.145}] [expr {$y2 - 0.04}]
    }

    # Ring to VSS at its lower left corner
    set corner [expr {$x - $segments / 2.0 * 0.83 - 0.325}]
    set ring_low [expr {$centre + $lly - 0.085}]
    ring_tie $corner $ring_low [expr {$ring_low + 0.17}]
    riser $corner [expr {$ring_low + 0.23}] VSS

    return [list $first $last $low $high [expr {$centre + $ury + 0.085}]]
}

# Draw an nfet with gate bars joined on its left, return its ring edges and link x
#
# The ring is tied to VSS at its lower right corner through a riser, unless
# a centre height is given, when the caller ties it.
proc ::varactor_layout::nfet {instance x w l nf {y ""}} {
    variable row_y
    set centre [expr {$y eq "" ? $row_y : $y}]
    set pitch [expr {$l + 0.29}]
    place $instance sky130_fd_pr__nfet_01v8 $x $centre w $w l $l nf $nf
    set half [expr {$nf / 2.0 * $pitch + 0.145}]
    set ring_left [expr {$x - $half - 0.51}]
    set ring_right [expr {$x + $half + 0.51}]
    set top [expr {$centre + $w / 2.0}]
    set bottom [expr {$centre - $w / 2.0}]
    set link [expr {$ring_left - 0.6}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch + 0.25}]
    rect metal1 [expr {$link - 0.16}] [expr {$top + 0.16}] $last [expr {$top + 0.39}]
    rect metal1 [expr {$link - 0.16}] [expr {$bottom - 0.39}] $last [expr {$bottom - 0.16}]
    rect metal1 [expr {$link - 0.16}] [expr {$bottom - 0.39}] [expr {$link + 0.16}] [expr {$top + 0.39}]
    if {$y ne ""} {
        return [list $ring_left $ring_right $link]
    }

    # Ring to VSS at its lower right corner
    set tie [expr {$ring_right - 0.085}]
    set ring_low [expr {$bottom - 0.87}]
    ring_tie $tie $ring_low [expr {$ring_low + 0.17}]
    riser $tie [expr {$ring_low + 0.23}] VSS
    return [list $ring_left $ring_right $link]
}

proc draw_varactor {} {
    namespace eval ::varactor_layout {
        ::leaf::frame 0.0 0.0
        snap internal
        cellname create varactor
        load varactor
        box values 0 0 0 0

        # Bias resistors
        # Each is one snake, so that it extracts as one device. The segment
        # lengths (R2 10 x 13.3 um, R3 4 x 13.94 um, R4 3 x 15.3 um, R5 29 x
        # 16.57 um) give the schematic's length once the bends are counted.
        lassign [resistor R2 [expr {2.0 + 5 * 0.83}] 13.3 10] r2_first r2_last r2_low
        riser $r2_first [lindex $r2_low 1] VDD
        riser $r2_last [lindex $r2_low 1] bias
        set x [expr {$r2_last + 0.83 + 0.6 + 0.41}]

        lassign [resistor R3 [expr {$x + 2 * 0.83}] 13.94 4] r3_first r3_last r3_low
        riser $r3_first [lindex $r3_low 1] VDD
        riser $r3_last [lindex $r3_low 1] half
        set x [expr {$r3_last + 0.83 + 0.6 + 0.41}]

        lassign [resistor R4 [expr {$x + 1.5 * 0.83}] 15.3 3] r4_first r4_last r4_low r4_high r4_ring
        riser $r4_first [lindex $r4_low 1] half

        # R4 upper end to its own ring
        rect metal1 [expr {$r4_last - 0.16}] [lindex $r4_high 0] [expr {$r4_last + 0.16}] [expr {$r4_ring + 0.06}]
        rect viali [expr {$r4_last - 0.085}] [expr {$r4_ring - 0.17}] [expr {$r4_last + 0.085}] $r4_ring
        set x [expr {$r4_last + 0.83 + 0.6 + 0.41}]

        # Replica: drains and gate on bias, sources on half
        set replica_half [expr {1.5 * 0.79 + 0.655}]
        set replica_x [expr {$x + 1.0 + $replica_half}]
        lassign [nfet M2 $replica_x 4 0.5 3] m2_left m2_right m2_link
        set top [expr {$row_y + 2.0}]
        set bottom [expr {$row_y - 2.0}]
        set drain_bar [list [expr {$top + 1.1}] [expr {$top + 1.6}]]
        for {set index 0} {$index <= 3} {incr index} {
            set stripe [expr {$replica_x + ($index - 1.5) * 0.79}]
            if {$index % 2 == 1} {
                stripe_via $stripe [expr {$row_y + 0.35}] [expr {$top - 0.05}]
                rect metal2 [expr {$stripe - 0.16}] [expr {$row_y + 0.3}] [expr {$stripe + 0.16}] [lindex $drain_bar 1]
            } else {
                stripe_via $stripe [expr {$bottom + 0.05}] [expr {$row_y - 0.35}]
                rect metal2 [expr {$stripe - 0.16}] [level half] [expr {$stripe + 0.16}] [expr {$row_y - 0.3}]
            }
        }
        rect metal2 [expr {$m2_link - 0.2}] {*}[lrange $drain_bar 0 0] [expr {$replica_x + 1.5 * 0.79 + 0.16}] [lindex $drain_bar 1]
        riser $m2_link [lindex $drain_bar 1] bias
        rect via1 [expr {$m2_link - 0.13}] [expr {[lindex $drain_bar 0] + 0.12}] [expr {$m2_link + 0.13}] [expr {[lindex $drain_bar 1] - 0.12}]
        set x [expr {$m2_right + 0.6}]

        # Filter resistor from bias, its upper end on the filtered node
        lassign [resistor R5 [expr {$x + 0.41 + 14.5 * 0.83}] 16.57 29] r5_first r5_last r5_low r5_high r5_ring
        riser $r5_first [lindex $r5_low 1] bias
        set x [expr {$r5_last + 0.41 + 0.6}]

        # Gate resistor, one wide segment with its ring on the floor
        set r1_x [expr {$x + 1.44}]
        set r1_y [expr {$floor + 5.73}]
        place R1 sky130_fd_pr__res_high_po_0p69 $r1_x $r1_y l 6
        ring_tie [expr {$r1_x - 0.91}] $floor [expr {$floor + 0.17}]
        riser [expr {$r1_x - 0.91}] [expr {$floor + 0.23}] VSS
        set x [expr {$r1_x + 1.355 + 0.27}]

        # Varactor: drains and sources on VTUNE, gate bars over to R1
        set varactor_half [expr {2 * 0.79 + 0.655}]
        set varactor_x [expr {$x + 1.0 + $varactor_half}]
        lassign [nfet M1 $varactor_x 4 0.5 4] m1_left m1_right m1_link
        for {set index 0} {$index <= 4} {incr index} {
            set stripe [expr {$varactor_x + ($index - 2) * 0.79}]
            stripe_via $stripe [expr {$bottom + 0.05}] [expr {$row_y - 0.35}]
            rect metal2 [expr {$stripe - 0.16}] [level VTUNE] [expr {$stripe + 0.16}] [expr {$row_y - 0.3}]
        }
        rect metal1 [expr {$r1_x - 0.16}] [expr {$bottom - 0.39}] $m1_link [expr {$bottom - 0.16}]
        net_label gate metal1 [expr {$m1_link - 0.5}] [expr {$bottom - 0.275}]

        # Gate up to metal4
        set stack [expr {$m1_right + 0.9}]
        set gate_y [expr {$top + 0.275}]
        rect metal1 [expr {$varactor_x + 1.0}] [expr {$top + 0.16}] [expr {$stack + 0.45}] [expr {$top + 0.39}]
        rect metal1 [expr {$stack - 0.45}] [expr {$gate_y - 0.45}] [expr {$stack + 0.45}] [expr {$gate_y + 0.45}]
        rect via1 [expr {$stack - 0.3}] [expr {$gate_y - 0.3}] [expr {$stack + 0.3}] [expr {$gate_y + 0.3}]
        rect metal2 [expr {$stack - 0.45}] [expr {$gate_y - 0.45}] [expr {$stack + 0.45}] [expr {$gate_y + 0.45}]
        rect via2 [expr {$stack - 0.25}] [expr {$gate_y - 0.25}] [expr {$stack + 0.25}] [expr {$gate_y + 0.25}]
        rect metal3 [expr {$stack - 0.45}] [expr {$gate_y - 0.45}] [expr {$stack + 0.45}] [expr {$gate_y + 0.45}]
        rect via3 [expr {$stack - 0.25}] [expr {$gate_y - 0.25}] [expr {$stack + 0.25}] [expr {$gate_y + 0.25}]

        # Coupling capacitor, top plate on gate and bottom plate on T
        # It keeps 1.34 um from the gate's metal3 pad, as the MIM rules ask.
        set mim_x [expr {$stack + 0.45 + 1.34 + 6.73 + 0.1}]
        set mim_y [expr {$floor + 6.2}]
        place C1 sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 12 l 12
        rect metal4 [expr {$stack - 0.45}] [expr {$gate_y - 0.45}] [expr {$mim_x - 5.0}] [expr {$gate_y + 0.45}]

        # Control lines and ports
        set right [expr {$mim_x + 9.43}]
        set ends [dict create VSS [expr {$m1_right + 0.2}] VDD [expr {$r3_first + 0.3}] VTUNE [expr {$varactor_x + 2 * 0.79 + 0.2}]]
        foreach {name bottom} $lines {
            rect metal2 0 $bottom [dict get $ends $name] [expr {$bottom + 1.0}]
            pin $name metal2 0 $bottom 1.2 [expr {$bottom + 1.0}]
        }
        rect metal2 [expr {$r2_last - 0.3}] [level bias] [expr {$r5_first + 0.3}] [expr {[level bias] + 0.5}]
        rect metal2 [expr {$r3_last - 0.3}] [level half] [expr {$replica_x + 0.5 * 0.79 + 0.16}] [expr {[level half] + 0.5}]
        rect metal4 [expr {$mim_x + 6.43}] [expr {$mim_y - 1.5}] $right [expr {$mim_y + 1.5}]
        pin T metal4 [expr {$right - 3.0}] [expr {$mim_y - 1.5}] $right [expr {$mim_y + 1.5}]

        # Filter capacitor above the row, gate on the filtered node
        # Its gate bars take both resistors' upper ends, and its channel ends
        # and ring go to VSS through a riser at the cell's left edge, which
        # its gate link must clear.
        set ground 0.5
        set filter_pitch [expr {12 + 0.29}]
        set filter_x [expr {$ground + 1.5 + 3 * $filter_pitch + 0.655}]
        set filter_y [expr {$r5_ring + 0.73 + 12.87}]
        set filter_bottom [expr {$filter_y - 12.0}]
        lassign [nfet M3 $filter_x 24 12 6 $filter_y] m3_left m3_right m3_link
        riser $ground [expr {$filter_y + 0.5}] VSS
        rect metal2 [expr {$ground - 0.16}] [expr {$filter_y - 0.5}] [expr {$filter_x + 3 * $filter_pitch + 0.16}] [expr {$filter_y + 0.5}]
        rect via1 [expr {$ground - 0.13}] [expr {$filter_y - 0.4}] [expr {$ground + 0.13}] [expr {$filter_y + 0.4}]
        for {set index 0} {$index <= 6} {incr index} {
            stripe_via [expr {$filter_x + ($index - 3) * $filter_pitch}] [expr {$filter_y - 0.45}] [expr {$filter_y + 0.45}]
        }
        set tie [expr {$m3_left + 0.085}]
        set ring_low [expr {$filter_bottom - 0.87}]
        ring_tie $tie $ring_low [expr {$ring_low + 0.17}]
        rect metal1 [expr {$ground - 0.16}] [expr {$ring_low - 0.06}] $tie [expr {$ring_low + 0.23}]
        foreach end [list $r5_last $r1_x] bottom_end [list [lindex $r5_high 0] [expr {$r1_y + 3.0}]] {
            rect metal1 [expr {$end - 0.145}] $bottom_end [expr {$end + 0.145}] [expr {$filter_bottom - 0.16}]
        }

        save varactor
        writeall force {*}[cellname list children varactor]
    }
}
