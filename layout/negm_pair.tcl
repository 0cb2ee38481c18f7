# Negative-gm pair layout

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval ::negm_pair_layout {
    namespace import ::leaf::*
}
interp alias {} ::negm_pair_layout::place {} ::leaf::place_centred

namespace eval ::negm_pair_layout {
    # Pair devices and their S/D stripe pitch as the generator draws them
    variable device sky130_fd_pr__nfet_01v8_lvt
    variable length 0.18
    variable pitch 0.48
}

# Drop via1 on an S/D stripe, widening its metal1
proc ::negm_pair_layout::stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.05}] [expr {$x + 0.16}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Wire one nf = 4 half at height y toward its gate and drain sides (-1 is left)
proc ::negm_pair_layout::half {y gate_side drain_side} {
    variable pitch

    # Join the gate strips through the side link
    # The poly contacts alternate between the top and bottom ends of the
    # fingers, at half and one and a half pitches from the centre.
    set link [expr {1.4 * $gate_side}]
    set edge [expr {1.63 * $gate_side}]
    set near [expr {0.5 * $pitch + 0.145}]
    set far [expr {1.5 * $pitch + 0.145}]
    rect metal1 $edge [expr {$y + 2.16}] [expr {$gate_side < 0 ? $far : -$near}] [expr {$y + 2.39}]
    rect metal1 $edge [expr {$y - 2.39}] [expr {$gate_side < 0 ? $near : -$far}] [expr {$y - 2.16}]
    rect metal1 $link [expr {$y - 2.39}] $edge [expr {$y + 2.39}]
    rect metal1 [expr {2.0 * $gate_side}] [expr {$y - 0.2}] $link [expr {$y + 0.2}]

    # Strap the sources to the VSS buses
    foreach x [list [expr {-2.0 * $pitch}] 0 [expr {2.0 * $pitch}]] {
        stripe_via $x [expr {$y - 1.8}] [expr {$y - 0.4}]
    }
    rect metal2 -4.5 [expr {$y - 1.9}] 4.5 [expr {$y - 0.3}]

    # Lift the drains to the metal4 strap
    set strap [expr {$pitch + 0.16}]
    foreach x [list [expr {-$pitch}] $pitch] {
        stripe_via $x [expr {$y + 0.4}] [expr {$y + 1.8}]
    }
    rect metal2 -$strap [expr {$y + 0.3}] $strap [expr {$y + 1.9}]
    rect metal3 -$strap [expr {$y + 0.3}] $strap [expr {$y + 1.9}]
    rect via2 [expr {-0.06 * $drain_side}] [expr {$y + 0.45}] [expr {-0.54 * $drain_side}] [expr {$y + 1.75}]
    rect via3 [expr {0.06 * $drain_side}] [expr {$y + 0.45}] [expr {0.54 * $drain_side}] [expr {$y + 1.75}]
    rect metal4 [expr {-0.1 * $drain_side}] [expr {$y + 0.3}] [expr {2.95 * $drain_side}] [expr {$y + 1.9}]
}

# Land a resistor terminal on a metal2 line
proc ::negm_pair_layout::terminal_via {x y1 y2} {
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect via1 [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
}

# Tie a guard ring column through mcon
proc ::negm_pair_layout::ring_tie {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y - 0.25}] [expr {$x2 + 0.03}] [expr {$y + 0.25}]
    rect viali $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc draw_negm_pair {} {
    namespace eval ::negm_pair_layout {
        # Drawn about the column centre, shifted so the lower-left corner lands on (0,0)
        ::leaf::frame 10.53 14.0
        set user_snap [snap]
        snap internal
        cellname create negm_pair
        load negm_pair
        box values 0 0 0 0

        # Place the pair column
        # Each device is split into two nf = 4 halves of W = 16 um, stacked as
        # DP, DN, DN, DP, so both centroids sit at the cell centre. Every half
        # is symmetric about x = 0 itself, and the DP wiring on the left
        # mirrors the DN wiring on the right.
        set rows {8.355 2.785 -2.785 -8.355}
        set names {pair_p_top pair_n_top pair_n_bottom pair_p_bottom}
        foreach y $rows instance $names {
            place $instance $device 0 $y w 4 l $length nf 4
        }
        half 8.355 1 -1
        half 2.785 -1 1
        half -2.785 -1 1
        half -8.355 1 -1

        # Draw the tank buses
        rect metal4 -2.95 -8.1 -1.95 10.3
        rect metal4 1.95 -8.1 2.95 10.3

        # Draw the gate buses
        rect metal1 -2.35 -8.8 -1.95 12.7
        rect metal1 1.95 -8.8 2.35 12.7

        # Draw the VSS buses and tie the column ring
        rect metal2 -4.5 -12.6 -3.0 8.1
        rect metal2 3.0 -12.6 4.5 8.1
        rect metal2 -4.5 -12.6 4.5 -11.25
        rect metal1 -0.45 -11.7 0.45 -10.99
        rect viali -0.3 -11.225 0.3 -11.055
        rect via1 -0.15 -11.6 0.15 -11.3

        # Place the gate resistors beside the column
        # Every resistor body ends at y = 10 (the tap resistor at 9.5), so its
        # upper terminal meets the bias line above. The enable resistor is
        # longer than the gate resistor beside it, so the two have guard rings
        # of their own, 0.35 um apart.
        place gate_resistor_n sky130_fd_pr__res_high_po_0p35 -5.5 8.5 l 3
        place gate_resistor_p sky130_fd_pr__res_high_po_0p35 5.5 8.5 l 3
        place enable_resistor sky130_fd_pr__res_high_po_0p35 -7.5 4.75 l 10.5

        # Place the tap network on the right
        place tap_resistor sky130_fd_pr__res_high_po_0p35 8.1 9.2 l 0.6
        place enable_switch sky130_fd_pr__nfet_01v8_lvt 8.1 -3.5 w 8 l 0.5 nf 1

        # Place the coupling capacitors
        # The left one is mirrored, so both top plates face the centre and
        # both bottom-plate contacts sit on the outer edges. The gap between
        # them is set by capm.11 (1.34 um from capm to a foreign metal3).
        place coupling_n sky130_fd_pr__cap_mim_m3_1 -5.6 18.2 w 8 l 8
        select cell coupling_n
        sideways
        select clear
        place coupling_p sky130_fd_pr__cap_mim_m3_1 5.6 18.2 w 8 l 8

        # Join the gate resistor feet to the gate buses
        rect metal1 -5.625 5.1 -1.95 5.5
        rect metal1 1.95 5.1 5.625 5.5

        # Label the gate nets, which the noise bench reaches by name
        box values [ux 1.95] [uy 3.1] [ux 2.35] [uy 3.5]
        label gate_p c metal1
        box values [ux -2.35] [uy 3.1] [ux -1.95] [uy 3.5]
        label gate_n c metal1

        # Stack the gates up to the top plates
        foreach sign {-1 1} {
            set inner [expr {0.4 * $sign}]
            set outer [expr {1.6 * $sign}]
            rect metal1 [expr {2.35 * $sign}] 11.5 [expr {1.0 * $sign}] 12.7
            rect metal1 $outer 11.5 [expr {1.0 * $sign}] 12.1
            rect via1 [expr {1.5 * $sign}] 11.6 [expr {1.1 * $sign}] 12.0
            rect metal2 $outer 11.5 $inner 12.7
            rect via2 [expr {1.5 * $sign}] 12.2 [expr {1.1 * $sign}] 12.6
            rect metal3 $outer 11.5 $inner 12.7
            rect via3 [expr {0.9 * $sign}] 11.6 [expr {0.5 * $sign}] 12.6
            rect metal4 [expr {1.5 * $sign}] 11.5 $inner 14.8
        }

        # Draw the bias line above the column
        rect metal2 -7.75 12.85 8.35 13.35
        foreach x {-7.5 -5.5 5.5 8.1} {
            rect metal1 [expr {$x - 0.125}] 11.5 [expr {$x + 0.125}] 13.35
            terminal_via $x 12.85 13.35
        }
        box values [ux 0.0] [uy 12.85] [ux 0.5] [uy 13.35]
        label bias c metal2

        # Tie the guard rings to the VSS buses
        ring_tie -4.845 -4.675 4.5
        rect metal1 -4.875 4.25 -3.95 4.75
        rect via1 -4.4 4.35 -4.1 4.65
        ring_tie -6.845 -6.675 3.0
        rect metal1 -6.875 2.75 -3.95 3.25
        rect via1 -4.4 2.85 -4.1 3.15
        ring_tie 4.675 4.845 4.5
        rect metal1 3.95 4.25 4.875 4.75
        rect via1 4.1 4.35 4.4 4.65
        ring_tie 7.275 7.445 7.6
        rect metal1 3.95 7.35 7.475 7.85
        rect via1 4.1 7.45 4.4 7.75
        ring_tie 7.05 7.22 -3.5
        rect metal1 3.95 -3.75 7.25 -3.25
        rect via1 4.1 -3.65 4.4 -3.35

        # Wire the enable switch
        # Its source meets the tap resistor's lower terminal on metal2, and
        # its drain lands on the CM pin below y = -1.7.
        stripe_via 7.705 -7.2 0.2
        rect metal2 7.5 -7.3 7.9 8.9
        rect metal2 7.5 7.1 8.4 8.9
        rect metal1 7.975 7.0 8.225 9.0
        rect metal1 7.9 7.2 8.3 8.8
        rect via1 7.97 7.3 8.23 8.7
        stripe_via 8.495 -7.2 -1.9
        rect metal1 8.335 -7.25 8.655 0.25

        # Run EN along the bottom and up to the enable resistor
        rect metal1 -7.625 -13.6 -7.375 -1.0
        rect metal1 -7.8 -13.9 8.25 -13.2
        rect metal1 7.95 -13.6 8.25 -7.7

        # Draw the tank ports and the edge straps to the bottom plates
        rect metal4 -10.53 -1.5 -10.0 14.5
        rect metal4 10.0 -1.5 10.53 14.5
        pin DP metal4 -10.53 -1.5 -1.95 1.5
        pin DN metal4 1.95 -1.5 10.53 1.5

        # Draw the control ports
        pin CM metal2 8.3 -14.0 9.3 -1.7
        rect via1 -7.15 -13.75 -6.85 -13.35
        pin EN metal2 -7.6 -14.0 -6.4 -13.2
        pin VSS metal2 -1.0 -14.0 1.0 -11.25

        # Save the cell and its devices
        save negm_pair
        writeall force {*}[cellname list children negm_pair]
        snap $user_snap
    }
}
