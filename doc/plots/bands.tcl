# Band chart

source [file join [file dirname [file normalize [info script]]] chart.tcl]

namespace eval bands_chart {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {
        tt          "tt (1.80 V, 27 C)"
        ss_1v62_m20 "ss_1v62_m20 (1.62 V, -20 C)"
        ff_1v98_85  "ff_1v98_85 (1.98 V, 85 C)"
    }
    variable modes {
        even "even (low)"            #0072b2
        exp  "expansion (middle)"    #e69f00
        odd  "odd (high)"            #009e73
    }
    variable tunes {
        low  "VTUNE 0.2 V"           "6,4"
        mid  "VTUNE VDD/2"           ""
        high "VTUNE VDD - 0.2 V"     "2,3"
    }
    variable codes 16
}

# Read the frequency table of one bands log
#
# Returns a dict of mode, then tune level, then a list of GHz by code 0 to 15.
# Every other line of the log is skipped, but a band line with a bad value
# fails, and so does any table entry left without a line.
proc bands_chart::parse {text source} {
    variable modes
    variable tunes
    variable codes
    set found [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![regexp {^\s*(even|exp|odd)_code([0-9]+)_(low|mid|high)_ghz\s*=(.*)$} $line -> mode code tune value]} {
            continue
        }
        set value [string trim $value]
        set code [scan $code %d]
        if {$code >= $codes} {
            error "$source, line $lineNumber: no code $code in a 4-bit bank"
        }
        if {![regexp $number $value] || $value <= 0} {
            error "$source, line $lineNumber: '$value' is not a frequency in GHz"
        }
        set key [list $mode $tune $code]
        if {[dict exists $found $key] && [dict get $found $key] != $value} {
            error "$source, line $lineNumber: ${mode}_code${code}_${tune}_ghz is given twice, [dict get $found $key] and $value"
        }
        dict set found $key $value
    }

    # Collect the table and name what is missing
    set table [dict create]
    set missing {}
    foreach {mode label colour} $modes {
        foreach {tune label dash} $tunes {
            set row {}
            for {set code 0} {$code < $codes} {incr code} {
                set key [list $mode $tune $code]
                if {[dict exists $found $key]} {
                    lappend row [dict get $found $key]
                } else {
                    lappend missing ${mode}_code${code}_${tune}_ghz
                }
            }
            dict set table $mode $tune $row
        }
    }
    if {[llength $missing] > 0} {
        set expected [expr {[llength $modes] / 3 * [llength $tunes] / 3 * $codes}]
        error "$source lacks [llength $missing] of $expected band lines, the first being [lindex $missing 0]"
    }
    return $table
}

# Read the bands log of one corner of a run
proc bands_chart::read_corner {run corner} {
    set path [file join $run bands $corner command.log]
    if {![file readable $path]} {
        error "no bands log for corner $corner ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [bands_chart::parse $text $path]
}

# Draw one panel a corner, mode by colour and tune level by line style
proc bands_chart::draw {tables runName pngPath} {
    variable corners
    variable modes
    variable tunes
    variable codes

    # Cover the data and both band edges on one frequency axis
    set all {3.40 4.99}
    dict for {corner table} $tables {
        dict for {mode rows} $table {
            dict for {tune row} $rows {
                lappend all {*}$row
            }
        }
    }
    set yTicks [chart::ticks [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] 5]
    set codeList {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend codeList $code
    }
    set xAxis [dict create ticks {0 5 10 15} minor $codeList format %d label "CODE"]

    # Add the title and legend
    set width 900
    set height 560
    set svg [chart::begin $width $height]
    chart::text svg 20 28 "Lowtrio frequency against bank code, every mode and tune level" -size 16 -weight bold
    set entries {}
    foreach {mode label colour} $modes {
        lappend entries [dict create label $label colour $colour]
    }
    foreach {tune label dash} $tunes {
        lappend entries [dict create label $label colour #555555 dash $dash]
    }
    chart::legend svg 20 56 $entries

    # Draw the panels
    set left 80
    set gap 30
    set panelWidth [expr {($width - $left - 20 - 2 * $gap) / 3.0}]
    set index 0
    foreach {corner title} $corners {
        set panelLeft [expr {$left + $index * ($panelWidth + $gap)}]
        set box [list $panelLeft 100 [expr {$panelLeft + $panelWidth}] 480]
        set yAxis [dict create ticks $yTicks]
        if {$index == 0} {
            dict set yAxis label "Frequency (GHz)"
        }
        set frame [chart::axes svg $box $xAxis $yAxis $title]
        chart::limit svg $frame 3.40 "3.40 GHz" left
        chart::limit svg $frame 4.99 "4.99 GHz" right
        foreach {mode label colour} $modes {
            foreach {tune label dash} $tunes {
                set points {}
                foreach code $codeList value [dict get $tables $corner $mode $tune] {
                    lappend points $code $value
                }
                chart::polyline svg $frame $points $colour $dash
            }
        }
        incr index
    }

    return [chart::finish svg $width $height "$runName, extracted core, transistors" $pngPath]
}

proc bands_chart::main {arguments} {
    variable root
    variable corners
    lassign [chart::folders bands.tcl $arguments $root] run output

    # Read every corner
    set tables [dict create]
    foreach {corner title} $corners {
        set table [bands_chart::read_corner $run $corner]
        set count 0
        dict for {mode rows} $table {
            dict for {tune row} $rows {
                incr count [llength $row]
            }
        }
        dict set tables $corner $table
        puts "bands: read $count frequencies at $corner from [file join $run bands $corner command.log]"
    }

    # Draw the chart
    set pngPath [file join $output bands.png]
    set size [bands_chart::draw $tables [chart::run_name $run $root] $pngPath]
    puts "bands: wrote $pngPath ($size bytes)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    chart::run_script bands bands_chart::main $argv
}
