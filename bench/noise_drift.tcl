# Phase drift of the oscillator under the fixture's tank noise
#
# The tank's share of the estimate is checked against a long transient in
# which the fixture's four seeded trrandom sources are the only noise. The
# variance of the phase drift grows as D t, and D / (4 pi^2 fm^2) is the
# phase noise at fm that those sources make.

# The noise bench brings the measurements and the deck helpers with it
source [file join [file dirname [file normalize [info script]]] noise.tcl]

namespace eval drift {
    # Fixture sources, as bench/fixture.spice sets them
    variable sourceStep 25e-12
    variable sourceSigma 1.8e-6
    variable sourceCount 4

    # Lags of the structure function, and the settling left out
    variable lags {5e-9 10e-9 20e-9 40e-9}
    variable settle 50e-9
    variable updateWindow 20e-9
}

# Crossing-time differences of two runs that differ only in their noise seed
#
# The two runs share every deterministic drift, such as a bias network
# still settling, so the difference walks with twice the diffusion of
# either run and nothing else.
proc drift::difference {first second} {
    set count [expr {min([llength $first], [llength $second])}]
    if {$count < 10} {
        error "only $count crossings to compare"
    }
    set differences {}
    foreach a [lrange $first 0 [expr {$count - 1}]] b [lrange $second 0 [expr {$count - 1}]] {
        lappend differences [expr {$a - $b}]
    }
    return $differences
}

# Mean square change of a sequence over a lag of whole periods
proc drift::structure {values lag} {
    set count [expr {[llength $values] - $lag}]
    if {$lag < 1 || $count < 1} {
        error "lag of $lag periods does not fit [llength $values] crossings"
    }
    set total 0.0
    for {set index 0} {$index < $count} {incr index} {
        set change [expr {[lindex $values [expr {$index + $lag}]] - [lindex $values $index]}]
        set total [expr {$total + $change * $change}]
    }
    return [expr {$total / $count}]
}

# Phase diffusion D of one run in rad^2/s, from two runs' crossings
#
# A straight-line fit of the phase change variance against the lag gives
# 2 D as its slope. Returns D and the fitted floor in rad^2.
proc drift::diffusion {first second period lags} {
    set differences [drift::difference $first $second]
    set omega [expr {2.0 * acos(-1.0) / $period}]
    set points {}
    foreach lag $lags {
        set periods [expr {int(round($lag / $period))}]
        set variance [expr {$omega * $omega * [drift::structure $differences $periods]}]
        lappend points [list [expr {$periods * $period}] $variance]
    }
    set count [llength $points]
    set sumX 0.0
    set sumY 0.0
    set sumXX 0.0
    set sumXY 0.0
    foreach point $points {
        lassign $point x y
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
        set sumXX [expr {$sumXX + $x * $x}]
        set sumXY [expr {$sumXY + $x * $y}]
    }
    set denominator [expr {$count * $sumXX - $sumX * $sumX}]
    if {$count < 2 || $denominator == 0.0} {
        error "the lags give no slope"
    }
    set slope [expr {($count * $sumXY - $sumX * $sumY) / $denominator}]
    set floor [expr {($sumY - $slope * $sumX) / $count}]
    if {$slope <= 0.0} {
        error "the phase change does not grow with the lag"
    }
    return [list [expr {$slope / 2.0}] $floor]
}

# Fewest source updates in any window, against the count the step asks for
#
# A trrandom source holds each value for one step; one that stops updating
# holds its last value to the end of the run.
proc drift::updates {times values window step} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$stop - $start < $window} {
        error "the run is shorter than one update window"
    }
    set counts {}
    set windowEnd [expr {$start + $window}]
    set count 0
    set previous [lindex $values 0]
    foreach t $times value $values {
        # A gap in the time points closes every window that it spans
        while {$t > $windowEnd} {
            lappend counts $count
            set count 0
            set windowEnd [expr {$windowEnd + $window}]
        }
        if {$value != $previous} {
            incr count
        }
        set previous $value
    }
    if {$stop - ($windowEnd - $window) >= 0.99 * $window} {
        lappend counts $count
    }
    set fewest [lindex [lsort -integer $counts] 0]
    return [list $fewest [expr {int(round($window / $step))}]]
}

# Phase noise at an offset from a diffusion constant
proc drift::phase_noise {diffusion offset} {
    return [expr {10.0 * log10($diffusion / (4.0 * acos(-1.0) ** 2 * $offset * $offset))}]
}

