# Phase drift measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench noise_drift.tcl]

# Crossings of a clock of 200 ps whose phase walks with diffusion D, and a drift
proc walk {diffusion count seed {drift 0.0}} {
    expr {srand($seed)}
    set period 200e-12
    set omega [expr {2.0 * acos(-1.0) / $period}]
    set x 0.0
    set crossings {}
    for {set n 0} {$n < $count} {incr n} {
        set gauss [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
        set x [expr {$x + sqrt($diffusion * $period) / $omega * $gauss}]
        lappend crossings [expr {$n * $period + $x + $drift * $n * $n}]
    }
    return $crossings
}

test difference-known "crossing differences pair the runs index by index" -body {
    drift::difference {1 2 3 4 5 6 7 8 9 10 11} {0 0 1 1 2 2 3 3 4 4}
} -result {1 2 2 3 3 4 4 5 5 6}

test difference-short "too few crossings fail" -body {
    drift::difference {1 2 3} {1 2 3}
} -returnCodes error -result "only 3 crossings to compare"

test structure-known "a single step of 1 ps reads in the lags that span it" -body {
    set values [lrepeat 10 0.0]
    for {set index 5} {$index < 10} {incr index} {
        lset values $index 1e-12
    }
    # Lag 2: two of the eight changes span the step
    format %.3e [drift::structure $values 2]
} -result 2.500e-25

test structure-long "a lag as long as the run fails" -body {
    drift::structure {0 0 0 0} 4
} -returnCodes error -match glob -result "lag of 4 periods*"

test diffusion-known "two walks of D = 100 rad^2/s read D within 25%" -body {
    lassign [drift::diffusion [walk 100.0 8000 7] [walk 100.0 8000 8] 200e-12 {5e-9 10e-9 20e-9 40e-9}] diffusion
    expr {abs($diffusion / 100.0 - 1.0) < 0.25}
} -result 1

test diffusion-double "walks of twice the diffusion read twice as much" -body {
    lassign [drift::diffusion [walk 100.0 8000 7] [walk 100.0 8000 8] 200e-12 {5e-9 10e-9 20e-9 40e-9}] single
    lassign [drift::diffusion [walk 200.0 8000 7] [walk 200.0 8000 8] 200e-12 {5e-9 10e-9 20e-9 40e-9}] double
    format %.2f [expr {$double / $single}]
} -result 2.00

test diffusion-drift "a drift that both runs share does not read as diffusion" -body {
    lassign [drift::diffusion [walk 100.0 8000 7 1e-19] [walk 100.0 8000 8 1e-19] 200e-12 {5e-9 10e-9 20e-9 40e-9}] withDrift
    lassign [drift::diffusion [walk 100.0 8000 7] [walk 100.0 8000 8] 200e-12 {5e-9 10e-9 20e-9 40e-9}] plain
    format %.3f [expr {$withDrift / $plain}]
} -result 1.000

test diffusion-same "two runs with the same seed give no diffusion and fail" -body {
    drift::diffusion [walk 100.0 2000 7] [walk 100.0 2000 7] 200e-12 {5e-9 10e-9}
} -returnCodes error -result "the phase change does not grow with the lag"

test updates-running "a source that steps every 25 ps updates 800 times in 20 ns" -body {
    set times {}
    set values {}
    for {set k 0} {$k < 60000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {int($t / 25e-12) % 7}]
    }
    drift::updates $times $values 20e-9 25e-12
} -result {799 800}

test updates-frozen "a source that freezes reads no updates in its late windows" -body {
    set times {}
    set values {}
    for {set k 0} {$k < 60000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {$t < 30e-9 ? int($t / 25e-12) : -1}]
    }
    lindex [drift::updates $times $values 20e-9 25e-12] 0
} -result 0

test updates-gap "a gap in the time points over a whole window reads no updates there" -body {
    set times {}
    set values {}
    for {set k 0} {$k < 80000} {incr k} {
        set t [expr {$k * 1e-12}]
        if {$t > 30e-9 && $t < 65e-9} {
            continue
        }
        lappend times $t
        lappend values [expr {int($t / 25e-12)}]
    }
    drift::updates $times $values 20e-9 25e-12
} -result {0 800}

test updates-short "a run shorter than a window fails" -body {
    drift::updates {0 1e-9} {0 1} 20e-9 25e-12
} -returnCodes error -result "the run is shorter than one update window"

test density-known "four sources of 1.8 uA held 25 ps give 6.5e-22 A^2/Hz at zero" -body {
    format %.3e [drift::source_density 0.0]
} -result 6.480e-22

test density-carrier "the hold's sinc takes 0.2 dB at 4.7 GHz" -body {
    format %.3f [expr {10.0 * log10([drift::source_density 4.7e9] / [drift::source_density 0.0])}]
} -result -0.198

test phase-noise-known "D = 4 pi^2 rad^2/s is -120 dBc/Hz at 1 MHz" -body {
    format %.2f [drift::phase_noise [expr {4.0 * acos(-1.0) ** 2}] 1e6]
} -result -120.00

test figures-missing "a missing bench log fails" -body {
    drift::read_figures /nonexistent/command.log
} -returnCodes error -result "bench log /nonexistent/command.log is missing"

cleanupTests
