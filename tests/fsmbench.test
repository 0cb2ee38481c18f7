# Reading of the FSM bench

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] bench fsm.tcl]

namespace eval fsmbench {
    variable work [file join $root build tests fsmbench]
    variable sample {model at VDD/2: low 3.1571 to 3.7164, middle 3.6362 to 4.3163, high 4.3415 to 5.2016 GHz
band centres: 6 searches, 162 checks, 0 failures
FAIL low band centre (3.4367 GHz, window 10, TARGET 6873): FAIL is 1, the rule gives 0
reset inside a search: 11 searches, 208 checks, 3 failures
failures = 3
checks = 7097
bench/fsm/cal_fsm_bench.sv:675: $finish called at 10506297875000 (1fs)
}
    variable reset {unknown inputs in reset: 15 edges, 0 unknown output bits
120 cycles after release: DONE 1, 2 unknown output bits
unknown_outputs = 2
}
}

# Edit a sample log
proc fsmbench::edited {text args} {
    return [string map $args $text]
}

test fsmbench-1.1 {failures and checks read in their own places} -body {
    fsmbench::read_bench $fsmbench::sample
} -result {failures 3 checks 7097}

test fsmbench-1.2 {unknown outputs read right} -body {
    fsmbench::read_reset $fsmbench::reset
} -result {unknown_outputs 2}

test fsmbench-1.3 {missing failures line fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "failures = 3\n" ""]
} -returnCodes error -result {no line 'failures = N' was printed}

test fsmbench-1.4 {missing checks line fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "checks = 7097\n" ""]
} -returnCodes error -result {no line 'checks = N' was printed}

test fsmbench-1.5 {missing unknown_outputs line fails} -body {
    fsmbench::read_reset [fsmbench::edited $fsmbench::reset "unknown_outputs = 2\n" ""]
} -returnCodes error -result {no line 'unknown_outputs = N' was printed}

test fsmbench-1.6 {garbled failure count fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "failures = 3" "failures = 3x"]
} -returnCodes error -result {'failures = 3x' is not a count}

test fsmbench-1.7 {empty unknown_outputs count fails} -body {
    fsmbench::read_reset [fsmbench::edited $fsmbench::reset "unknown_outputs = 2" "unknown_outputs = "]
} -returnCodes error -result {'unknown_outputs = ' is not a count}

test fsmbench-1.8 {negative count fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "failures = 3" "failures = -3"]
} -returnCodes error -result {'failures = -3' is not a count}

test fsmbench-1.9 {count printed twice fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "checks = 7097\n" "checks = 7097\nfailures = 0\n"]
} -returnCodes error -result {'failures' was printed 2 times}

test fsmbench-1.10 {a bench that made no checks fails} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "checks = 7097" "checks = 0"]
} -returnCodes error -result {the bench made no checks}

test fsmbench-1.11 {a streamed line is not read as the count} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "failures = 3" "fsm: cal_fsm_bench: failures = 0"]
} -returnCodes error -result {no line 'failures = N' was printed}

test fsmbench-1.12 {a count with a leading zero reads as decimal} -body {
    fsmbench::read_bench [fsmbench::edited $fsmbench::sample "checks = 7097" "checks = 0710"]
} -result {failures 3 checks 710}

# Compile and run the reset test, which takes about a second
test fsmbench-2.1 {reset test compiles, runs and reads} -body {
    file mkdir $fsmbench::work
    set image [fsmbench::compile reset_test $fsmbench::work]
    fsmbench::read_reset [fsmbench::run reset_test $image $fsmbench::work]
} -result {unknown_outputs 0}

test fsmbench-2.2 {a run that vvp cannot load fails} -body {
    file mkdir $fsmbench::work
    set image [file join $fsmbench::work missing.vvp]
    file delete -force $image
    catch {fsmbench::run reset_test $image $fsmbench::work} message
    string match "vvp failed on reset_test:*" $message
} -result 1

cleanupTests
