# Flow report tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval flowcases {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
}
source [file join $flowcases::here .. flow cal_fsm.tcl]

# Read one of the stored reports
proc flowcases::text {name} {
    variable cases
    return [flow::read_report [file join $cases flow_$name.txt]]
}

test flow-worse-first "the worse of two slacks is picked when it comes first" -body {
    flow::worst_path [flowcases::text setup_worse_first]
} -result {{fall_count[1]$_DFFE_NN0P_} {fall_count[17]$_DFFE_NN0P_} 0.545}

test flow-worse-last "the worse of two slacks is picked when it comes last" -body {
    flow::worst_path [flowcases::text setup_worse_last]
} -result {{fall_count[1]$_DFFE_NN0P_} {fall_count[17]$_DFFE_NN0P_} 0.545}

test flow-both-paths "every path of the report is read" -body {
    llength [flow::paths [flowcases::text setup_worse_first]]
} -result 2

test flow-negative "a violated slack keeps its sign" -body {
    lindex [flow::worst_path [flowcases::text hold_violated]] 2
} -result -0.042

test flow-missing "a report that was never written fails" -body {
    flowcases::text setup_absent
} -returnCodes error -match glob -result "no report at *flow_setup_absent.txt"

test flow-no-paths "a report without paths fails" -body {
    flow::worst_path [flowcases::text setup_none]
} -returnCodes error -result "the report holds no path"

test flow-truncated "a path cut off before its slack fails" -body {
    flow::worst_path [flowcases::text setup_truncated]
} -returnCodes error -result {a path from gate$_DFFE_PN0P_ has no slack}

test flow-garbled "a slack that is not a number fails" -body {
    flow::worst_path [flowcases::text setup_garbled]
} -returnCodes error -result {the slack '---' from fall_count[1]$_DFFE_NN0P_ is not a number}

test flow-empty "an empty report fails" -setup {
    set path [makeFile "" flow_empty.rpt]
} -body {
    flow::read_report $path
} -cleanup {
    removeFile flow_empty.rpt
} -returnCodes error -match glob -result "the report * is empty"

test flow-route-final "the router's final count is read, not an iteration's" -body {
    flow::route_violations [flowcases::text route_metrics]
} -result 3

test flow-route-unfinished "metrics without a final count fail" -body {
    flow::route_violations [flowcases::text route_unfinished]
} -returnCodes error -result "the router's metrics give no violation count"

test flow-figure "a figure line is read by its name" -body {
    flow::figure "cells = 2566\n" cells
} -result 2566

test flow-figure-missing "a missing figure fails" -body {
    flow::figure "cells = many\n" cells
} -returnCodes error -result "no figure cells"

cleanupTests
