# Lowtrio core layout

set here [file dirname [file normalize [info script]]]
foreach cell {negm_pair mode_switch cap_bank varactor} {
    source [file join $here $cell.tcl]
}

namespace eval core_layout {
    # Tank nodes sit in the quadrants around M: A1 top left, A2 top right,
    # B1 bottom left, B2 bottom right. Each tank node owns two metal5 bars
    # that meet at its corner of the centre square, at (+-centre, +-centre).
    variable centre 18.0
    variable barWidth 3.0

    # Strip between the centre square and a pair, for the pair's own lines
    variable strip 5.0
    variable pairGap 2.0
    variable columnGap 2.5

    # Control ring: one metal3 loop for each net, outside every cell
    variable ringNets {VSS VDD CM EN_OUTER EN_INNER SW_EVEN SW_EXP SW_ODD
        CODE0 CODE1 CODE2 CODE3 VTUNE}
    variable ringPitch 1.8
    variable ringWidth 0.8
    variable ringMargin 4.0

    # Nodes of each quarter: its left tank node, its right one, and its corner
    variable quarters {
        0   A1 A2 A1 EN_OUTER SW_EXP xpair_a xexp_a xbank_a1 xvar_a1
        90  B1 A1 B1 EN_INNER SW_ODD xpair_1 xodd_1 xbank_b1 xvar_b1
        180 B2 B1 B2 EN_OUTER SW_EXP xpair_b xexp_b xbank_b2 xvar_b2
        270 A2 B2 A2 EN_INNER SW_ODD xpair_2 xodd_2 xbank_a2 xvar_a2
    }
}

# Internal units of a length in microns
proc core_layout::units {value} {
    return [expr {round($value * 200)}]
}

# Rotate a point by a multiple of 90 degrees counter-clockwise about M
proc core_layout::turn {angle x y} {
    switch -- $angle {
        0 {return [list $x $y]}
        90 {return [list [expr {-$y}] $x]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list $y [expr {-$x}]]}
        default {error "no turn of $angle degrees"}
    }
}