# One-sided density of the fixture's sources at a frequency, summed over the four
#
# A held sample of sigma for each step has sigma^2 step sinc^2(f step) on
# each side of zero.
proc drift::source_density {frequency} {
    variable sourceStep
    variable sourceSigma
    variable sourceCount
    set x [expr {acos(-1.0) * $frequency * $sourceStep}]
    set sinc [expr {$x == 0.0 ? 1.0 : sin($x) / $x}]
    return [expr {$sourceCount * 2.0 * $sourceSigma ** 2 * $sourceStep * $sinc ** 2}]
}

# Run the drift decks on a noise bench's own circuit and check the tank's share
#
# noiseRun is a noise bench folder at one corner (spec/noise/CORNER), whose
# header, cells, printed ISF and tank spectra are used.
proc drift::main {noiseRun folder {modes {even exp odd}}} {
    variable settle
    variable lags
    variable updateWindow
    variable sourceStep
    global env
    # The decks run in their own folders, so their includes need full paths
    set noiseRun [file normalize $noiseRun]
    set env(SIGNOFF_HEADER) [file join $noiseRun header.spice]
    set env(SIGNOFF_NETLIST) [file join $noiseRun cells.spice]
    set figures [drift::read_figures [file join $noiseRun command.log]]
    set numbers {even 0 exp 1 odd 2}
    set decks {}
    foreach mode $modes {
        foreach seed {1 2} {
            lappend decks [decks::prepare [file join $noise::here noise_drift.spice] \
                               [file join $folder drift_${mode}_$seed] \
                               [dict create mode [dict get $numbers $mode] seed $seed]]
        }
    }
    puts "drift: [llength $decks] runs"
    decks::run $decks

    set failed 0
    foreach mode $modes {
        set crossings {}
        set stopped 0
        foreach seed {1 2} {
            set waves [measure::read_waves [file join $folder drift_${mode}_$seed noise_drift.txt]]
            set times [dict get $waves time]
            lassign [drift::updates $times [dict get $waves source] $updateWindow $sourceStep] fewest expected
            puts [format "%s_seed%d_source_updates_min = %d" $mode $seed $fewest]
            if {$fewest < 0.9 * $expected} {
                puts "$mode, seed $seed: a tank noise source stopped updating ($expected expected in each window)"
                set stopped 1
            }
            lassign [measure::window $times [dict get $waves tank] $settle [lindex $times end]] windowTimes windowValues
            lappend crossings [measure::rising_crossings $windowTimes $windowValues]
        }
        if {$stopped} {
            set failed 1
            continue
        }
        lassign $crossings first second
        set frequency [expr {([llength $first] - 1) / ([lindex $first end] - [lindex $first 0])}]
        lassign [drift::diffusion $first $second [expr {1.0 / $frequency}] $lags] diffusion floor
        set measured [drift::phase_noise $diffusion 1e6]

        # Predict the same drift from the estimate's ISF and the sources' density
        set hRms [dict get $figures ${mode}_h_rms_a1]
        set sources [drift::source_density $frequency]
        set predicted [measure::phase_noise [list [list $hRms 0.0 $sources 0.0]] 1e6]

        # Scale the measured drift to the tank's own density
        set tank [dict get [noise::group_densities [file join $noiseRun spectra_$mode noise_a1_carrier.txt]] tank]
        set tankShare [dict get $figures ${mode}_pn_tank_dbc]
        set tankTransient [expr {$measured + 10.0 * log10($tank / $sources)}]
        puts [format "%s_drift_f_ghz = %.4f" $mode [expr {$frequency / 1e9}]]
        puts [format "%s_drift_d = %.4e" $mode $diffusion]
        puts [format "%s_drift_pn_dbc = %.2f" $mode $measured]
        puts [format "%s_drift_predicted_dbc = %.2f" $mode $predicted]
        puts [format "%s_tank_transient_dbc = %.2f" $mode $tankTransient]
        puts [format "%s_tank_estimate_dbc = %.2f" $mode $tankShare]
        puts [format "%s_tank_difference_db = %.2f" $mode [expr {$tankTransient - $tankShare}]]
        if {abs($tankTransient - $tankShare) > 2.0} {
            set failed 1
        }
    }
    return $failed
}

# Figures that a bench printed as name = value lines
proc drift::read_figures {path} {
    if {![file readable $path]} {
        error "bench log $path is missing"
    }
    set channel [open $path r]
    set figures [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $channel
    if {[dict size $figures] == 0} {
        error "bench log $path holds no figures"
    }
    return $figures
}
