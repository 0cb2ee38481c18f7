# Code settling of the codes run

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval codes {
    # Tolerance of a settled frequency, as a fraction
    variable tolerance 1e-3
    # Periods in one frequency reading after an event
    variable periods 4
    # Stretch before the next event that gives the settled frequency
    variable finalSpan 8e-9
    variable finalGuard 0.2e-9
    # Line changes closer than this are one event
    variable mergeSpan 1e-9
}

# Code and mode at every sample, from the drive lines
#
# A line counts as set above half of the highest level on any line.
proc codes::states {waves} {
    foreach name {time out code_low code3 odd} {
        if {![dict exists $waves $name]} {
            error "waveform file has no vector '$name'"
        }
    }
    set high 0.0
    foreach name {code_low code3 odd} {
        foreach value [dict get $waves $name] {
            if {$value > $high} {
                set high $value
            }
        }
    }
    if {$high <= 0.0} {
        error "code and mode lines never rise"
    }
    set level [expr {$high / 2.0}]
    set states {}
    foreach low [dict get $waves code_low] top [dict get $waves code3] odd [dict get $waves odd] {
        set code [expr {7 * ($low > $level) + 8 * ($top > $level)}]
        lappend states [list $code [expr {$odd > $level ? "odd" : "even"}]]
    }
    return $states
}

# Events as {time from to mode kind}, with the end of the run as a last entry
#
# Line changes within mergeSpan of the first are one event, because the
# lines of one code change cross their threshold at slightly different
# samples. A code change that comes with a mode change is of kind mode
# and is not measured, because the settle bench covers mode changes.
proc codes::events {waves} {
    variable mergeSpan
    set times [dict get $waves time]
    set states [codes::states $waves]
    set events {}
    lassign [lindex $states 0] previousCode previousMode
    set open {}
    foreach t [lrange $times 1 end] state [lrange $states 1 end] {
        lassign $state code mode
        if {[llength $open] > 0 && $t > [lindex $open 0] + $mergeSpan} {
            lappend events $open
            set open {}
        }
        if {$code != $previousCode || $mode ne $previousMode} {
            if {[llength $open] == 0} {
                set open [list $t $previousCode $code $mode code]
            }
            lset open 2 $code
            lset open 3 $mode
            if {$mode ne $previousMode} {
                lset open 4 mode
            }
        }
        set previousCode $code
        set previousMode $mode
    }
    if {[llength $open] > 0} {
        lappend events $open
    }
    lappend events [list [lindex $times end] $previousCode $previousCode $previousMode end]
    return $events
}

# Settling time, settled frequency and settled swing of one segment
#
# Each reading spans a few periods and is stamped at its last crossing,
# so a reading never credits the time before it. The settled frequency
# is read over the last finalSpan seconds before stop.
proc codes::settle {times values event stop} {
    variable tolerance
    variable periods
    variable finalSpan
    variable finalGuard
    set finalStart [expr {$stop - $finalSpan}]
    if {$finalStart <= $event + $finalSpan} {
        error "segment from $event to $stop s is too short to settle"
    }
    set final [measure::frequency $times $values $finalStart [expr {$stop - $finalGuard}]]
    lassign [measure::window $times $values $event $stop] segmentTimes segmentValues
    set crossings [measure::rising_crossings $segmentTimes $segmentValues]
    if {[llength $crossings] <= $periods + 1} {
        error "only [llength $crossings] rising crossings after the event at $event s"
    }

    # Find the last reading outside the tolerance
    set settled [expr {[lindex $crossings $periods] - $event}]
    for {set index 0} {$index + $periods < [llength $crossings]} {incr index} {
        set end [lindex $crossings [expr {$index + $periods}]]
        if {$end > $finalStart} {
            break
        }
        set f [expr {$periods / ($end - [lindex $crossings $index])}]
        if {abs($f / $final - 1.0) > $tolerance} {
            set settled [expr {$end - $event}]
        }
    }
    if {$settled > $finalStart - $event - $finalSpan} {
        error "segment after $event s still moves within $finalSpan s of its final stretch"
    }
    set swing [measure::swing $times $values $finalStart [expr {$stop - $finalGuard}]]
    return [list $settled $final $swing]
}

# Figures of one waveform file, as a dictionary
proc codes::measure {path} {
    set waves [measure::read_waves $path]
    set times [dict get $waves time]
    set values [dict get $waves out]
    set events [codes::events $waves]
    set figures [dict create]
    set settles {}
    for {set index 0} {$index < [llength $events] - 1} {incr index} {
        lassign [lindex $events $index] event from to mode kind
        if {$kind ne "code"} {
            continue
        }
        set stop [lindex $events [expr {$index + 1}] 0]
        if {[catch {codes::settle $times $values $event $stop} result]} {
            error "$path, $mode code $from to $to: $result"
        }
        lassign $result settled final swing
        lappend settles $settled
        dict set figures ${mode}_${from}_to_${to}_ns [expr {$settled * 1e9}]
        if {![dict exists $figures ${mode}_code${to}_settled_ghz]} {
            dict set figures ${mode}_code${to}_settled_ghz [expr {$final / 1e9}]
            dict set figures ${mode}_code${to}_swing_vpp $swing
        }
    }
    if {[llength $settles] == 0} {
        error "$path holds no code change"
    }
    dict set figures settle_ns [expr {[lindex [measure::worst $settles max] 0] * 1e9}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [file join $folder codes.txt]
    puts "codes: reading $path"
    dict for {name value} [codes::measure $path] {
        puts [format "%s = %.4f" $name $value]
    }
}
