# Phase-noise estimate tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench noise.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test shift-delay "crossings 1 ps late read +1 ps" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 40} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 + 1e-12}]
    }
    format %.3e [noise::mean_shift $reference $disturbed 2e-9 9e-9]
} -result 1.000e-12

test shift-advance "crossings 2 ps early read -2 ps" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 40} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 - 2e-12}]
    }
    format %.3e [noise::mean_shift $reference $disturbed 2e-9 9e-9]
} -result -2.000e-12

test shift-empty "a window with no crossings fails" -body {
    noise::mean_shift {0 1e-9} {0 1e-9} 5e-9 6e-9
} -returnCodes error -match glob -result "no crossings*"

test isf-sine "a sine ISF of peak 2 has rms sqrt(2) and no mean" -body {
    set samples {}
    for {set k 0} {$k < 8} {incr k} {
        lappend samples [expr {2.0 * sin($k * acos(-1.0) / 4.0)}]
    }
    lassign [noise::isf_terms $samples] rms mean
    list [format %.4f $rms] [format %.4f [expr {abs($mean)}]]
} -result {1.4142 0.0000}

test isf-offset "a constant ISF is all mean" -body {
    lassign [noise::isf_terms {-3 -3 -3 -3}] rms mean
    list [format %.1f $rms] [format %.1f $mean]
} -result {3.0 -3.0}

test groups-referral "device noise is referred to the probe and grouped" -body {
    # Transfer 1000 ohm: 1 uV/rtHz of output noise is 1 nA/rtHz at the probe
    set path [write_file noise.txt " frequency inoise_spectrum onoise_spectrum onoise.m.x1.xtail.xm1.msky130_fd_pr__pfet_01v8 onoise.m.x1.xtail.xm1.msky130_fd_pr__pfet_01v8.id onoise.m.x1.xcore.xpair1.xm1.msky130_fd_pr__nfet_01v8 onoise_r.x1.xcoil.r1\n 1e6 3e-9 3e-6 2e-6 1.9e-6 2e-6 1e-6\n"]
    set groups [noise::group_densities $path]
    list [format %.2e [dict get $groups tail]] [format %.2e [dict get $groups core]] [format %.2e [dict get $groups tank]]
} -result {4.00e-18 4.00e-18 1.00e-18}

test groups-garbled "a .noise file without its totals fails" -body {
    set path [write_file partial.txt " frequency onoise.m.x1.xm1\n 1e6 1e-6\n"]
    noise::group_densities $path
} -returnCodes error -match glob -result "*has no onoise_spectrum"

test phase-late "crossings 1 ps late at 4 GHz lag by 2 pi 4e9 1e-12 rad" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 80} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 + 1e-12}]
    }
    format %.5f [noise::phase $reference $disturbed 15e-9 4e9]
} -result -0.02513

test change-sign "a reading that grows or shrinks by a fifth reads +20 or -20%" -body {
    list [format %.1f [noise::change_pct 10.0 12.0]] [format %.1f [noise::change_pct 10.0 8.0]] \
        [format %.1f [noise::change_pct -10.0 -12.0]]
} -result {20.0 -20.0 -20.0}

test change-zero "a zero first reading fails" -body {
    noise::change_pct 0.0 1.0
} -returnCodes error -result "no first reading to compare with"

test injection-params "injection times are numbered per node and charged only when injected" -body {
    set plan {60e-9 a1 65e-9 a1 100e-9 m 120e-9 m}
    set charged [noise::injection_params $plan 140e-9 1]
    set reference [noise::injection_params $plan 140e-9 0]
    list [dict get $charged t_a1_1] [dict get $charged t_m_0] [dict get $charged t_m_1] \
        [dict get $charged q_m] [dict get $reference q_a1] [dict get $reference t_stop]
} -result {6.500000e-08 1.000000e-07 1.200000e-07 2.000000e-15 0 1.400000e-07}

cleanupTests
