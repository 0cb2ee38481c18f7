# Band figure tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench bands.tcl]

# Build one mode: code c at tune point t is top * (1 - step * c) + tune * (t - 2)
proc synthetic_mode {top step tune {swing 0.8}} {
    set frequencies {}
    set swings {}
    for {set code 0} {$code < 16} {incr code} {
        set row {}
        foreach point {0 2 4} {
            lappend row [expr {$top * (1.0 - $step * $code) + $tune * ($point - 2)}]
        }
        lappend frequencies $row
        lappend swings $swing
    }
    set base [expr {$top * (1.0 - $step * 8)}]
    set code8 [list [expr {$base - $tune}] [expr {$base + $tune}]]
    return [dict create frequencies $frequencies code8 $code8 swings $swings]
}

# Short sweep timing for the waveform tests
set shortTiming {t_start 6e-9 t_code_settle 1e-9 t_read 2e-9 t_tune_settle 3e-9 max_step 5e-12}

# Frequency set for a code and tune level in the synthetic sweep
proc planted {code tune} {
    set levels {low 0 below 1 mid 2 above 3 high 4}
    return [expr {3.0e9 + $code * 20e6 + [dict get $levels $tune] * 4e6}]
}

# Write a sweep whose frequency is planted in each read window and 1.5 GHz elsewhere
proc write_sweep {path timing} {
    set reads [bands::schedule $timing]
    set stop [expr {[lindex $reads end end] + 1e-9}]
    set step 10e-12
    set pi [expr {acos(-1.0)}]
    set phase 0.0
    set next 0
    set channel [open $path w]
    puts $channel " time out"
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set f 1.5e9
        while {$next < [llength $reads] && $t > [lindex $reads $next 3]} {
            incr next
        }
        if {$next < [llength $reads]} {
            lassign [lindex $reads $next] code tune start end
            if {$t >= $start - 0.2e-9} {
                set f [planted $code $tune]
            }
        }
        set phase [expr {$phase + 2 * $pi * $f * $step}]
        puts $channel [format " %.6e %.6e" $t [expr {0.4 * sin($phase)}]]
    }
    close $channel
    return $path
}

test bands-plan "a plan-like band set gives its edges and overlaps" -body {
    set measured [dict create \
        even [synthetic_mode 3.90e9 0.012 0.02e9] \
        exp [synthetic_mode 4.50e9 0.012 0.02e9] \
        odd [synthetic_mode 5.20e9 0.012 0.02e9]]
    set figures [bands::figures $measured]
    list [format %.4f [dict get $figures f_min_ghz]] [format %.4f [dict get $figures f_max_ghz]] \
        [format %.3f [dict get $figures overlap_low_mid_pct]] [format %.3f [dict get $figures overlap_mid_high_pct]]
} -result {3.1580 5.2400 7.945 7.481}

test bands-fine "the worst fine cover is the largest step, in either mode order" -body {
    set first [bands::figures [dict create \
        even [synthetic_mode 3.90e9 0.012 0.02e9] \
        exp [synthetic_mode 4.50e9 0.020 0.02e9] \
        odd [synthetic_mode 5.20e9 0.012 0.02e9]]]
    set second [bands::figures [dict create \
        even [synthetic_mode 3.90e9 0.020 0.02e9] \
        exp [synthetic_mode 4.50e9 0.012 0.02e9] \
        odd [synthetic_mode 5.20e9 0.012 0.02e9]]]
    list [format %.4f [dict get $first fine_over_step]] [format %.4f [dict get $second fine_over_step]]
} -result {0.8889 1.0256}

test bands-swing "the smallest swing of any mode is reported" -body {
    set figures [bands::figures [dict create \
        even [synthetic_mode 3.90e9 0.012 0.02e9 0.9] \
        exp [synthetic_mode 4.50e9 0.012 0.02e9 0.5] \
        odd [synthetic_mode 5.20e9 0.012 0.02e9 0.7]]]
    dict get $figures swing_min_vpp
} -result 0.5

test bands-gray "Gray order changes one bit a slot and visits every code" -body {
    set codes {}
    set singleBit 1
    for {set slot 0} {$slot < 16} {incr slot} {
        lappend codes [bands::gray $slot]
        if {$slot > 0} {
            set change [expr {[bands::gray $slot] ^ [bands::gray [expr {$slot - 1}]]}]
            set singleBit [expr {$singleBit && ($change & ($change - 1)) == 0}]
        }
    }
    list [lrange $codes 0 4] [lindex $codes end] [llength [lsort -unique $codes]] $singleBit
} -result {{0 1 3 2 6} 8 16 1}

test bands-schedule "every code is read at low, mid and high, code 8 also below and above" -body {
    set reads [bands::schedule $shortTiming]
    set count [dict create]
    set ordered 1
    set last 0.0
    foreach read $reads {
        lassign $read code tune start stop
        dict incr count $tune
        set ordered [expr {$ordered && $start >= $last && $stop > $start}]
        set last $stop
    }
    list [llength $reads] [dict get $count low] [dict get $count mid] [dict get $count high] \
        [lsort [lmap read $reads {expr {[lindex $read 1] in {below above} ? [lindex $read 0] : [continue]}}]] $ordered
} -result {50 16 16 16 {8 8} 1}

test bands-schedule-settle "each read starts a code settle after its code edge and a tune settle after its tune step" -body {
    set reads [bands::schedule $shortTiming]
    lassign [lindex $reads 0] code tune first
    lassign [lindex $reads 1] code tune second
    lassign [lindex $reads 16] code tune below
    lassign [lindex $reads 17] code tune midFirst
    list [format %.2f [expr {$first * 1e9}]] [format %.2f [expr {($second - $first) * 1e9}]] \
        [format %.2f [expr {($below - [lindex $reads 15 3]) * 1e9}]] \
        [format %.2f [expr {($midFirst - [lindex $reads 16 3]) * 1e9}]]
} -result {6.00 3.00 3.05 3.05}

test bands-sweep "planted frequencies are read back at their code and tune level" -body {
    set path [write_sweep [makeFile {} sweep.txt] $shortTiming]
    set measured [dict create even [bands::measure_mode $path $shortTiming]]
    set errors {}
    foreach {code tune} {0 low 12 low 15 low 8 below 8 mid 3 mid 0 mid 0 high 15 high 8 above} {
        set f [bands::point $measured even $code $tune]
        lappend errors [expr {abs($f / [planted $code $tune] - 1.0) < 2e-4}]
    }
    set errors
} -result {1 1 1 1 1 1 1 1 1 1}

test bands-sweep-short "a sweep cut short fails with the code and tune it lacks" -body {
    set path [makeFile " time out\n 0 0\n 1e-9 0.1\n 2e-9 -0.1\n" short.txt]
    bands::measure_mode $path $shortTiming
} -returnCodes error -match glob -result "*short.txt, code 0, tune low: *"

test bands-missing "a missing run fails with its file name" -body {
    bands::report [makeDirectory empty_run] $shortTiming
} -returnCodes error -match glob -result "*even/bands.txt is missing"

test seconds-suffix "times read with and without a scale suffix" -body {
    lmap text {2.5p 10n 4e-8 40ns 1.5} {format %.3e [decks::seconds $text]}
} -result {2.500e-12 1.000e-08 4.000e-08 4.000e-08 1.500e+00}

test seconds-garbled "a time that is not a number fails" -body {
    decks::seconds fast
} -returnCodes error -result "'fast' is not a time"

cleanupTests
