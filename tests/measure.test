# Waveform measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

# Build a sine sampled every step seconds
proc sine {frequency amplitude stop {step 5e-12} {offset 0.0} {phase 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    set count [expr {int($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# Write a wrdata-like file
proc write_waves {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test frequency-known "4.2 GHz sine reads 4.2 GHz within 0.01%" -body {
    lassign [sine 4.2e9 0.3 20e-9] times values
    set f [measure::frequency $times $values 2e-9 18e-9]
    expr {abs($f / 4.2e9 - 1) < 1e-4}
} -result 1

test frequency-level "crossings through an offset level" -body {
    lassign [sine 3.3e9 0.2 10e-9 5e-12 0.7] times values
    set f [measure::frequency $times $values 1e-9 9e-9 0.7]
    expr {abs($f / 3.3e9 - 1) < 1e-4}
} -result 1

test frequency-too-few "a flat wave has no frequency" -body {
    measure::frequency {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result "only 0 rising crossings*"

test rising-edge-only "falling crossings are not counted" -body {
    set crossings [measure::rising_crossings {0 1 2 3 4} {-1 1 -1 1 -1}]
    list [llength $crossings] [lindex $crossings 0]
} -result {2 0.5}

test mean-window "the mean takes only the window's samples" -body {
    list [measure::mean {0 1 2 3 4 5} {1 1 4 6 2 2} 2 3] [measure::mean {0 1 2 3 4 5} {1 1 4 6 2 2} 0 1]
} -result {5.0 1.0}

test mean-sine "a sine on an offset of 0.45 V means 0.45 V over whole periods" -body {
    lassign [sine 4e9 0.3 10e-9 1e-12] times values
    set shifted [lmap value $values {expr {$value + 0.45}}]
    format %.4f [measure::mean $times $shifted 1e-9 9e-9]
} -result 0.4500

test mean-empty "a window with no samples fails" -body {
    measure::mean {0 1 2} {1 2 3} 5 6
} -returnCodes error -result "no samples between 5 and 6 s"

test swing-known "0.3 V amplitude gives 0.6 Vpp" -body {
    lassign [sine 4e9 0.3 10e-9 1e-12] times values
    set swing [measure::swing $times $values 1e-9 9e-9]
    expr {abs($swing - 0.6) < 1e-3}
} -result 1

test swing-window "the window picks the later, larger swing" -body {
    set times {0 1 2 3 4 5}
    set values {0 0.1 -0.1 0.5 -0.5 0.5}
    list [measure::swing $times $values 0 2] [measure::swing $times $values 3 5]
} -result {0.2 1.0}

test settle-ramp "amplitude ramping 0 to 1 over 20 ns settles at 18 ns" -body {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index <= 20000} {incr index} {
        set t [expr {$index * 5e-12}]
        set envelope [expr {$t < 20e-9 ? $t / 20e-9 : 1.0}]
        lappend times $t
        lappend values [expr {$envelope * sin(2 * $pi * 4e9 * $t)}]
    }
    set settle [measure::settle_time $times $values 0.0 100e-9]
    expr {$settle >= 17.5e-9 && $settle <= 18.5e-9}
} -result 1

test settle-event "the time is counted from the event, not from zero" -body {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index <= 20000} {incr index} {
        set t [expr {$index * 5e-12}]
        set envelope [expr {$t < 30e-9 ? 0.1 : ($t < 40e-9 ? 0.1 + 0.9 * ($t - 30e-9) / 10e-9 : 1.0)}]
        lappend times $t
        lappend values [expr {$envelope * sin(2 * $pi * 4e9 * $t)}]
    }
    set settle [measure::settle_time $times $values 30e-9 100e-9]
    expr {$settle >= 8.5e-9 && $settle <= 9.5e-9}
} -result 1

test settle-short "a segment shorter than the final span fails" -body {
    measure::settle_time {0 1e-9 2e-9} {0 1 0} 0 5e-9
} -returnCodes error -match glob -result "*too short*"

test overlap-sign "bands that meet give a positive overlap, a gap a negative one" -body {
    list [format %.3f [measure::overlap_pct 3.93 3.72]] [format %.3f [measure::overlap_pct 3.72 3.93]]
} -result {5.645 -5.344}

test fine-symmetric "a centred varactor covering twice the step reads 2" -body {
    format %.3f [measure::fine_over_step 3.98 4.00 4.02 3.98]
} -result 2.000

test fine-one-sided "a varactor that tunes only downward reads low" -body {
    list [format %.2f [measure::fine_over_step 3.96 4.00 4.005 3.98]] \
        [format %.2f [measure::fine_over_step 3.995 4.00 4.04 3.98]]
} -result {0.50 0.50}

test fine-zero-step "a zero code step fails" -body {
    measure::fine_over_step 3.9 4.0 4.1 4.0
} -returnCodes error -match glob -result "*step is zero*"

test worst-both-orders "the worst is found in either order" -body {
    list [measure::worst {1.2 0.7 0.9} min] [measure::worst {0.9 0.7 1.2} min] \
        [measure::worst {1.2 0.7 0.9} max] [measure::worst {0.9 0.7 1.2} max]
} -result {{0.7 1} {0.7 1} {1.2 0} {1.2 2}}

test worst-empty "an empty list has no worst" -body {
    measure::worst {} min
} -returnCodes error -match glob -result "no values*"

test phase-noise-leeson "tank resistance noise gives Leeson's result with F = 1" -body {
    # 4 GHz tank, 2 nH, Q 8, 0.3 V amplitude, 1 MHz offset
    set k 1.380649e-23
    set temperature 300.0
    set pi [expr {acos(-1.0)}]
    set f0 4e9
    set inductance 2e-9
    set capacitance [expr {1.0 / (pow(2 * $pi * $f0, 2) * $inductance)}]
    set quality 8.0
    set resistance [expr {$quality * 2 * $pi * $f0 * $inductance}]
    set amplitude 0.3
    set offset 1e6
    set hRms [expr {1.0 / (sqrt(2.0) * $capacitance * $amplitude)}]
    set white [expr {4 * $k * $temperature / $resistance}]
    set estimate [measure::phase_noise [list [list $hRms 0.0 $white 0.0]] $offset]
    set power [expr {$amplitude * $amplitude / (2 * $resistance)}]
    set leeson [expr {10 * log10(2 * $k * $temperature / $power * pow($f0 / (2 * $quality * $offset), 2))}]
    expr {abs($estimate - $leeson) < 1.0}
} -result 1

test phase-noise-offset "a ten times larger offset lowers the noise by 20 dB" -body {
    set source [list 1e13 0.0 1e-23 0.0]
    set near [measure::phase_noise [list $source] 1e5]
    set far [measure::phase_noise [list $source] 1e6]
    format %.3f [expr {$near - $far}]
} -result 20.000

test phase-noise-flicker "flicker counts only through the ISF average" -body {
    set withDc [measure::phase_noise [list [list 1e13 1e12 1e-23 1e-21]] 1e6]
    set withoutDc [measure::phase_noise [list [list 1e13 0.0 1e-23 1e-21]] 1e6]
    set whiteOnly [measure::phase_noise [list [list 1e13 0.0 1e-23 0.0]] 1e6]
    list [expr {$withDc > $withoutDc}] [format %.6f [expr {$withoutDc - $whiteOnly}]]
} -result {1 0.000000}

test phase-noise-garbled "a source with missing terms fails" -body {
    measure::phase_noise {{1e13 0.0 1e-23}} 1e6
} -returnCodes error -match glob -result "*needs h_rms*"

# A 4.04 GHz carrier and a probe with 0.5 V of it on 0.3 V, on uneven steps
proc carrier_case {} {
    set times {}
    set carrier {}
    set probe {}
    set omega [expr {2.0 * acos(-1.0) * 4.04e9}]
    set t 0.0
    set index 0
    while {$t < 10e-9} {
        lappend times $t
        lappend carrier [expr {sin($omega * $t)}]
        lappend probe [expr {0.3 + 0.5 * sin($omega * $t + 1.0)}]
        set t [expr {$t + ($index % 4 == 0 ? 0.5e-12 : 2e-12)}]
        incr index
    }
    return [list $times $carrier $probe]
}

test period-mean-ripple "a carrier ripple averages out over whole periods" -body {
    lassign [carrier_case] times carrier probe
    format %.4f [measure::period_mean $times $probe $carrier 2e-9 8e-9]
} -result 0.3000

test period-mean-plain "the plain sample mean of the same window is biased" -body {
    lassign [carrier_case] times carrier probe
    expr {abs([measure::mean $times $probe 2e-9 8e-9] - 0.3) > 1e-3}
} -result 1

test period-mean-short "a window with fewer than two crossings fails" -body {
    lassign [carrier_case] times carrier probe
    measure::period_mean $times $probe $carrier 2e-9 2.2e-9
} -returnCodes error -match glob -result "fewer than two rising crossings*"

test period-mean-lengths "unequal lists fail" -body {
    measure::period_mean {0 1} {0 1} {0} 0 1
} -returnCodes error -result "time, value and carrier lists differ in length"

test read-waves "a wrdata file reads into named columns" -body {
    set path [write_waves [makeFile {} waves.txt] " time v(a) \n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n"]
    set waves [measure::read_waves $path]
    list [dict get $waves time] [dict get $waves v(a)]
} -result {{0 1e-12 2e-12} {0.1 0.2 0.3}}

test read-waves-repeated "a repeated name keeps its first column" -body {
    set path [write_waves [makeFile {} repeated.txt] " time x1.a1 time v(b)\n 0 0.5 9 1\n 1e-12 0.6 8 2\n"]
    set waves [measure::read_waves $path]
    list [dict get $waves time] [dict get $waves x1.a1] [dict get $waves v(b)]
} -result {{0 1e-12} {0.5 0.6} {1 2}}

test read-waves-missing "a missing file fails with its name" -body {
    measure::read_waves /nonexistent/waves.txt
} -returnCodes error -match glob -result "*waves.txt is missing"

test read-waves-garbled "a garbled line fails with its number" -body {
    set path [write_waves [makeFile {} garbled.txt] " time v(a) \n 0 0.1\n 1e-12 nan?\n"]
    measure::read_waves $path
} -returnCodes error -match glob -result "*line 3: 'nan?' is not a number"

test read-waves-short-line "a line with a field missing fails" -body {
    set path [write_waves [makeFile {} short.txt] " time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.2\n"]
    measure::read_waves $path
} -returnCodes error -match glob -result "*line 3: 2 fields, 3 expected"

cleanupTests
