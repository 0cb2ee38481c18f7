# Core oscillation tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench core.tcl]

# Write a core.txt whose segments swing as given
#
# Each mode takes {frequency amplitude} for code 0 and code 15, on the pair
# that the mode swings; the other pair stays flat.
proc write_core {folder modes} {
    set pi [expr {acos(-1.0)}]
    set channel [open [file join $folder core.txt] w]
    puts $channel "time a1_a2 a1_b1"
    for {set index 0} {$index <= 24000} {incr index} {
        set t [expr {$index * 10e-12}]
        set segment [expr {min(2, int($t / 80e-9))}]
        set half [expr {min(1, int(($t - $segment * 80e-9) / 40e-9))}]
        lassign [lindex $modes $segment $half] frequency amplitude
        set value [expr {$amplitude * sin(2.0 * $pi * $frequency * $t)}]
        if {$segment == 1} {
            puts $channel "$t 0.0 $value"
        } else {
            puts $channel "$t $value 0.0"
        }
    }
    close $channel

    # Netlist of the simulated cells, with known tank wiring
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt other A1 VSS\nc0 A1 VSS 100f\n.ends\n.subckt lowtrio_core A1 A2 B1 B2 VSS"
    puts $channel "c1 A1 VSS 30f\nc2 a2 VSS 0.031p\nC3 B1 B2 2.5f\nc4 B2 VSS 1e-14\nc5 A1 x1/n 1.5f\n.ends"
    close $channel
}

test core-all "three modes at two codes each count three" -body {
    set folder [makeDirectory core_all]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.3}}}
    core::main $folder
} -match glob -output "*exp_code15_swing_v = 0.8*modes_oscillating = 3\n*"

test core-count "a mode stopped at one code does not count" -body {
    set folder [makeDirectory core_stopped]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.0}}}
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join [file dirname [info script]] .. bench core.tcl]
} -match glob -result "*odd_code15_ghz = 0.0000*modes_oscillating = 2\n*"

test core-frequency "frequencies are read to 0.1%, so a factor of 2 shows" -body {
    set folder [makeDirectory core_frequency]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.3}}}
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join [file dirname [info script]] .. bench core.tcl]]
    regexp {even_code0_ghz = (\S+)} $output -> even
    regexp {odd_code15_ghz = (\S+)} $output -> odd
    regexp {modes_oscillating = (\S+)} $output -> count
    list [expr {abs($even / 3.9 - 1) < 1e-3}] [expr {abs($odd / 4.3 - 1) < 1e-3}] $count
} -result {1 1 3}

test core-pair "a swing on the other pair is no oscillation of the mode" -body {
    set folder [makeDirectory core_pair]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.3}}}
    set channel [open [file join $folder core.txt] r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set swapped [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line t first second
        lappend swapped "$t $second $first"
    }
    set channel [open [file join $folder core.txt] w]
    puts $channel [join $swapped \n]
    close $channel
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join [file dirname [info script]] .. bench core.tcl]
} -match glob -result "*modes_oscillating = 0\n*"

test core-limits "swing and frequency limits hold on both sides" -body {
    list [core::oscillates 4e9 0.25] [core::oscillates 4e9 0.15] \
        [core::oscillates 1.5e9 0.5] [core::oscillates 8e9 0.5]
} -result {1 0 0 0}

test core-wiring "tank wiring sums each port's capacitors in fF, in any unit" -body {
    set folder [makeDirectory core_wiring]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.3}}}
    set totals [core::tank_wiring [file join $folder cells.spice]]
    lmap node {A1 A2 B1 B2} {format %.2f [dict get $totals $node]}
} -result {31.50 31.00 2.50 12.50}

test core-wiring-max "the largest tank wiring is printed" -body {
    set folder [makeDirectory core_wiring_max]
    write_core $folder {{{3.9e9 0.5} {3.2e9 0.4}} {{4.5e9 0.5} {3.7e9 0.4}} {{5.2e9 0.4} {4.3e9 0.3}}}
    core::main $folder
} -match glob -output "*b2_wiring_ff = 12.50\ntank_wiring_max_ff = 31.50\n"

test core-wiring-garbled "a capacitor without a value, or no core, fails" -body {
    set folder [makeDirectory core_wiring_garbled]
    set channel [open [file join $folder bad.spice] w]
    puts $channel ".subckt lowtrio_core A1 VSS\nc1 A1 VSS big\n.ends"
    close $channel
    set channel [open [file join $folder none.spice] w]
    puts $channel ".subckt other A1 VSS\nc1 A1 VSS 1f\n.ends"
    close $channel
    list [catch {core::tank_wiring [file join $folder bad.spice]}] [catch {core::tank_wiring [file join $folder none.spice]} message] \
        [string match "*has no complete subcircuit lowtrio_core" $message]
} -result {1 1 1}

test core-missing "a missing run fails with its file name" -body {
    core::main [makeDirectory core_empty]
} -returnCodes error -match glob -result "*core.txt is missing"

test core-garbled "a garbled run fails" -body {
    set folder [makeDirectory core_garbled]
    set channel [open [file join $folder core.txt] w]
    puts $channel "time a1_a2 a1_b1\n0 0.1 0.2\n1e-12 abc 0.3"
    close $channel
    core::main $folder
} -returnCodes error -match glob -result "*is not a number"

cleanupTests
