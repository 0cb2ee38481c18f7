# Output settling measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench settle.tcl]

# Write a settle.txt-like file of a 2 GHz carrier sampled at its peaks
#
# After each event of the settle schedule the amplitude ramps from zero to
# its final value over that event's ramp time, given in schedule order, and
# it is zero in the no-pair state from 570 to 730 ns. The tail gate sits at
# gate, with a step of kick volts from the enable to 40 ns after it.
proc ramping_waves {path ramps {stop 810e-9} {gate 0.9} {kick 0.0}} {
    set step 0.25e-9
    set starts {}
    foreach {event before after end} $settle::events {
        lappend starts $event
    }
    set channel [open $path w]
    puts $channel "time out tail_gate"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set amplitude 0.0
        foreach start $starts ramp $ramps {
            if {$t >= $start} {
                set amplitude [expr {min(1.0, ($t - $start) / $ramp)}]
            }
        }
        if {$t >= 570e-9 && $t < 730e-9} {
            set amplitude 0.0
        }
        set sign [expr {$index % 2 ? -1.0 : 1.0}]
        set level [expr {$t >= 10e-9 && $t < 50e-9 ? $gate + $kick : $gate}]
        puts $channel [format "%.6e %.6e %.6e" $t [expr {0.7 * $amplitude * $sign}] $level]
    }
    close $channel
    return $path
}

proc settle_ns {path} {
    set result {}
    foreach item [settle::times [measure::read_waves $path]] {
        lassign $item name seconds
        lappend result $name [expr {round($seconds * 1e10) / 10.0}]
    }
    return $result
}

test settle-known "each ramp settles at 90% of its length after its own event, within a bin" -body {
    set ramps {4e-9 6e-9 8e-9 10e-9 12e-9 14e-9 16e-9 30e-9}
    set path [ramping_waves [file join [temporaryDirectory] known.txt] $ramps]
    lmap {name ns} [settle_ns $path] ramp $ramps {
        expr {abs($ns - 0.9 * $ramp * 1e9) <= 0.5}
    }
} -result {1 1 1 1 1 1 1 1}

test settle-worst-last "the slow start after the no-pair state is the worst" -body {
    set path [ramping_waves [file join [temporaryDirectory] last.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 40e-9}]
    set seconds [lmap item [settle::times [measure::read_waves $path]] {lindex $item 1}]
    lassign [measure::worst $seconds max] worst index
    list [expr {round($worst * 1e10) / 10.0}] $index
} -result {36.0 7}

test settle-worst-first "a slow enable is the worst when the later events are quick" -body {
    set path [ramping_waves [file join [temporaryDirectory] first.txt] {40e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9}]
    set seconds [lmap item [settle::times [measure::read_waves $path]] {lindex $item 1}]
    lassign [measure::worst $seconds max] worst index
    list [expr {round($worst * 1e10) / 10.0}] $index
} -result {36.0 0}

test settle-no-pair-segment "the no-pair state is not read as a segment of the even mode before it" -body {
    set path [ramping_waves [file join [temporaryDirectory] segment.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9}]
    dict get [settle_ns $path] t90_exp_to_even
} -result 3.5

test settle-gate-error "the tail gate error is read 50 ns after enable, in volts and with its sign dropped" -body {
    set high [ramping_waves [file join [temporaryDirectory] gate_high.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9} 810e-9 0.9 0.0]
    set kicked [ramping_waves [file join [temporaryDirectory] gate_kicked.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9} 810e-9 0.9 -0.2]
    list [format %.4f [settle::gate_error [measure::read_waves $high] 0.902]] \
        [format %.4f [settle::gate_error [measure::read_waves $high] 0.898]] \
        [format %.4f [settle::gate_error [measure::read_waves $kicked] 0.9]]
} -result {0.0020 0.0020 0.0000}

test settle-not-started "a segment that ends before the oscillator has grown fails" -body {
    set path [ramping_waves [file join [temporaryDirectory] dead.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 1e-6}]
    settle::times [measure::read_waves $path]
} -returnCodes error -result "t90_no_pair_to_exp: the swing is 0.112 V at the segment end, below 0.30 V, so the oscillator has not started"

test settle-short-run "a run that stops before the last segment ends fails" -body {
    set path [ramping_waves [file join [temporaryDirectory] short.txt] {4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9} 780e-9]
    settle::times [measure::read_waves $path]
} -returnCodes error -match glob -result "*before the segment end at 810e-9 s"

test settle-no-output "a run without the output vector fails" -body {
    set path [file join [temporaryDirectory] no_out.txt]
    set channel [open $path w]
    puts $channel "time a1_a2 tail_gate\n0 0 0.9\n1e-9 0.1 0.9"
    close $channel
    settle::times [measure::read_waves $path]
} -returnCodes error -result "settle run has no vector 'out'"

test settle-missing "a missing run fails with its file name" -body {
    settle::report [makeDirectory empty_settle]
} -returnCodes error -match glob -result "*settle.txt is missing"

cleanupTests
