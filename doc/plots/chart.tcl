# Datasheet charts

namespace eval chart {
    variable font "DejaVu Sans"
    variable ink #222222
    variable grid #e2e2e2
}

# Escape text for SVG
proc chart::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Start a chart
proc chart::begin {width height} {
    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">\n"
    append svg "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    return $svg
}

# Add text at a point
#
# ImageMagick's own SVG renderer turns rotated text the wrong way, so every
# label stays horizontal. It also needs a font family on every text.
proc chart::text {svgName x y text args} {
    upvar 1 $svgName svg
    variable font
    variable ink
    set options [dict merge [dict create -size 12 -anchor start -colour $ink -weight normal] $args]
    append svg [format "<text x=\"%.1f\" y=\"%.1f\" font-family=\"%s\" font-size=\"%s\" font-weight=\"%s\" text-anchor=\"%s\" fill=\"%s\">%s</text>\n" \
                    $x $y $font [dict get $options -size] [dict get $options -weight] \
                    [dict get $options -anchor] [dict get $options -colour] [chart::escape $text]]
}

# Add a line between two points
#
# Every stroke names its own opacity, because ImageMagick's renderer starts
# from a stroke opacity of zero and draws no stroke without it.
proc chart::line {svgName x1 y1 x2 y2 colour {width 1} {dash ""}} {
    upvar 1 $svgName svg
    append svg [format "<line x1=\"%.1f\" y1=\"%.1f\" x2=\"%.1f\" y2=\"%.1f\" stroke=\"%s\" stroke-width=\"%s\" stroke-opacity=\"1\"%s/>\n" \
                    $x1 $y1 $x2 $y2 $colour $width [chart::dash_attribute $dash]]
}

proc chart::dash_attribute {dash} {
    if {$dash eq ""} {
        return ""
    }
    return " stroke-dasharray=\"$dash\""
}

# Ticks at a round step that cover a range
proc chart::ticks {low high {count 6}} {
    if {$high <= $low} {
        error "empty axis range $low to $high"
    }
    set raw [expr {($high - $low) / double($count)}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $decade}]
        if {$step >= $raw} {
            break
        }
    }
    set first [expr {int(floor($low / $step + 1e-9))}]
    set last [expr {int(ceil($high / $step - 1e-9))}]
    set values {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend values [expr {$index * $step}]
    }
    return $values
}

# Label format for evenly spaced ticks
proc chart::tick_format {ticks} {
    if {[llength $ticks] < 2} {
        return %g
    }
    set step [expr {abs([lindex $ticks 1] - [lindex $ticks 0])}]
    for {set decimals 0} {$decimals < 6} {incr decimals} {
        set scaled [expr {$step * 10 ** $decimals}]
        if {abs($scaled - round($scaled)) < 1e-6} {
            break
        }
    }
    return %.${decimals}f
}

# Map a value to a pixel of a frame
proc chart::x {frame value} {
    dict with frame {}
    return [expr {$left + double($value - $xLow) / ($xHigh - $xLow) * ($right - $left)}]
}

proc chart::y {frame value} {
    dict with frame {}
    return [expr {$bottom - double($value - $yLow) / ($yHigh - $yLow) * ($bottom - $top)}]
}

