# Oscillating modes of the core run

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval core {
    # Segments of core.spice: mode, swinging pair, start of its 80 ns
    variable segments {
        even a1_a2 0
        exp  a1_b1 80e-9
        odd  a1_a2 160e-9
    }
    variable halfTime 40e-9
    variable readTime 15e-9

    # Least differential swing, and the frequencies that a tank mode can take
    variable minimumSwing 0.2
    variable lowestFrequency 2.0e9
    variable highestFrequency 7.0e9
}

# A stretch oscillates when it swings and its frequency is a tank mode's
proc core::oscillates {frequency swing} {
    variable minimumSwing
    variable lowestFrequency
    variable highestFrequency
    return [expr {$swing >= $minimumSwing && $frequency >= $lowestFrequency
        && $frequency <= $highestFrequency}]
}

# Frequency and swing of the last stretch of one half-segment, zeros when still
proc core::read_stretch {times values stop} {
    variable readTime
    set start [expr {$stop - $readTime}]
    set swing [measure::swing $times $values $start $stop]
    if {[catch {measure::frequency $times $values $start $stop} frequency]} {
        set frequency 0.0
    }
    return [list $frequency $swing]
}

# Wiring capacitance on each tank port of the simulated core, in fF
#
# Sums the capacitors of the lowtrio_core subcircuit in a netlist that touch
# a tank port. A capacitor between two tank ports counts for both.
proc core::tank_wiring {path} {
    set totals [dict create A1 0.0 A2 0.0 B1 0.0 B2 0.0]
    foreach words [lindex [netlist::subckt $path lowtrio_core] 1] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        lassign $words name nodeA nodeB value
        if {![regexp -nocase {^([0-9.eE+-]+)(f|p)?$} $value -> number unit]
            || ![string is double -strict $number]} {
            error "$path: capacitor $name has no value in fF or pF: $value"
        }
        set femto [expr {$number * ([string tolower $unit] eq "p" ? 1000.0 : ($unit eq "" ? 1e15 : 1.0))}]
        foreach node [lsort -unique [list [string toupper $nodeA] [string toupper $nodeB]]] {
            if {[dict exists $totals $node]} {
                dict set totals $node [expr {[dict get $totals $node] + $femto}]
            }
        }
    }
    return $totals
}

# Count the modes that oscillate at code 0 and at code 15
proc core::main {folder} {
    variable segments
    variable halfTime
    set waves [measure::read_waves [file join $folder core.txt]]
    set times [dict get $waves time]
    set count 0
    foreach {mode pair start} $segments {
        if {![dict exists $waves $pair]} {
            error "core.txt has no column $pair"
        }
        set values [dict get $waves $pair]
        set both 1
        foreach code {0 15} stop [list [expr {$start + $halfTime}] [expr {$start + 2 * $halfTime}]] {
            lassign [core::read_stretch $times $values [expr {$stop - 0.5e-9}]] frequency swing
            puts [format "%s_code%d_ghz = %.4f" $mode $code [expr {$frequency / 1e9}]]
            puts [format "%s_code%d_swing_v = %.3f" $mode $code $swing]
            set both [expr {$both && [core::oscillates $frequency $swing]}]
        }
        incr count $both
    }
    puts "modes_oscillating = $count"

    # Wiring on the tank nodes
    set wiring [core::tank_wiring [file join $folder cells.spice]]
    dict for {node femto} $wiring {
        puts [format "%s_wiring_ff = %.2f" [string tolower $node] $femto]
    }
    puts [format "tank_wiring_max_ff = %.2f" [tcl::mathfunc::max {*}[dict values $wiring]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    core::main $env(SIGNOFF_DIR)
}
