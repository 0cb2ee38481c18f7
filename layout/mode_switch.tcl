# Mode switch layout

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval ::mode_switch_layout {
    namespace import ::leaf::*
}
interp alias {} ::mode_switch_layout::place {} ::leaf::place_centred

proc draw_mode_switch {} {
    namespace eval ::mode_switch_layout {
        # Drawn about the switch centre, shifted so the lower-left corner lands on (0,0)
        ::leaf::frame 3.325 29.41
        set user_snap [snap]
        snap internal
        cellname create mode_switch
        load mode_switch
        box values 0 0 0 0

        # Place the two switch halves
        # Two nf = 4 halves of W = 20 um make the schematic's W = 40 um, nf = 8.
        # The right half has drain and source exchanged, so A and B each own
        # five of the ten S/D stripes.
        place switch_left sky130_fd_pr__nfet_01v8 -1.53 0 w 5 l 0.15 nf 4
        place switch_right sky130_fd_pr__nfet_01v8 1.53 0 w 5 l 0.15 nf 4

        # Place the gate resistor under the halves
        set resistor_y -16.5
        place gate_resistor sky130_fd_pr__res_high_po_0p35 0 $resistor_y l 20

        # Join the gate strips through the centre link
        rect metal1 -2.395 2.66 2.395 2.89
        rect metal1 -2.395 -2.89 2.395 -2.66
        rect metal1 -0.2 [expr {$resistor_y + 11.0}] 0.2 2.89
        label gate c metal1

        # Drop vias on the A and B stripes
        set a_stripes {-2.49 -1.53 -0.57 1.05 2.01}
        foreach x $a_stripes {
            rect metal1 [expr {$x - 0.16}] 0.45 [expr {$x + 0.16}] 2.15
            rect metal1 [expr {-$x - 0.16}] -2.15 [expr {-$x + 0.16}] -0.45
            rect via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 2.1
            rect via1 [expr {-$x - 0.13}] -2.1 [expr {-$x + 0.13}] -0.5
        }

        # Draw the tank straps
        # A takes the upper strap and B the lower one. The two are images of
        # each other under a half turn, so both nets carry the same wiring.
        rect metal2 -3.325 0.3 2.2 2.3
        rect metal2 -2.2 -2.3 3.325 -0.3

        # Stack vias up to the tank ports
        foreach sign {1 -1} {
            set x1 [expr {-3.225 * $sign}]
            set x2 [expr {-1.6 * $sign}]
            rect metal3 $x1 [expr {0.35 * $sign}] $x2 [expr {1.45 * $sign}]
            rect via2 [expr {-3.125 * $sign}] [expr {0.45 * $sign}] [expr {-2.6 * $sign}] [expr {1.35 * $sign}]
            rect via3 [expr {-2.3 * $sign}] [expr {0.45 * $sign}] [expr {-1.7 * $sign}] [expr {1.35 * $sign}]
        }

        # Draw the tank ports
        pin A metal4 -3.325 -1.5 -0.325 1.5
        pin B metal4 0.325 -1.5 3.325 1.5

        # Tie the guard rings to VSS
        foreach sign {1 -1} {
            rect metal1 [expr {-3.175 * $sign}] -2.6 [expr {-2.945 * $sign}] 2.6
            rect viali [expr {-3.145 * $sign}] -2.5 [expr {-2.975 * $sign}] 2.5
        }
        rect metal1 -3.175 [expr {$resistor_y - 8.0}] -0.625 [expr {$resistor_y - 7.4}]
        rect viali -0.825 [expr {$resistor_y - 7.9}] -0.655 [expr {$resistor_y - 7.5}]

        # Bring G out from the resistor foot
        set bottom [expr {$resistor_y - 12.91}]
        rect metal1 -0.25 [expr {$resistor_y - 11.9}] 0.25 [expr {$resistor_y - 10.1}]
        rect via1 -0.15 [expr {$resistor_y - 11.8}] 0.15 [expr {$resistor_y - 10.2}]
        pin G metal2 -0.6 $bottom 0.6 [expr {$resistor_y - 10.1}]

        # Run VSS down the left side
        rect metal1 -3.175 [expr {$bottom + 0.1}] -2.945 -2.6
        rect metal1 -3.325 [expr {$bottom + 0.1}] -2.6 [expr {$bottom + 1.1}]
        rect via1 -3.2 [expr {$bottom + 0.2}] -2.75 [expr {$bottom + 1.0}]
        pin VSS metal2 -3.325 $bottom -2.125 [expr {$bottom + 1.2}]

        # Save the cell and its devices
        save mode_switch
        writeall force {*}[cellname list children mode_switch]
        snap $user_snap
    }
}
