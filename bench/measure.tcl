# Waveform measurements

namespace eval measure {}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_waves {path {minimum 2}} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "waveform file $path has no header of vector names"
    }
    set columns [llength $names]

    # A repeated name, such as the scale that wrdata of every vector writes
    # again, keeps its first column
    set keep {}
    foreach name $names {
        lappend keep [expr {![info exists data($name)]}]
        set data($name) {}
    }
    set lineNumber 1
    while {[gets $channel line] >= 0} {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $channel
            error "waveform file $path, line $lineNumber: [llength $fields] fields, $columns expected"
        }
        foreach name $names value $fields first $keep {
            if {![string is double -strict $value]} {
                close $channel
                error "waveform file $path, line $lineNumber: '$value' is not a number"
            }
            if {$first} {
                lappend data($name) $value
            }
        }
    }
    close $channel
    if {[llength $data([lindex $names 0])] < $minimum} {
        error "waveform file $path holds fewer than $minimum points"
    }
    return [array get data]
}

# Return the samples of one wave that fall in a time window
proc measure::window {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {$stop <= $start} {
        error "window ends at $stop, before its start $start"
    }
    set windowTimes {}
    set windowValues {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend windowTimes $t
            lappend windowValues $v
        }
    }
    return [list $windowTimes $windowValues]
}

# List interpolated times of rising crossings through a level
proc measure::rising_crossings {times values {level 0.0}} {
    set crossings {}
    set previousTime [lindex $times 0]
    set previousValue [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set value [expr {$v - $level}]
        if {$previousValue < 0.0 && $value >= 0.0} {
            set fraction [expr {-$previousValue / ($value - $previousValue)}]
            lappend crossings [expr {$previousTime + $fraction * ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $value
    }
    return $crossings
}

# Mean frequency from rising zero crossings inside a window
proc measure::frequency {times values start stop {level 0.0}} {
    lassign [measure::window $times $values $start $stop] windowTimes windowValues
    set crossings [measure::rising_crossings $windowTimes $windowValues $level]
    set count [llength $crossings]
    if {$count < 3} {
        error "only $count rising crossings between $start and $stop s"
    }
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    return [expr {($count - 1) / $span}]
}

# Mean of one wave over a window
proc measure::mean {times values start stop} {
    lassign [measure::window $times $values $start $stop] windowTimes windowValues
    if {[llength $windowValues] == 0} {
        error "no samples between $start and $stop s"
    }
    set total 0.0
    foreach value $windowValues {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $windowValues]}]
}

# Time-weighted mean over whole carrier periods inside a window
#
# The window is cut to its first and last rising crossings of the carrier,
# so that a ripple at the carrier averages out, and the samples, whose
# steps differ in length, are weighted by time (trapezoids).
proc measure::period_mean {times values carrier start stop} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $carrier]} {
        error "time, value and carrier lists differ in length"
    }
    lassign [measure::window $times $carrier $start $stop] windowTimes windowCarrier
    set crossings [measure::rising_crossings $windowTimes $windowCarrier]
    if {[llength $crossings] < 2} {
        error "fewer than two rising crossings of the carrier between $start and $stop s"
    }
    set first [lindex $crossings 0]
    set last [lindex $crossings end]

    # Samples strictly between the crossings, and the value interpolated at each
    set spanTimes {}
    set spanValues {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne ""} {
            lassign $previous t0 v0
            foreach edge [list $first $last] {
                if {$t0 < $edge && $t >= $edge} {
                    lappend spanTimes $edge
                    lappend spanValues [expr {$v0 + ($v - $v0) * ($edge - $t0) / ($t - $t0)}]
                }
            }
        }
        if {$t > $first && $t < $last} {
            lappend spanTimes $t
            lappend spanValues $v
        }
        set previous [list $t $v]
    }
    set area 0.0
    foreach t0 [lrange $spanTimes 0 end-1] t1 [lrange $spanTimes 1 end] \
            v0 [lrange $spanValues 0 end-1] v1 [lrange $spanValues 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set length [expr {[lindex $spanTimes end] - [lindex $spanTimes 0]}]
    if {!($length > 0.0)} {
        error "no samples between the crossings at $first and $last s"
    }
    return [expr {$area / $length}]
}