# Draw a framed panel with its grid, ticks and labels, and return its frame
#
# Each axis is a dict of ticks (labelled, with grid lines), an optional minor
# list, an optional format and a label. The axis spans its first to last tick.
# The y label is placed above the axis.
proc chart::axes {svgName box xAxis yAxis {title ""}} {
    upvar 1 $svgName svg
    variable ink
    variable grid
    lassign $box left top right bottom
    set xTicks [dict get $xAxis ticks]
    set yTicks [dict get $yAxis ticks]
    set frame [dict create left $left top $top right $right bottom $bottom \
                   xLow [lindex $xTicks 0] xHigh [lindex $xTicks end] \
                   yLow [lindex $yTicks 0] yHigh [lindex $yTicks end]]

    # Draw the grid on whole pixels to keep every line equally faint
    foreach value $xTicks {
        set x [expr {round([chart::x $frame $value])}]
        chart::line svg $x $top $x $bottom $grid
    }
    foreach value $yTicks {
        set y [expr {round([chart::y $frame $value])}]
        chart::line svg $left $y $right $y $grid
    }

    # Draw minor ticks
    if {[dict exists $xAxis minor]} {
        foreach value [dict get $xAxis minor] {
            set x [chart::x $frame $value]
            chart::line svg $x $bottom $x [expr {$bottom + 3}] $ink
        }
    }

    # Label the ticks
    set format [chart::axis_format $xAxis]
    foreach value $xTicks {
        set x [chart::x $frame $value]
        chart::line svg $x $bottom $x [expr {$bottom + 5}] $ink
        chart::text svg $x [expr {$bottom + 18}] [format $format $value] -anchor middle -size 11
    }
    set format [chart::axis_format $yAxis]
    foreach value $yTicks {
        set y [chart::y $frame $value]
        chart::line svg [expr {$left - 5}] $y $left $y $ink
        chart::text svg [expr {$left - 8}] [expr {$y + 4}] [format $format $value] -anchor end -size 11
    }

    # Draw the frame
    append svg [format "<rect x=\"%.1f\" y=\"%.1f\" width=\"%.1f\" height=\"%.1f\" fill=\"none\" stroke=\"%s\" stroke-width=\"1\" stroke-opacity=\"1\"/>\n" \
                    $left $top [expr {$right - $left}] [expr {$bottom - $top}] $ink]

    # Add the axis labels and the panel title
    if {[dict exists $xAxis label]} {
        chart::text svg [expr {($left + $right) / 2.0}] [expr {$bottom + 38}] [dict get $xAxis label] -anchor middle
    }
    if {[dict exists $yAxis label]} {
        chart::text svg [expr {$left - 60}] [expr {$top - 10}] [dict get $yAxis label]
    }
    if {$title ne ""} {
        chart::text svg [expr {($left + $right) / 2.0}] [expr {$top - 10}] $title -anchor middle -weight bold
    }
    return $frame
}

proc chart::axis_format {axis} {
    if {[dict exists $axis format]} {
        return [dict get $axis format]
    }
    return [chart::tick_format [dict get $axis ticks]]
}

# Draw a series as a polyline through x y pairs
proc chart::polyline {svgName frame points colour {dash ""} {width 1.8}} {
    upvar 1 $svgName svg
    set pixels {}
    foreach {x y} $points {
        lappend pixels [format %.1f,%.1f [chart::x $frame $x] [chart::y $frame $y]]
    }
    append svg [format "<polyline points=\"%s\" fill=\"none\" stroke=\"%s\" stroke-width=\"%s\" stroke-opacity=\"1\" stroke-linejoin=\"round\"%s/>\n" \
                    [join $pixels] $colour $width [chart::dash_attribute $dash]]
}

# Draw one marker centred on a pixel
proc chart::marker {svgName x y shape colour} {
    upvar 1 $svgName svg
    switch -- $shape {
        circle {
            append svg [format "<circle cx=\"%.1f\" cy=\"%.1f\" r=\"3\" fill=\"%s\"/>\n" $x $y $colour]
        }
        square {
            append svg [format "<rect x=\"%.1f\" y=\"%.1f\" width=\"5.6\" height=\"5.6\" fill=\"%s\"/>\n" \
                            [expr {$x - 2.8}] [expr {$y - 2.8}] $colour]
        }
        triangle {
            append svg [format "<polygon points=\"%.1f,%.1f %.1f,%.1f %.1f,%.1f\" fill=\"%s\"/>\n" \
                            [expr {$x - 3.5}] [expr {$y + 3}] $x [expr {$y - 3.5}] [expr {$x + 3.5}] [expr {$y + 3}] $colour]
        }
        default {
            error "no marker shape $shape"
        }
    }
}

