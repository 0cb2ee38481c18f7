# Calibration FSM flow

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corners {slow fast}
    variable libraries {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable cellBudget 1000
    variable started [clock seconds]
}

# Print a progress line
proc flow::say {text} {
    variable started
    puts [format "flow: %4d s  %s" [expr {[clock seconds] - $started}] $text]
    flush stdout
}

# Read a report that must hold something
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "the report $path is empty"
    }
    return $text
}

# Split report_checks text into start, end and slack
proc flow::paths {text} {
    set found {}
    set start ""
    set end ""
    set open 0
    foreach line [split $text \n] {
        if {[regexp {^Startpoint:\s+(\S+)} $line -> name]} {
            if {$open} {
                error "a path from $start has no slack"
            }
            set start $name
            set end ""
            set open 1
        } elseif {[regexp {^Endpoint:\s+(\S+)} $line -> name]} {
            set end $name
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]} {
            if {!$open || $end eq ""} {
                error "a slack of '$value' belongs to no path"
            }
            if {![regexp {^-?\d+(\.\d+)?$} $value]} {
                error "the slack '$value' from $start is not a number"
            }
            lappend found [list $start $end $value]
            set open 0
        }
    }
    if {$open} {
        error "a path from $start has no slack"
    }
    if {[llength $found] == 0} {
        error "the report holds no path"
    }
    return $found
}

# Pick the worst path
proc flow::worst_path {text} {
    return [lindex [lsort -real -index 2 [paths $text]] 0]
}

# Read the router's last violation count
proc flow::route_violations {text} {
    set counts [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*("?[-\w.]+"?)} $text]
    if {[llength $counts] == 0} {
        error "the router's metrics give no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "the router's violation count '$count' is not a count"
    }
    return $count
}

# Time one corner with its own Liberty alone
proc flow::time_corner {library odb spef sdc folder corner} {
    read_liberty $library
    read_db $odb
    read_spef $spef
    set ::clock_tree_built 1
    read_sdc $sdc
    set_propagated_clock [all_clocks]

    report_checks -path_delay max -group_path_count 1 -digits 3 > [file join $folder setup_$corner.rpt]
    report_checks -path_delay min -group_path_count 1 -digits 3 > [file join $folder hold_$corner.rpt]

    # Count cells that drive a net (no fill, taps, decaps or diodes)
    set count 0
    foreach cell [get_cells *] {
        if {[llength [get_pins -quiet -of_objects $cell -filter "direction == output"]] > 0} {
            incr count
        }
    }
    set channel [open [file join $folder cells_$corner.rpt] w]
    puts $channel "cells = $count"
    close $channel
}

# Read a named figure
proc flow::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Check the environment
proc flow::check_tools {} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "$name is not set to a folder"
        }
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
}

# Find a corner's Liberty
proc flow::library {corner} {
    variable libraries
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $libraries $corner]]
    if {![file readable $path]} {
        error "no Liberty for the $corner corner at $path"
    }
    return $path
}

# Run ORFS to the final layout
proc flow::run_flow {work} {
    variable here
    set cores [expr {min(2, [exec nproc])}]
    set log [file join $work flow.log]
    set ::env(TMPDIR) /tmp
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
                     DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=$cores finish]
    say "ORFS on sky130hd, NUM_CORES=$cores, log in $log"
    set output [open $log w]
    set channel [open "|[list {*}$command] 2>@1" r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
            say "stage $stage ($script)"
        } elseif {[regexp {/synth\.sh \S*/(\S+)\.tcl} $line -> script]} {
            say "stage 1_synth ($script)"
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        set tail [lrange [split [read_report $log] \n] end-30 end]
        puts [join $tail \n]
        error "the flow failed, see $log"
    }
}

# Time each corner in its own session
proc flow::time_corners {work} {
    variable here
    variable corners
    set results [file join $work results sky130hd cal_fsm base]
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach path [list $odb $spef] {
        if {![file readable $path]} {
            error "the flow left no [file tail $path]"
        }
    }
    set sdc [file join $here cal_fsm.sdc]
    foreach corner $corners {
        say "timing the $corner corner"
        set library [library $corner]
        set session [join [list \
            [list source [file join $here cal_fsm.tcl]] \
            "if \{\[catch \{[list flow::time_corner $library $odb $spef $sdc $work $corner]\} message\]\} \{puts stderr \$message; exit 1\}" \
            "exit 0"] \n]
        set log [file join $work timing_$corner.log]
        if {[catch {exec openroad -no_init -no_splash -threads 1 << $session > $log 2>@1} message]} {
            error "timing the $corner corner failed, see $log"
        }
    }
}

# Build, time and report
proc flow::main {} {
    variable root
    variable corners
    variable cellBudget
    check_tools
    foreach corner $corners {
        library $corner
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }

    # Start from an empty run
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    run_flow $work
    time_corners $work

    # Report the worst of both corners
    set worst {}
    foreach check {setup hold} {
        set paths {}
        foreach corner $corners {
            lassign [worst_path [read_report [file join $work ${check}_$corner.rpt]]] start end slack
            say [format "%s at %s: %.3f ns, %s to %s" $check $corner $slack $start $end]
            lappend paths [list $start $end $slack]
        }
        dict set worst $check [lindex [lsort -real -index 2 $paths] 0 2]
    }
    set metrics [read_report [file join $work logs sky130hd cal_fsm base 5_2_route.json]]
    set violations [route_violations $metrics]
    set cells [figure [read_report [file join $work cells_slow.rpt]] cells]

    puts [format "setup_slack_ns = %.3f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.3f" [dict get $worst hold]]
    puts "route_violations = $violations"
    puts "cells = $cells"
    if {$cells >= $cellBudget} {
        say "$cells cells, over the budget of $cellBudget"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts "flow: FAILED, $message"
        exit 1
    }
}
