# Capacitor bank quarter layout

source [file join [file dirname [file normalize [info script]]] leaf.tcl]

namespace eval ::cap_bank_layout {
    namespace import ::leaf::*
    # Device row centre and the bars around it
    variable row_y 13.5
    variable drain_bar {16.95 17.75}
    # Unit array: centre height, column pitch and the T strap above it
    variable unit_y 20.55
    variable pitch 8.3
    variable strap {23.6 26.6}
    # Control lines at the bottom, lower edge of each 1 um line
    variable lines {VSS 0.0 VDD 1.5 B0 3.0 B1 4.5 B2 6.0 B3 7.5}
}

interp alias {} ::cap_bank_layout::place {} ::leaf::place_at_origin

# Lower edge of a control line
proc ::cap_bank_layout::line_y {name} {
    variable lines
    return [dict get $lines $name]
}

# Drop a metal1 riser from top to a control line and via it there
proc ::cap_bank_layout::riser {x top net} {
    set bottom [line_y $net]
    rect metal1 [expr {$x - 0.16}] [expr {$bottom + 0.25}] [expr {$x + 0.16}] $top
    rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.37}] [expr {$x + 0.13}] [expr {$bottom + 0.63}]
}

# Via one metal1 stripe to metal2 over a span of it
proc ::cap_bank_layout::stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Tie an li ring segment to metal1 and metal2 at (x, y1..y2)
proc ::cap_bank_layout::ring_tie {x1 x2 y1 y2} {
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.1}] [expr {$x2 + 0.06}] [expr {$y2 + 0.1}]
}

# Draw an nfet with its gate on a line, sources to its ring and drains up
#
# Returns the left and right edges of its ring.
proc ::cap_bank_layout::nfet {instance x w l nf gate_net} {
    variable row_y
    variable drain_bar
    set pitch 0.48
    place $instance sky130_fd_pr__nfet_01v8 $x $row_y w $w l $l nf $nf
    set half [expr {$nf / 2.0 * $pitch + 0.145}]
    set ring_left [expr {$x - $half - 0.51}]
    set ring_right [expr {$x + $half + 0.51}]
    set top [expr {$row_y + $w / 2.0}]
    set bottom [expr {$row_y - $w / 2.0}]

    # Gate bars and link
    set link [expr {$ring_left - 0.6}]
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch - 0.25}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch + 0.25}]
    rect metal1 [expr {$link - 0.16}] [expr {$top + 0.16}] $last [expr {$top + 0.39}]
    rect metal1 [expr {$link - 0.16}] [expr {$bottom - 0.39}] $last [expr {$bottom - 0.16}]
    riser $link [expr {$top + 0.39}] $gate_net

    # Stripes up to the drain bar, or down to the source bar
    for {set index 0} {$index <= $nf} {incr index} {
        set stripe [expr {$x + ($index - $nf / 2.0) * $pitch}]
        if {$index % 2 == 1} {
            stripe_via $stripe [expr {$row_y + 0.35}] [expr {$top - 0.05}]
            rect metal2 [expr {$stripe - 0.16}] [expr {$row_y + 0.3}] [expr {$stripe + 0.16}] [lindex $drain_bar 1]
        } else {
            stripe_via $stripe [expr {$bottom + 0.05}] [expr {$row_y - 0.35}]
            rect metal2 [expr {$stripe - 0.16}] [expr {$bottom - 0.97}] [expr {$stripe + 0.16}] [expr {$row_y - 0.3}]
        }
    }

    # Ring ties and the VSS riser
    set ring_low [expr {$bottom - 0.87}]
    set ring_high [expr {$bottom - 0.70}]
    foreach tie [list [expr {$ring_left + 0.6}] [expr {$ring_right - 0.6}]] {
        ring_tie [expr {$tie - 0.3}] [expr {$tie + 0.3}] $ring_low $ring_high
        rect via1 [expr {$tie - 0.25}] [expr {$ring_low - 0.05}] [expr {$tie + 0.25}] [expr {$ring_high + 0.05}]
    }
    rect metal2 [expr {$ring_left + 0.24}] [expr {$ring_low - 0.1}] [expr {$ring_right - 0.24}] [expr {$ring_high + 0.1}]
    riser [expr {$ring_right - 0.6}] [expr {$ring_high + 0.1}] VSS
    return [list $ring_left $ring_right]
}