# Draw a series as markers at x y pairs
proc chart::markers {svgName frame points shape colour} {
    upvar 1 $svgName svg
    foreach {x y} $points {
        chart::marker svg [chart::x $frame $x] [chart::y $frame $y] $shape $colour
    }
}

# Draw a horizontal limit line with its label above it at one end
proc chart::limit {svgName frame value label {side right} {colour #c0392b}} {
    upvar 1 $svgName svg
    dict with frame {}
    set y [chart::y $frame $value]
    chart::line svg $left $y $right $y $colour 1.2 "7,4"
    if {$side eq "left"} {
        chart::text svg [expr {$left + 5}] [expr {$y - 4}] $label -size 10 -colour $colour
    } else {
        chart::text svg [expr {$right - 5}] [expr {$y - 4}] $label -size 10 -colour $colour -anchor end
    }
}

# Draw a one-row legend
#
# Each entry is a dict of label, colour and either dash (a line sample,
# solid when empty) or shape (a marker). Label widths are estimated at
# 0.6 em a character, which suits DejaVu Sans.
proc chart::legend {svgName x y entries {size 11}} {
    upvar 1 $svgName svg
    foreach entry $entries {
        set colour [dict get $entry colour]
        if {[dict exists $entry shape]} {
            chart::marker svg [expr {$x + 15}] [expr {$y - 4}] [dict get $entry shape] $colour
        } else {
            set dash [expr {[dict exists $entry dash] ? [dict get $entry dash] : ""}]
            chart::line svg $x [expr {$y - 4}] [expr {$x + 30}] [expr {$y - 4}] $colour 2 $dash
        }
        set label [dict get $entry label]
        chart::text svg [expr {$x + 36}] $y $label -size $size
        set x [expr {$x + 36 + 0.6 * $size * [string length $label] + 16}]
    }
    return $x
}

# Close the chart and convert it to PNG
proc chart::write {svg pngPath} {
    set converter [lindex [auto_execok magick] 0]
    if {$converter eq ""} {
        error "ImageMagick's magick is not installed (Debian package imagemagick)"
    }
    append svg "</svg>\n"
    set channel [file tempfile svgPath /tmp/chart.svg]
    puts -nonewline $channel $svg
    close $channel
    file mkdir [file dirname $pngPath]
    file delete -force $pngPath

    # Convert to a 256-colour palette without dithering
    # A plain PNG8 conversion quantizes the faint grid into the white background.
    set failed [catch {exec $converter $svgPath +dither -colors 256 PNG8:$pngPath 2>@1} message]
    file delete -force $svgPath
    if {$failed} {
        error "conversion to $pngPath failed: $message"
    }
    if {![file exists $pngPath] || [file size $pngPath] == 0} {
        error "ImageMagick wrote no $pngPath"
    }
    return [file size $pngPath]
}

# Path of a run folder as the chart names it, relative to the repository when inside it
proc chart::run_name {folder root} {
    set folder [file normalize $folder]
    set root [file normalize $root]
    if {[string first $root/ $folder] == 0} {
        return [string range $folder [string length $root/] end]
    }
    return $folder
}

# Run folder and output folder of a chart script, from its arguments
proc chart::folders {script arguments root} {
    if {[llength $arguments] > 2} {
        error "usage: tclsh doc/plots/$script ?RUN? ?OUTPUT_FOLDER?"
    }
    set run [file join $root build signoff lowtrio spec]
    set output [file join $root doc]
    if {[llength $arguments] >= 1} {
        set run [lindex $arguments 0]
    }
    if {[llength $arguments] == 2} {
        set output [lindex $arguments 1]
    }
    return [list $run $output]
}

# Run a chart script's main procedure, and exit 1 with its message on an error
proc chart::run_script {name main arguments} {
    if {[catch {$main $arguments} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# Name the run in the bottom right corner and write the PNG
proc chart::finish {svgName width height label pngPath} {
    upvar 1 $svgName svg
    chart::text svg [expr {$width - 20}] [expr {$height - 14}] $label -anchor end -size 10 -colour #666666
    return [chart::write $svg $pngPath]
}
