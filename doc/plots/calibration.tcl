# Calibration error chart

source [file join [file dirname [file normalize [info script]]] chart.tcl]

namespace eval calibration_chart {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {
        tt          "tt (1.80 V, 27 C)"            #0072b2 circle
        ss_1v62_m20 "ss_1v62_m20 (1.62 V, -20 C)"  #d55e00 square
        ff_1v98_85  "ff_1v98_85 (1.98 V, 85 C)"    #009e73 triangle
    }
    variable lowGhz 3.40
    variable highGhz 4.99
    variable limitPct 1.0
}

# Read the calibrated channels of one model testbench log
#
# Returns {ghz mode code fail final_ghz error_pct} for every channel line,
# sorted by target frequency. A target can appear twice, once on the grid
# and once as a listed channel, and both lines are kept.
proc calibration_chart::parse {text source} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set channels {}
    set ended 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[string trim $line] eq "model_tb: end"} {
            set ended 1
            continue
        }
        if {[lindex $fields 0] ne "channel"} {
            continue
        }
        if {[llength $fields] == 3 && [lindex $fields 2] eq "unfinished"} {
            error "$source, line $lineNumber: the calibration at [lindex $fields 1] GHz did not finish"
        }
        lassign $fields -> ghz mode code fail final error
        if {[llength $fields] != 7
            || ![regexp $number $ghz] || ![regexp $number $final] || ![regexp $number $error]
            || $mode ni {1 2 3} || ![string is digit -strict $code] || [scan $code %d] > 15 || $fail ni {0 1}} {
            error "$source, line $lineNumber: garbled channel line '$line'"
        }
        lappend channels [list [expr {double($ghz)}] $mode [scan $code %d] $fail \
                              [expr {double($final)}] [expr {double($error)}]]
    }
    if {!$ended} {
        error "$source has no 'model_tb: end' line, so the testbench did not finish"
    }
    if {[llength $channels] == 0} {
        error "$source holds no channel line"
    }
    return [lsort -real -index 0 $channels]
}

# Read the model testbench log of one corner of a run
proc calibration_chart::read_corner {run corner} {
    set path [file join $run model $corner model_tb.log]
    if {![file readable $path]} {
        error "no model testbench log for corner $corner ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [calibration_chart::parse $text $path]
}

# Check that every corner calibrated the same targets across the whole range
proc calibration_chart::check_targets {results} {
    variable lowGhz
    variable highGhz
    set reference ""
    dict for {corner channels} $results {
        set targets {}
        foreach channel $channels {
            lappend targets [format %.6f [lindex $channel 0]]
        }
        set low [lindex $targets 0]
        set high [lindex $targets end]
        if {$low > $lowGhz + 1e-6 || $high < $highGhz - 1e-6} {
            error "the channels at $corner span $low to $high GHz, not $lowGhz to $highGhz"
        }
        if {$reference eq ""} {
            set reference $corner
            set referenceTargets $targets
            continue
        }

        # Name the first target that one sorted list holds and the other lacks
        foreach target $targets other $referenceTargets {
            if {$target eq $other} {
                continue
            }
            if {$target eq "" || ($other ne "" && $other < $target)} {
                error "$corner lacks the channel at $other GHz that $reference holds"
            }
            error "$corner holds a channel at $target GHz that $reference lacks"
        }
    }
}

# Draw every corner as markers, with the limit lines
proc calibration_chart::draw {results runName pngPath} {
    variable corners
    variable lowGhz
    variable highGhz
    variable limitPct

    # Cover the data and the limits with some room above and below
    set errors [list [expr {-1.25 * $limitPct}] [expr {1.25 * $limitPct}]]
    dict for {corner channels} $results {
        foreach channel $channels {
            lappend errors [lindex $channel 5]
        }
    }
    set xAxis [dict create ticks [chart::ticks $lowGhz $highGhz 8] label "Target frequency (GHz)"]
    set yAxis [dict create ticks [chart::ticks [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors] 6] \
                   label "Residual error (%)"]

    # Add the title and legend
    set width 900
    set height 560
    set svg [chart::begin $width $height]
    chart::text svg 20 28 "Residual frequency error after calibration, before fine tuning" -size 16 -weight bold
    set entries {}
    foreach {corner label colour shape} $corners {
        lappend entries [dict create label $label colour $colour shape $shape]
    }
    lappend entries [dict create label "limit, +1% and -1%" colour #c0392b dash "7,4"]
    chart::legend svg 20 56 $entries

    # Draw the panel
    set frame [chart::axes svg {80 100 880 480} $xAxis $yAxis]
    chart::limit svg $frame $limitPct "+1%"
    chart::limit svg $frame [expr {-$limitPct}] "-1%"
    foreach {corner label colour shape} $corners {
        set points {}
        foreach channel [dict get $results $corner] {
            lappend points [lindex $channel 0] [lindex $channel 5]
        }
        chart::markers svg $frame $points $shape $colour
    }

    return [chart::finish svg $width $height "$runName, model with the FSM RTL" $pngPath]
}

proc calibration_chart::main {arguments} {
    variable root
    variable corners
    lassign [chart::folders calibration.tcl $arguments $root] run output

    # Read every corner
    set results [dict create]
    foreach {corner label colour shape} $corners {
        set channels [calibration_chart::read_corner $run $corner]
        set worst 0.0
        set flagged 0
        foreach channel $channels {
            set worst [expr {max($worst, abs([lindex $channel 5]))}]
            incr flagged [lindex $channel 3]
        }
        dict set results $corner $channels
        puts [format "calibration: read %d channels at %s from %s, worst %.3f%%, %d with FAIL set" \
                  [llength $channels] $corner [file join $run model $corner model_tb.log] $worst $flagged]
    }
    calibration_chart::check_targets $results

    # Draw the chart
    set pngPath [file join $output calibration.png]
    set size [calibration_chart::draw $results [chart::run_name $run $root] $pngPath]
    puts "calibration: wrote $pngPath ($size bytes)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    chart::run_script calibration calibration_chart::main $argv
}