# Peak-to-peak value inside a window
proc measure::swing {times values start stop} {
    lassign [measure::window $times $values $start $stop] windowTimes windowValues
    if {[llength $windowValues] < 2} {
        error "no samples between $start and $stop s"
    }
    set sorted [lsort -real $windowValues]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Time from an event until the swing stays above 90% of its final value
#
# The swing is taken bin by bin. A bin must span more than one period,
# and the final value is the mean of the bins in the last final_span
# seconds before stop.
proc measure::settle_time {times values event stop {bin 0.5e-9} {final_span 10e-9}} {
    if {$stop - $event <= 2 * $final_span} {
        error "segment from $event to $stop s is too short to settle"
    }
    set bins [expr {int(floor(($stop - $event) / $bin))}]
    set swings {}
    for {set index 0} {$index < $bins} {incr index} {
        set start [expr {$event + $index * $bin}]
        lassign [measure::window $times $values $start [expr {$start + $bin}]] \
            binTimes binValues
        if {[llength $binValues] < 2} {
            error "bin at $start s holds fewer than two samples"
        }
        set sorted [lsort -real $binValues]
        lappend swings [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    }

    # Average the final bins
    set finalBins [expr {int(floor($final_span / $bin))}]
    set total 0.0
    foreach swing [lrange $swings end-[expr {$finalBins - 1}] end] {
        set total [expr {$total + $swing}]
    }
    set final [expr {$total / $finalBins}]
    if {$final <= 0.0} {
        error "no final swing after the event at $event s"
    }

    # Find the last bin below 90%
    set lastLow -1
    for {set index 0} {$index < $bins - $finalBins} {incr index} {
        if {[lindex $swings $index] < 0.9 * $final} {
            set lastLow $index
        }
    }
    return [expr {($lastLow + 1) * $bin}]
}

# Overlap of two adjacent bands in per cent of the upper band's bottom
proc measure::overlap_pct {lowerTop upperBottom} {
    if {$upperBottom <= 0.0} {
        error "upper band bottom $upperBottom is not a frequency"
    }
    return [expr {100.0 * ($lowerTop - $upperBottom) / $upperBottom}]
}

# Varactor cover of one code step
#
# Twice the smaller one-sided range from the calibration point, over the
# step to the next code, so that a varactor that tunes to one side only
# scores low.
proc measure::fine_over_step {fLow fMid fHigh fNextMid} {
    set up [expr {$fHigh - $fMid}]
    set down [expr {$fMid - $fLow}]
    set step [expr {abs($fMid - $fNextMid)}]
    if {$step == 0.0} {
        error "code step is zero"
    }
    set side [expr {min($up, $down)}]
    return [expr {2.0 * $side / $step}]
}

# Smallest and largest of a list, with the index of each
proc measure::worst {values which} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        switch -- $which {
            min {if {$value < [lindex $values $best]} {set best $index}}
            max {if {$value > [lindex $values $best]} {set best $index}}
            default {error "worst takes min or max, not $which"}
        }
    }
    return [list [lindex $values $best] $best]
}

# Single-sideband phase noise of uncorrelated sources in dBc/Hz
#
# Each source is a list {h_rms h_dc white flicker}: ISF terms in rad/C and
# one-sided current densities in A^2/Hz, the flicker part at the offset.
proc measure::phase_noise {sources offset} {
    if {$offset <= 0.0} {
        error "offset $offset is not a frequency"
    }
    set omega [expr {2.0 * acos(-1.0) * $offset}]
    set total 0.0
    foreach source $sources {
        if {[llength $source] != 4} {
            error "noise source '$source' needs h_rms h_dc white flicker"
        }
        lassign $source hRms hDc white flicker
        set total [expr {$total + $hRms * $hRms * $white + $hDc * $hDc * $flicker}]
    }
    if {$total <= 0.0} {
        error "noise sources add up to nothing"
    }
    return [expr {10.0 * log10($total / (2.0 * $omega * $omega))}]
}
