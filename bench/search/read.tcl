# Mode search log reading

namespace eval search {
    # Mode lines {en_outer en_inner sw_even sw_exp sw_odd} of each mode number
    variable modeLines {
        1 {1 0 1 0 0}
        2 {0 1 0 1 0}
        3 {1 0 0 0 1}
    }
}

# Read the outcome of one run from its ngspice log
#
# Returns a dict with the mode chosen by the mode lines at the macro, the
# two counts as {mode count mode count}, the time of mode_done in seconds
# and the analysis time in seconds (empty when the log has none).
proc search::read_log {text vdd} {
    variable modeLines

    # Require mode_done and a clean log
    if {![regexp -line {^\s*done_at\s*=\s*(\S+)} $text -> doneAt]
            || ![string is double -strict $doneAt]} {
        error "the run ended without mode_done"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\y|^\s*error:|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }

    # Read the mode lines after mode_done
    set levels {}
    foreach line {en_outer en_inner sw_even sw_exp sw_odd} {
        if {![regexp -line "^\\s*${line}_at\\s*=\\s*(\\S+)" $text -> volts]
                || ![string is double -strict $volts]} {
            error "no level of $line after mode_done"
        }
        if {$volts > 0.8 * $vdd} {
            lappend levels 1
        } elseif {$volts < 0.2 * $vdd} {
            lappend levels 0
        } else {
            error "$line is at [format %.3f $volts] V after mode_done, neither high nor low"
        }
    }
    set chosen 0
    foreach {mode lines} $modeLines {
        if {$levels eq $lines} {
            set chosen $mode
        }
    }
    if {$chosen == 0} {
        error "the mode lines [join $levels {}] select no mode"
    }

    # Check the counts and the mode that the FSM reported
    set counts {}
    foreach {all mode count} [regexp -all -inline -line \
                                  {^cal_fsm: mode ([123]) count (\d+) target \d+ at} $text] {
        lappend counts $mode $count
    }
    if {[llength $counts] != 4} {
        error "the FSM reported [expr {[llength $counts] / 2}] counts, not 2"
    }
    if {![regexp -line {^cal_fsm: mode_done mode (\d) at} $text -> reported]} {
        error "the FSM reported no outcome"
    }
    if {$reported != $chosen} {
        error "the FSM reported mode $reported and the mode lines show mode $chosen"
    }

    set analysis {}
    regexp -line {Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> analysis
    return [dict create chosen $chosen counts $counts done_at $doneAt analysis_s $analysis]
}

# Read the outcome of one model search from what its testbench printed
#
# Returns a dict with the chosen mode and the two counts as {mode count mode count}.
proc search::read_model_log {text} {
    if {[regexp -line {^model_search: unfinished} $text]} {
        error "the model search ended without mode_done"
    }
    if {![regexp -line {^model_search: mode (\S+) at} $text -> chosen]} {
        error "the model testbench printed no outcome"
    }
    if {$chosen ni {1 2 3}} {
        error "the model search chose mode '$chosen'"
    }
    set counts {}
    foreach {all mode count} [regexp -all -inline -line \
                                  {^cal_fsm: mode ([123]) count (\d+) target \d+ at} $text] {
        lappend counts $mode $count
    }
    if {[llength $counts] != 4} {
        error "the model search reported [expr {[llength $counts] / 2}] counts, not 2"
    }
    return [dict create chosen $chosen counts $counts]
}

# Count the targets whose model mode differs from the transistor mode
proc search::disagreements {transistor model} {
    if {[lsort [dict keys $transistor]] ne [lsort [dict keys $model]]} {
        error "the transistor targets [lsort [dict keys $transistor]] and the model targets [lsort [dict keys $model]] differ"
    }
    set count 0
    dict for {name mode} $transistor {
        if {$mode != [dict get $model $name]} {
            incr count
        }
    }
    return $count
}
