# Code settling measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench codes.tcl]

# Write a codes.txt-like file of a sine whose frequency relaxes after each event
#
# Each event is {time code target tau}: at time the code lines change, and
# the frequency moves from its value then to target with time constant tau.
proc relaxing_waves {path f0 events stop {step 5e-12}} {
    set pi [expr {acos(-1.0)}]
    set vdd 1.8
    set channel [open $path w]
    puts $channel "time out code_low code3 odd"
    set phase 0.0
    set code 7
    set start 0.0
    set from $f0
    set target $f0
    set tau 1e-9
    set previousF $f0
    set count [expr {int($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        foreach event $events {
            lassign $event eventTime eventCode eventTarget eventTau
            if {$t >= $eventTime && $start < $eventTime} {
                set from $previousF
                set start $eventTime
                set target $eventTarget
                set tau $eventTau
                set code $eventCode
            }
        }
        set f [expr {$t < $start ? $from : $target + ($from - $target) * exp(-($t - $start) / $tau)}]
        if {$index > 0} {
            set phase [expr {$phase + $pi * ($f + $previousF) * $step}]
        }
        set previousF $f
        set low [expr {($code & 7) == 7 ? $vdd : 0.0}]
        set top [expr {($code & 8) ? $vdd : 0.0}]
        puts $channel [format "%.6e %.6e %.3f %.3f %.3f" $t [expr {0.5 * sin($phase)}] $low $top $vdd]
    }
    close $channel
    return $path
}

# Time for a relaxation to come within the tolerance
proc expected_settle {from to tau} {
    expr {$tau * log(abs($from - $to) / (1e-3 * $to))}
}

test codes-known-settle "a 2 ns relaxation settles when the exponential says" -body {
    set path [relaxing_waves [file join [temporaryDirectory] known.txt] 4.60e9 \
        {{20e-9 8 4.55e9 2e-9}} 60e-9]
    set figures [codes::measure $path]
    set measured [expr {[dict get $figures settle_ns] * 1e-9}]
    set expected [expected_settle 4.60e9 4.55e9 2e-9]
    set f [expr {[dict get $figures odd_code8_settled_ghz] * 1e9}]
    list [expr {$measured >= $expected && $measured <= $expected + 1.2e-9}] \
        [expr {abs($f / 4.55e9 - 1) < 1e-4}]
} -cleanup {file delete -force $path} -result {1 1}

test codes-worst-first "the slower of two changes is the worst when it comes first" -body {
    set path [relaxing_waves [file join [temporaryDirectory] slow_first.txt] 4.60e9 \
        {{20e-9 8 4.55e9 3e-9} {60e-9 7 4.60e9 1e-9}} 100e-9]
    set figures [codes::measure $path]
    set expected [expr {[expected_settle 4.60e9 4.55e9 3e-9] * 1e9}]
    list [expr {abs([dict get $figures settle_ns] - $expected) < 1.2}] \
        [expr {[dict get $figures settle_ns] == [dict get $figures odd_7_to_8_ns]}]
} -cleanup {file delete -force $path} -result {1 1}

test codes-worst-last "the slower of two changes is the worst when it comes last" -body {
    set path [relaxing_waves [file join [temporaryDirectory] slow_last.txt] 4.60e9 \
        {{20e-9 8 4.55e9 1e-9} {60e-9 7 4.60e9 3e-9}} 100e-9]
    set figures [codes::measure $path]
    set expected [expr {[expected_settle 4.55e9 4.60e9 3e-9] * 1e9}]
    list [expr {abs([dict get $figures settle_ns] - $expected) < 1.2}] \
        [expr {[dict get $figures settle_ns] == [dict get $figures odd_8_to_7_ns]}]
} -cleanup {file delete -force $path} -result {1 1}

test codes-unsettled "a change still moving at the end of its segment fails" -body {
    set path [relaxing_waves [file join [temporaryDirectory] unsettled.txt] 4.60e9 \
        {{20e-9 8 4.55e9 15e-9}} 60e-9]
    codes::measure $path
} -cleanup {file delete -force $path} -returnCodes error -match glob -result "*still moves*"

test codes-missing "a missing file fails" -body {
    codes::measure [file join [temporaryDirectory] no_such_codes.txt]
} -returnCodes error -match glob -result "*missing*"

test codes-garbled "a garbled line fails" -body {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "time out code_low code3 odd"
    puts $channel "0 0.1 1.8 0 1.8"
    puts $channel "5e-12 nan? 1.8 0 1.8"
    close $channel
    codes::measure $path
} -cleanup {file delete -force $path} -returnCodes error -match glob -result "*not a number*"

test codes-no-lines "a file without the code lines fails" -body {
    set path [file join [temporaryDirectory] no_lines.txt]
    set channel [open $path w]
    puts $channel "time out"
    puts $channel "0 0.1"
    puts $channel "5e-12 0.2"
    close $channel
    codes::measure $path
} -cleanup {file delete -force $path} -returnCodes error -match glob -result "*no vector 'code_low'*"

test codes-no-change "a file without a code change fails" -body {
    set path [relaxing_waves [file join [temporaryDirectory] flat.txt] 4.60e9 {} 40e-9]
    codes::measure $path
} -cleanup {file delete -force $path} -returnCodes error -match glob -result "*no code change*"

cleanupTests
