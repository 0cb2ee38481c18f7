# Settling times of the settle run

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Events of settle.spice: time, mode after it, and the node pair that swings in that mode
set events {
    10e-9  even a1_a2
    90e-9  exp  a1_b1
    170e-9 odd  a1_a2
    250e-9 even a1_a2
    330e-9 odd  a1_a2
    410e-9 exp  a1_b1
    490e-9 even a1_a2
}
set stopTime 570e-9

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set waves [measure::read_waves [file join $folder settle.txt]]
set times [dict get $waves time]

# Settle each segment on its own pair
set settles {}
set previous enable
set eventList [concat $events [list $stopTime none none]]
for {set index 0} {$index < [llength $events] / 3} {incr index} {
    lassign [lrange $eventList [expr {3 * $index}] [expr {3 * $index + 2}]] event mode pair
    set stop [lindex $eventList [expr {3 * $index + 3}]]
    set settle [measure::settle_time $times [dict get $waves $pair] $event $stop]
    lappend settles $settle
    puts [format "t90_%s_to_%s_ns = %.2f" $previous $mode [expr {$settle * 1e9}]]
    set previous $mode
}
puts [format "t90_max_ns = %.2f" [expr {[lindex [measure::worst $settles max] 0] * 1e9}]]

# Compare the tail gate 50 ns after enable with its operating point, over 1 ns
set enableTime [lindex $events 0]
set start [expr {$enableTime + 49.5e-9}]
set gateEarly [measure::mean $times [dict get $waves tail_gate] $start [expr {$start + 1e-9}]]
set settled [measure::read_waves [file join $folder settle_op.txt] 1]
set gateSettled [lindex [dict get $settled tail_gate] 0]
puts [format "tail_gate_error_mv = %.3f" [expr {abs($gateEarly - $gateSettled) * 1e3}]]
