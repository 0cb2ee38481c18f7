# Drawing steps shared by the leaf cells

namespace eval ::leaf {
    namespace export um ux uy rect pin place_centred place_at_origin

    # Offset from a cell's drawing frame to its lower-left corner, in um
    variable shift_x 0.0
    variable shift_y 0.0
}

# Set the offset of the cell being drawn
proc ::leaf::frame {x y} {
    variable shift_x
    variable shift_y
    set shift_x $x
    set shift_y $y
}

# Convert microns to internal units
proc ::leaf::um {value} {
    return [expr {round($value * 200)}]
}

proc ::leaf::ux {x} {
    variable shift_x
    return [um [expr {$x + $shift_x}]]
}

proc ::leaf::uy {y} {
    variable shift_y
    return [um [expr {$y + $shift_y}]]
}

# Paint one rectangle
proc ::leaf::rect {layer x1 y1 x2 y2} {
    box values [ux [expr {min($x1, $x2)}]] [uy [expr {min($y1, $y2)}]] \
        [ux [expr {max($x1, $x2)}]] [uy [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint and label one port
proc ::leaf::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device with its centre at (x, y)
proc ::leaf::place_centred {instance device x y args} {
    box values [ux $x] [uy $y] [ux $x] [uy $y]
    magic::gencell sky130::$device $instance {*}$args
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [expr {[ux $x] - ($x2 - $x1) / 2}] [expr {[uy $y] - ($y2 - $y1) / 2}]
    select clear
}

# Place a generated device with its own origin at (x, y), and return its fixed box in um
proc ::leaf::place_at_origin {instance device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    set definition [instance list celldef $instance]
    set fixed [cellname property $definition FIXED_BBOX]
    lassign $fixed llx lly
    select cell $instance
    lassign [box values] left bottom
    move to [expr {$left + [ux $x] + $llx}] [expr {$bottom + [uy $y] + $lly}]
    select clear
    return [lmap value $fixed {expr {$value / 200.0}}]
}