# Draw a pull-up pfet: source and ring on VDD, drain up, gate on a line
proc ::cap_bank_layout::pfet {instance x w gate_net} {
    variable row_y
    variable drain_bar
    place $instance sky130_fd_pr__pfet_01v8 $x $row_y w $w l 0.15 nf 1

    # Source to the ring, ring down to VDD
    rect metal1 [expr {$x - 0.905}] [expr {$row_y - 0.17}] [expr {$x - 0.105}] [expr {$row_y + 0.17}]
    rect viali [expr {$x - 0.875}] [expr {$row_y - 0.1}] [expr {$x - 0.705}] [expr {$row_y + 0.1}]
    riser [expr {$x - 0.79}] [expr {$row_y + 0.17}] VDD

    # Drain up
    stripe_via [expr {$x + 0.22}] [expr {$row_y - 0.18}] [expr {$row_y + 0.18}]
    rect metal2 [expr {$x + 0.06}] [expr {$row_y - 0.2}] [expr {$x + 0.38}] [lindex $drain_bar 1]

    # Upper gate pad up to the metal1 minimum area
    set pad [expr {$row_y + $w / 2.0 + 0.205}]
    rect metal1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$pad + 0.4}]

    # Gate from the lower pad
    set pad [expr {$row_y - $w / 2.0 - 0.205}]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.3}] [expr {$x + 0.145}] $pad
    riser $x [expr {$pad - 0.2}] $gate_net
}

