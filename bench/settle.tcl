# Output settling of the settle run

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval settle {
    # Events of settle.spice: time, state before, mode after and end of its segment
    variable events {
        10e-9  enable  even 90e-9
        90e-9  even    exp  170e-9
        170e-9 exp     odd  250e-9
        250e-9 odd     even 330e-9
        330e-9 even    odd  410e-9
        410e-9 odd     exp  490e-9
        490e-9 exp     even 570e-9
        730e-9 no_pair exp  810e-9
    }

    # Least swing over the last 2 ns of a segment, half the swing row's limit.
    # A segment that ends below it has not started, and its swing never
    # falls below 90% of its own final value, so it would read as settled.
    variable floor 0.3
}

# Settling time of every event on OUTP - OUTN, as a list of {name seconds}
proc settle::times {waves} {
    variable events
    foreach name {time out} {
        if {![dict exists $waves $name]} {
            error "settle run has no vector '$name'"
        }
    }
    set times [dict get $waves time]
    set out [dict get $waves out]
    set result {}
    foreach {event before after stop} $events {
        if {[lindex $times end] < $stop} {
            error "settle run ends at [lindex $times end] s, before the segment end at $stop s"
        }
        set final [measure::swing $times $out [expr {$stop - 2e-9}] $stop]
        if {$final < $settle::floor} {
            error [format "t90_%s_to_%s: the swing is %.3f V at the segment end, below %.2f V, so the oscillator has not started" \
                       $before $after $final $settle::floor]
        }
        lappend result [list t90_${before}_to_${after} [measure::settle_time $times $out $event $stop]]
    }
    return $result
}

# Tail gate 50 ns after enable, against its operating point, over 1 ns
proc settle::gate_error {waves gateSettled} {
    variable events
    set start [expr {[lindex $events 0] + 49.5e-9}]
    set gateEarly [measure::mean [dict get $waves time] [dict get $waves tail_gate] $start [expr {$start + 1e-9}]]
    return [expr {abs($gateEarly - $gateSettled)}]
}

proc settle::report {folder} {
    set waves [measure::read_waves [file join $folder settle.txt]]
    set settles {}
    foreach item [settle::times $waves] {
        lassign $item name seconds
        lappend settles $seconds
        puts [format "%s_ns = %.2f" $name [expr {$seconds * 1e9}]]
    }
    puts [format "t90_max_ns = %.2f" [expr {[lindex [measure::worst $settles max] 0] * 1e9}]]

    set settled [measure::read_waves [file join $folder settle_op.txt] 1]
    set gateSettled [lindex [dict get $settled tail_gate] 0]
    puts [format "tail_gate_error_mv = %.3f" [expr {[settle::gate_error $waves $gateSettled] * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    settle::report [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
}