# Rotate a rectangle and sort its corners
proc core_layout::turn_rect {angle x1 y1 x2 y2} {
    lassign [turn $angle $x1 $y1] ax ay
    lassign [turn $angle $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Paint a rectangle given in the frame of a quarter
proc core_layout::rect {angle layer x1 y1 x2 y2} {
    lassign [turn_rect $angle $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

# Paint a via square with its landing pads on both metals
proc core_layout::via {angle cut x y {size 0.8}} {
    set layers [dict get {via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $cut]
    set half [expr {$size / 2.0}]
    set pad [expr {$half + ($cut eq "via4" ? 0.35 : 0.2)}]
    foreach layer $layers {
        rect $angle $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $angle $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Microns of a length in internal units, on the 5 nm grid
proc core_layout::microns {value} {
    return [expr {$value / 200.0}]
}

# Size and port rectangles of a leaf cell, in microns from its lower-left corner
proc core_layout::leaf {cell} {
    variable leaves
    if {[info exists leaves($cell)]} {
        return $leaves($cell)
    }
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ports [dict create]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] px1 py1 px2 py2
        dict set ports $name [list [microns [expr {$px1 - $x1}]] [microns [expr {$py1 - $y1}]] \
            [microns [expr {$px2 - $x1}]] [microns [expr {$py2 - $y1}]]]
        if {[port $index next] == $index} {
            break
        }
    }
    set leaves($cell) [list [microns [expr {$x2 - $x1}]] [microns [expr {$y2 - $y1}]] $ports]
    return $leaves($cell)
}

# Orient a point of a leaf cell by Magic's own steps, each about the lower-left corner
proc core_layout::orient {steps width height x y} {
    foreach step $steps {
        switch -- $step {
            sideways {set x [expr {$width - $x}]}
            upsidedown {set y [expr {$height - $y}]}
            clockwise {
                lassign [list $y [expr {$width - $x}]] x y
                lassign [list $height $width] width height
            }
            default {error "no orientation step $step"}
        }
    }
    return [list $width $height $x $y]
}

# Place a leaf cell in a quarter and return its ports in the top cell
#
# The cell is oriented by steps in the quarter's own frame, with its
# lower-left corner at (x, y) there, and then the whole quarter is turned.
proc core_layout::place {angle cell instance steps x y} {
    lassign [leaf $cell] width height ports
    set turns [dict get {0 {} 90 {clockwise clockwise clockwise} 180 {clockwise clockwise} 270 {clockwise}} $angle]
    set allSteps [concat $steps $turns]

    # Lower-left corner after the quarter's turn
    lassign [orient $steps $width $height 0 0] placedWidth placedHeight
    lassign [turn_rect $angle $x $y [expr {$x + $placedWidth}] [expr {$y + $placedHeight}]] left bottom

    load lowtrio_core
    box values [units $left] [units $bottom] [units $left] [units $bottom]
    getcell $cell
    identify $instance
    foreach step $allSteps {
        switch -- $step {
            sideways {sideways}
            upsidedown {upsidedown}
            clockwise {clockwise 90}
        }
    }
    move to [units $left] [units $bottom]
    select clear

    # Ports in the top cell
    set placed [dict create]
    dict for {name rectangle} $ports {
        lassign $rectangle px1 py1 px2 py2
        lassign [orient $allSteps $width $height $px1 $py1] - - ax ay
        lassign [orient $allSteps $width $height $px2 $py2] - - bx by
        dict set placed $name [list [expr {$left + min($ax, $bx)}] [expr {$bottom + min($ay, $by)}] \
            [expr {$left + max($ax, $bx)}] [expr {$bottom + max($ay, $by)}]]
    }
    return $placed
}

# Port rectangle turned back into a quarter's own frame
proc core_layout::local {angle rectangle} {
    set back [expr {(360 - $angle) % 360}]
    return [turn_rect $back {*}$rectangle]
}

# Label a port on a rectangle of the top cell
proc core_layout::port_label {name layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
    port make
}

# Ring track of a net, as its distance from M
proc core_layout::track {net} {
    variable ringNets
    variable ringPitch
    variable ringMargin
    variable outer
    set index [lsearch -exact $ringNets $net]
    if {$index < 0} {
        error "no ring track for $net"
    }
    return [expr {$outer + $ringMargin + $index * $ringPitch}]
}

# Run a metal2 line from a port to its net's ring track, in a quarter's frame
#
# The line leaves the port straight toward the quarter's outer edge (up) or
# its left edge, crosses the inner tracks on metal2, and meets its own
# track through a via2.
proc core_layout::to_ring {angle net x y direction} {
    variable ringWidth
    set half [expr {$ringWidth / 2.0}]
    set end [track $net]
    if {$direction eq "up"} {
        rect $angle metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
        via $angle via2 $x $end
    } else {
        rect $angle metal2 [expr {-$end}] [expr {$y - $half}] $x [expr {$y + $half}]
        via $angle via2 [expr {-$end}] $y
    }
}

# Run a tank stub on metal4 from a port to a metal5 bar at x, with its via4
proc core_layout::to_bar {angle rectangle x} {
    variable barWidth
    lassign $rectangle x1 y1 x2 y2
    set half [expr {$barWidth / 2.0}]
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $angle metal4 [expr {min($x1, $x - $half)}] [expr {$middle - $half}] [expr {max($x2, $x + $half)}] [expr {$middle + $half}]
    rect $angle metal5 [expr {$x - $half}] [expr {$middle - $half}] [expr {$x + $half}] [expr {$middle + $half}]
    rect $angle via4 [expr {$x - $half + 0.4}] [expr {$middle - $half + 0.4}] [expr {$x + $half - 0.4}] [expr {$middle + $half - 0.4}]
}

# Centre of a port rectangle along x or y
proc core_layout::middle {rectangle axis} {
    lassign $rectangle x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# Draw one quarter: a pair and its mode switch between two tank nodes, the
# corner node's bank quarter and varactor, its two bars and the pair's lines
proc core_layout::quarter {angle left right corner enable gate pairName switchName bankName varactorName} {
    variable centre
    variable barWidth
    variable strip
    variable pairGap
    variable columnGap
    variable outer
    variable barEnd
    variable ringWidth
    set half [expr {$barWidth / 2.0}]
    set line [expr {$ringWidth / 2.0}]

    # Pair, pins toward the centre square
    lassign [leaf negm_pair] pairWidth pairHeight
    set pairBottom [expr {$centre + $strip}]
    set pair [place $angle negm_pair $pairName {} [expr {-$pairWidth / 2.0}] $pairBottom]

    # Mode switch above it, tip down and pins toward the ring
    lassign [leaf mode_switch] switchWidth switchHeight
    set switchBottom [expr {$pairBottom + $pairHeight + $pairGap}]
    set switch [place $angle mode_switch $switchName upsidedown [expr {-$switchWidth / 2.0}] $switchBottom]

    # Tank stubs to the bars
    to_bar $angle [local $angle [dict get $pair DP]] [expr {-$centre}]
    to_bar $angle [local $angle [dict get $pair DN]] $centre
    to_bar $angle [local $angle [dict get $switch A]] [expr {-$centre}]
    to_bar $angle [local $angle [dict get $switch B]] $centre

    # Varactor and bank quarter in the corner, T toward the vertical bar
    lassign [leaf cap_bank] bankWidth bankHeight
    lassign [leaf varactor] varactorWidth varactorHeight
    set columnRight [expr {-$centre - $half - $columnGap}]
    set columnBottom [expr {$centre + $half + $columnGap}]
    set varactor [place $angle varactor $varactorName {} [expr {$columnRight - $varactorWidth}] $columnBottom]
    set bank [place $angle cap_bank $bankName {} [expr {$columnRight - $bankWidth}] \
        [expr {$columnBottom + $varactorHeight + $columnGap}]]
    to_bar $angle [local $angle [dict get $bank T]] [expr {-$centre}]
    to_bar $angle [local $angle [dict get $varactor T]] [expr {-$centre}]

    # Corner node's bars, as far as the farthest stub
    set reach $barEnd
    rect $angle metal5 [expr {-$centre - $half}] [expr {$centre - $half}] [expr {-$centre + $half}] $reach
    rect $angle metal5 [expr {-$reach}] [expr {$centre - $half}] [expr {-$centre + $half}] [expr {$centre + $half}]
    set top [expr {$reach - 2.0}]
    port_label $corner metal5 {*}[turn_rect $angle [expr {-$centre - $half}] $top [expr {-$centre + $half}] $reach]

    # Column pins to the ring on the left
    foreach {cell pins} [list $bank {B0 CODE0 B1 CODE1 B2 CODE2 B3 CODE3 VDD VDD VSS VSS} \
                             $varactor {VTUNE VTUNE VDD VDD VSS VSS}] {
        foreach {pin net} $pins {
            set rectangle [local $angle [dict get $cell $pin]]
            to_ring $angle $net [lindex $rectangle 0] [middle $rectangle y] left
        }
    }

    # Switch pins to the ring above
    foreach {pin net} [list G $gate VSS VSS] {
        set rectangle [local $angle [dict get $switch $pin]]
        to_ring $angle $net [middle $rectangle x] [lindex $rectangle 3] up
    }

    # Pair pins into the strip and out through the gaps beside the pair
    set levels [dict create VSS [expr {$centre + 1.0}] $enable [expr {$centre + 4.2}] CM [expr {$centre + 4.2}]]
    set gaps [dict create VSS -12.0 $enable -14.0 CM 14.0]
    foreach {pin net} [list VSS VSS EN $enable CM CM] {
        set rectangle [local $angle [dict get $pair $pin]]
        set x [middle $rectangle x]
        set level [dict get $levels $net]
        set gap [dict get $gaps $net]
        rect $angle metal2 [expr {$x - $line}] $level [expr {$x + $line}] $pairBottom
        via $angle via2 $x $level
        rect $angle metal3 [expr {min($x, $gap)}] [expr {$level - $line}] [expr {max($x, $gap)}] [expr {$level + $line}]
        via $angle via2 $gap $level
        to_ring $angle $net $gap $level up
    }
}

# Draw the even-mode switches in the centre square, with their lines
#
# Both stand with their tips up. Each reaches its own side's upper corner
# directly and the opposite lower corner down the channel between them: A1
# to B2 on metal4 and A2 to B1 on metal5, so the two cross only where they
# turn at the bottom.
proc core_layout::even_switches {} {
    variable centre
    variable barWidth
    variable ringWidth
    set half [expr {$barWidth / 2.0}]
    set line [expr {$ringWidth / 2.0}]
    lassign [leaf mode_switch] switchWidth switchHeight
    set bottom [expr {-$switchHeight / 2.0}]
    set first [place 0 mode_switch xeven_1 {} [expr {-2.85 - $switchWidth}] $bottom]
    set second [place 0 mode_switch xeven_2 sideways 2.85 $bottom]
    set corner [expr {$centre + $half}]

    # Own upper corners through metal5 risers at the bars
    foreach {switch pin sign} [list $first A -1 $second A 1] {
        lassign [dict get $switch $pin] x1 y1 x2 y2
        set bar [expr {$sign * $centre}]
        rect 0 metal4 [expr {min($x1, $bar - $half)}] $y1 [expr {max($x2, $bar + $half)}] $y2
        rect 0 metal5 [expr {$bar - $half}] $y1 [expr {$bar + $half}] $corner
        rect 0 via4 [expr {$bar - $half + 0.4}] [expr {$y1 + 0.4}] [expr {$bar + $half - 0.4}] [expr {$y2 - 0.4}]
    }

    # A1 to B2 on metal4 down the channel
    lassign [dict get $first B] x1 y1 x2 y2
    rect 0 metal4 $x1 $y1 -0.4 $y2
    rect 0 metal4 -2.5 [expr {-$corner}] -0.4 $y2
    rect 0 metal4 -2.5 [expr {-$corner}] $corner [expr {-$centre + $half}]
    rect 0 metal5 [expr {$centre - $half}] [expr {-$corner}] $corner [expr {-$centre + $half}]
    rect 0 via4 [expr {$centre - $half + 0.4}] [expr {-$corner + 0.4}] [expr {$corner - 0.4}] [expr {-$centre + $half - 0.4}]

    # A2 to B1 on metal5 down the channel
    lassign [dict get $second B] x1 y1 x2 y2
    rect 0 metal4 0.4 $y1 $x2 $y2
    rect 0 via4 0.8 [expr {$y1 + 0.4}] 2.5 [expr {$y2 - 0.4}]
    rect 0 metal5 0.4 $y1 2.9 $y2
    rect 0 metal5 0.4 [expr {-$corner}] 2.9 $y2
    rect 0 metal5 [expr {-$corner}] [expr {-$corner}] 2.9 [expr {-$centre + $half}]

    # Gates and VSS into the lower strip, out through a gap to the ring
    set vssLevel [expr {-$centre - 1.0}]
    set gateLevel [expr {-$centre - 2.5}]
    foreach switch [list $first $second] {
        foreach {pin level} [list G $gateLevel VSS $vssLevel] {
            lassign [dict get $switch $pin] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            rect 0 metal2 [expr {$x - $line}] $level [expr {$x + $line}] $y1
            via 0 via2 $x $level
        }
    }
    set gateLeft [expr {[middle [dict get $first G] x]}]
    set gateRight [expr {[middle [dict get $second G] x]}]
    rect 0 metal3 -12.0 [expr {$gateLevel - $line}] $gateRight [expr {$gateLevel + $line}]
    via 0 via2 -12.0 $gateLevel
    to_ring 180 SW_EVEN 12.0 [expr {-$gateLevel}] up
    set vssLeft [expr {[middle [dict get $first VSS] x]}]
    rect 0 metal3 $vssLeft [expr {$vssLevel - $line}] 0.0 [expr {$vssLevel + $line}]
}

# Draw the control ring, one metal3 loop a net, and label each net on it
proc core_layout::ring {} {
    variable ringNets
    variable ringWidth
    set half [expr {$ringWidth / 2.0}]
    foreach net $ringNets {
        set distance [track $net]
        foreach angle {0 90 180 270} {
            rect $angle metal3 [expr {-$distance - $half}] [expr {$distance - $half}] \
                [expr {$distance + $half}] [expr {$distance + $half}]
        }
        set x [expr {-$distance + 2.0 * $ringWidth}]
        port_label $net metal3 [expr {$x - $half}] [expr {$distance - $half}] [expr {$x + $half}] [expr {$distance + $half}]
    }
}

# Draw the whole core
proc core_layout::draw {} {
    variable centre
    variable strip
    variable pairGap
    variable columnGap
    variable barWidth
    variable outer
    variable barEnd
    variable quarters

    draw_negm_pair
    draw_mode_switch
    draw_cap_bank
    draw_varactor
    snap internal
    foreach cell {negm_pair mode_switch cap_bank varactor} {
        leaf $cell
    }
    cellname create lowtrio_core
    load lowtrio_core

    # Outer edge of the cells, and the reach of the bars
    lassign [leaf negm_pair] pairWidth pairHeight
    lassign [leaf mode_switch] switchWidth switchHeight
    lassign [leaf cap_bank] bankWidth bankHeight
    lassign [leaf varactor] varactorWidth varactorHeight
    set middleTop [expr {$centre + $strip + $pairHeight + $pairGap + $switchHeight}]
    set cornerWidth [expr {$centre + $barWidth / 2.0 + $columnGap + max($bankWidth, $varactorWidth)}]
    set outer [expr {max($middleTop, $cornerWidth)}]
    set switchTip [lindex [orient upsidedown $switchWidth $switchHeight 0 [lindex [dict get [lindex [leaf mode_switch] 2] A] 1]] 3]
    set columnTop [expr {$centre + $barWidth / 2.0 + 2.0 * $columnGap + $varactorHeight + $bankHeight}]
    set barEnd [expr {max($middleTop - $switchHeight + $switchTip + $barWidth / 2.0, $columnTop)}]

    foreach {angle left right corner enable gate pairName switchName bankName varactorName} $quarters {
        quarter $angle $left $right $corner $enable $gate $pairName $switchName $bankName $varactorName
    }
    even_switches
    ring

    # Write the layout
    load lowtrio_core
    select top cell
    save lowtrio_core
    gds write lowtrio_core
}

# Draw in the build folder, and exit with a failure status on any error,
# because Magic reports a Tcl error in a script and still exits 0
if {[catch {
    file mkdir build/layout
    cd build/layout
    core_layout::draw
} message]} {
    puts stderr "lowtrio_core: $message"
    exit 1
}
quit -noprompt