proc draw_cap_bank {} {
    namespace eval ::cap_bank_layout {
        ::leaf::frame 0.0 0.0
        snap internal
        cellname create cap_bank
        load cap_bank
        box values 0 0 0 0

        # Unit columns
        # C2 stands at the left, then the bits from the LSB up, so that each
        # switch sits under its own units. A dummy closes the right end. The
        # pitch keeps 1.34 um between a MIM and the bottom plate of another net.
        set c2_x 3.43
        set c2_y 11.6
        set column_x {}
        set x 11.6
        foreach bit {b0 b1 b2 b2 b3 b3 b3 b3 dummy} {
            lappend column_x $bit $x
            set x [expr {$x + $pitch}]
        }

        # Switches and pull-ups from the LSB up
        set switches {
            b0 M1 40 8 M2 0.84 B0
            b1 M3 70 14 M4 0.5 B1
            b2 M5 140 28 M6 1 B2
            b3 M7 280 56 M8 1.7 B3
        }
        set x 8.0
        set spans {}
        foreach {bit switch width fingers pullup pullup_width gate} $switches {
            set finger_w [expr {$width / double($fingers)}]
            set half [expr {$fingers / 2.0 * 0.48 + 0.655}]
            set centre [expr {$x + 0.8 + $half}]
            lassign [nfet $switch $centre $finger_w 0.15 $fingers $gate] ring_left ring_right
            set pullup_x [expr {$ring_right + 1.7}]
            pfet $pullup $pullup_x $pullup_width $gate
            dict set spans $bit [list [expr {$centre - $half + 0.655}] [expr {$pullup_x + 0.38}]]
            set b3_ring_right $ring_right
            set x [expr {$pullup_x + 1.055 + 0.6}]
        }

        # Right end of the device row
        set right [expr {max($x, [dict get $column_x dummy] + 3.6)}]

        # Drain bars
        foreach bit {b0 b1 b2 b3} {
            lassign [dict get $spans $bit] x1 x2
            rect metal2 [expr {$x1 - 0.2}] [lindex $drain_bar 0] $x2 [lindex $drain_bar 1]
        }

        # Unit capacitors
        set index 0
        foreach {bit x} $column_x {
            place unit$index sky130_fd_pr__cap_mim_m3_1 $x $unit_y w 5.2 l 5.2
            incr index
        }

        # Bottom plates down to the drain bars
        # Each bit's units share one metal3 foot, and via2 is placed only where
        # the foot lies over that bit's own drain bar.
        foreach bit {b0 b1 b2 b3} {
            set feet {}
            foreach {name x} $column_x {
                if {$name eq $bit} {
                    lappend feet $x
                }
            }
            set x1 [expr {[lindex $feet 0] - 3.53}]
            set x2 [expr {[lindex $feet end] + 3.53}]
            rect metal3 $x1 [lindex $drain_bar 0] $x2 [expr {$unit_y - 2.6}]
            lassign [dict get $spans $bit] bar_left bar_right
            set from [expr {max($x1, $bar_left) + 0.5}]
            set to [expr {min($x2, $bar_right) - 0.5}]
            if {$bit eq "b0"} {
                set from [expr {max($from, 10.0)}]
            }
            for {set via $from} {$via + 0.4 <= $to} {set via [expr {$via + 1.0}]} {
                rect via2 $via [expr {[lindex $drain_bar 0] + 0.2}] [expr {$via + 0.4}] [expr {[lindex $drain_bar 1] - 0.2}]
            }
        }

        # Top plates up to the T strap
        foreach {bit x} $column_x {
            if {$bit ne "dummy"} {
                rect metal4 [expr {$x - 2.5}] $unit_y [expr {$x + 1.0}] [expr {[lindex $strap 0] + 0.5}]
            }
        }
        set first [expr {[dict get $column_x b0] - 3.135}]
        rect metal4 $first [lindex $strap 0] $right [lindex $strap 1]

        # Dummy: plates shorted, then over to the ring of the b3 switch
        # Via2 stays beside the MIM, and the tie runs above the drain bars.
        set dummy_x [dict get $column_x dummy]
        rect metal4 [expr {$dummy_x + 1.6}] [expr {$unit_y - 1.0}] [expr {$dummy_x + 3.1}] [expr {$unit_y + 1.0}]
        set tie [expr {$b3_ring_right - 0.6}]
        set ring_top [expr {$row_y + 2.5 + 0.70}]
        ring_tie [expr {$tie - 0.3}] [expr {$tie + 0.3}] $ring_top [expr {$ring_top + 0.17}]
        rect metal1 [expr {$tie - 0.36}] [expr {$ring_top - 0.1}] [expr {$tie + 0.36}] 18.9
        rect via1 [expr {$tie - 0.25}] 18.3 [expr {$tie + 0.25}] 18.8
        rect metal2 [expr {$tie - 0.4}] 18.1 [expr {$dummy_x + 2.7}] 18.9
        rect via2 [expr {$dummy_x + 2.1}] 18.3 [expr {$dummy_x + 2.5}] 18.7

        # C2 from bottom0 to VSS
        place c2 sky130_fd_pr__cap_mim_m3_1 $c2_x $c2_y w 5 l 9.5
        rect metal4 1.0 [expr {$c2_y + 4.0}] 4.0 17.65
        rect metal4 1.0 16.85 9.6 17.65
        rect via3 8.8 17.05 9.4 17.45
        rect via2 5.4 9.1 5.8 9.5
        rect metal2 5.3 9.0 5.9 9.6
        rect via1 5.47 9.1 5.73 9.5
        rect metal1 5.44 0.25 5.76 9.6
        rect via1 5.47 0.37 5.73 0.63

        # Control lines and ports
        foreach {name bottom} $lines {
            rect metal2 0 $bottom [expr {$right - 0.2}] [expr {$bottom + 1.0}]
            pin $name metal2 0 $bottom 1.2 [expr {$bottom + 1.0}]
        }
        pin T metal4 [expr {$right - 3.0}] [lindex $strap 0] $right [lindex $strap 1]

        save cap_bank
        writeall force {*}[cellname list children cap_bank]
    }
}
