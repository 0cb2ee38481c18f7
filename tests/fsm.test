# Mode search testbench

package require tcltest
namespace import ::tcltest::*

namespace eval fsm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests fsm]
    variable image [file join $work cal_fsm_tb.vvp]
    variable output {}
}

# Compile the testbench with iverilog
proc fsm::compile {} {
    variable root
    variable work
    variable image
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not installed, so the FSM testbench cannot be compiled"
    }
    file mkdir $work
    file delete -force $image
    set sources [list [file join $root rtl cal_fsm.sv] [file join $root rtl edge_counter.sv] [file join $root tests fsm cal_fsm_tb.sv]]
    puts "fsm: compiling [llength $sources] sources"
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return [file exists $image]
}

# Run the testbench with vvp and keep what it prints
proc fsm::run {} {
    variable image
    variable output
    if {[auto_execok vvp] eq ""} {
        error "vvp is not installed, so the FSM testbench cannot run"
    }
    if {![file exists $image]} {
        error "the FSM testbench was not compiled"
    }
    puts "fsm: running the testbench (about 20 s)"
    set channel [open "|vvp -n [list $image] 2>@1" r]
    set output {}
    while {[gets $channel line] >= 0} {
        if {![string match "*\$finish called*" $line]} {
            puts "fsm:   $line"
        }
        append output $line \n
    }
    if {[catch {close $channel} message]} {
        error "vvp failed: $message"
    }
    return [string match "*\$finish called*" $output]
}

# Read one count that the testbench printed
proc fsm::count {name} {
    variable output
    if {![regexp -line "^$name = (\\d+)$" $output -> value]} {
        error "the FSM testbench printed no count of $name"
    }
    return $value
}

test fsm-1.1 {testbench compiles} -body {
    fsm::compile
} -result 1

test fsm-1.2 {testbench runs to its end} -body {
    fsm::run
} -result 1

test fsm-1.3 {every band centre over scale and phase gets its own band} -body {
    list [expr {[fsm::count checks] > 30000}] [fsm::count failures]
} -result {1 0}

test fsm-1.4 {no output is unknown in reset} -body {
    fsm::count unknown_outputs
} -result 0

test fsm-1.5 {sweep reaches the single-edge misses and both-edge ties} -body {
    list [expr {[fsm::count single_edge_misses] > 0}] [expr {[fsm::count both_edge_ties] > 0}]
} -result {1 1}

test fsm-1.6 {mode_done follows reset release after 17 reference cycles} -body {
    fsm::count done_cycles
} -result 17

test fsm-1.7 {count fails on output without the count} -body {
    set saved $fsm::output
    set fsm::output "checks = 12\nfailures\n"
    set caught [catch {fsm::count failures} message]
    set fsm::output $saved
    list $caught $message
} -result {1 {the FSM testbench printed no count of failures}}

# Reading of the search bench's logs
source [file join $fsm::root bench search read.tcl]

set fsm::log {cal_fsm: mode 2 count 31 target 28 at 270.135 ns
cal_fsm: mode 1 count 27 target 28 at 520.133 ns
cal_fsm: mode_done mode 1 at 520.133 ns
No. of Data Rows : 64069
done_at             =  5.202588e-07
en_outer_at         =  1.617324e+00
en_inner_at         =  -1.592237e-03
sw_even_at          =  1.798479e+00
sw_exp_at           =  -1.641454e-04
sw_odd_at           =  -1.641460e-04
Total analysis time (seconds) = 182.66
}

# Edit the sample log
proc fsm::edited {args} {
    variable log
    return [string map $args $log]
}

test search-1.1 {log of a low band search} -body {
    set outcome [search::read_log $fsm::log 1.8]
    list [dict get $outcome chosen] [dict get $outcome counts] \
        [dict get $outcome done_at] [dict get $outcome analysis_s]
} -result {1 {2 31 1 27} 5.202588e-07 182.66}

test search-1.2 {log of a high band search} -body {
    set text [fsm::edited "mode 1 count 27" "mode 3 count 36" "mode_done mode 1" "mode_done mode 3" \
                  "sw_even_at          =  1.798479e+00" "sw_even_at          =  1.0e-03" \
                  "sw_odd_at           =  -1.641460e-04" "sw_odd_at           =  1.79e+00"]
    set outcome [search::read_log $text 1.8]
    list [dict get $outcome chosen] [dict get $outcome counts]
} -result {3 {2 31 3 36}}

test search-1.3 {log without mode_done fails} -body {
    search::read_log [fsm::edited "done_at             =  5.202588e-07" \
                          " meas tran done_at when v(mode_done)=0.9 rise=1 failed!"] 1.8
} -returnCodes error -result {the run ended without mode_done}

test search-1.4 {garbled time of mode_done fails} -body {
    search::read_log [fsm::edited "5.202588e-07" "5.20.2588e-07"] 1.8
} -returnCodes error -result {the run ended without mode_done}

test search-1.5 {mode line between the rails fails} -body {
    search::read_log [fsm::edited "en_outer_at         =  1.617324e+00" \
                          "en_outer_at         =  9.0e-01"] 1.8
} -returnCodes error -result {en_outer is at 0.900 V after mode_done, neither high nor low}

test search-1.6 {mode lines of two modes at once fail} -body {
    search::read_log [fsm::edited "en_inner_at         =  -1.592237e-03" \
                          "en_inner_at         =  1.7e+00"] 1.8
} -returnCodes error -result {the mode lines 11100 select no mode}

test search-1.7 {missing count fails} -body {
    search::read_log [fsm::edited "cal_fsm: mode 1 count 27 target 28 at 520.133 ns\n" ""] 1.8
} -returnCodes error -result {the FSM reported 1 counts, not 2}

test search-1.8 {FSM outcome against the mode lines} -body {
    search::read_log [fsm::edited "mode_done mode 1" "mode_done mode 2"] 1.8
} -returnCodes error -result {the FSM reported mode 2 and the mode lines show mode 1}

test search-1.9 {ngspice error fails} -body {
    search::read_log "Error: unknown subckt: x1 lowtrio\n$fsm::log" 1.8
} -returnCodes error -result {ngspice reported 'Error: unknown subckt: x1 lowtrio'}

test search-1.10 {thresholds follow the supply} -body {
    search::read_log $fsm::log 2.1
} -returnCodes error -result {en_outer is at 1.617 V after mode_done, neither high nor low}

set fsm::modelLog {cal_fsm: mode 2 count 30 target 28 at 270.050 ns
cal_fsm: mode 1 count 26 target 28 at 520.050 ns
model_search: mode 2 at 535.675 ns
bench/search/model_search_tb.sv:98: $finish called at 535675000 (1fs)
}

test search-2.1 {model log of a tie kept in the middle band} -body {
    set outcome [search::read_model_log $fsm::modelLog]
    list [dict get $outcome chosen] [dict get $outcome counts]
} -result {2 {2 30 1 26}}

test search-2.2 {unfinished model search fails} -body {
    search::read_model_log [string map {"model_search: mode 2 at 535.675 ns" "model_search: unfinished"} $fsm::modelLog]
} -returnCodes error -result {the model search ended without mode_done}

test search-2.3 {model log without an outcome fails} -body {
    search::read_model_log [string map {"model_search: mode 2 at 535.675 ns\n" ""} $fsm::modelLog]
} -returnCodes error -result {the model testbench printed no outcome}

test search-2.4 {garbled model mode fails} -body {
    search::read_model_log [string map {"model_search: mode 2" "model_search: mode x"} $fsm::modelLog]
} -returnCodes error -result {the model search chose mode 'x'}

test search-2.5 {missing model count fails} -body {
    search::read_model_log [string map {"cal_fsm: mode 1 count 26 target 28 at 520.050 ns\n" ""} $fsm::modelLog]
} -returnCodes error -result {the model search reported 1 counts, not 2}

test search-2.6 {one disagreement counted in either order} -body {
    set transistor {low 1 middle 2 high 3}
    set model {low 2 middle 2 high 3}
    list [search::disagreements $transistor $model] [search::disagreements $model $transistor]
} -result {1 1}

test search-2.7 {agreement counts zero} -body {
    search::disagreements {low 1 middle 2 high 3} {high 3 low 1 middle 2}
} -result 0

test search-2.8 {a target missing from the model fails} -body {
    search::disagreements {low 1 middle 2 high 3} {low 1 middle 2}
} -returnCodes error -result {the transistor targets high low middle and the model targets low middle differ}

cleanupTests
