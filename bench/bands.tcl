# Band figures from the bands runs

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval bands {
    # Sweep timing of bands.spice in seconds, each one a deck parameter
    variable timing {
        t_start 50.01e-9
        t_code_settle 10e-9
        t_read 2e-9
        t_tune_settle 40e-9
        max_step 5e-12
    }

    # Guard before each code or tune edge
    variable guard 0.05e-9
    variable codes 16
    variable modes {even exp odd}

    # Held points of the check run as mode, code and tune level
    variable heldPoints {
        even 0 high  even 12 low  even 8 below  even 8 above  even 15 mid
        exp 0 high   exp 12 low   exp 8 below   exp 8 above
        odd 0 high   odd 12 low   odd 8 below   odd 8 above   odd 0 mid
    }
    variable heldRead {60e-9 70e-9}
}

# Gray code of a slot number
proc bands::gray {slot} {
    return [expr {$slot ^ ($slot >> 1)}]
}

# Every read of one mode run in time order, as {code tune start stop}
#
# Tune levels are low (0.2 V), below (mid - 0.3 V), mid, above
# (mid + 0.3 V) and high (vdd - 0.2 V). The slots follow bands.spice.
proc bands::schedule {timing} {
    variable guard
    dict with timing {}
    set slot [expr {$t_code_settle + $t_read}]
    set passA [expr {$t_start - $t_code_settle}]
    set endA [expr {$passA + 16 * $slot}]
    set passB [expr {$endA + 2 * ($t_tune_settle + $t_read) - $slot}]
    set endB [expr {$passB + 16 * $slot}]
    set passC [expr {$endB + $t_tune_settle + $t_read - $slot}]
    set endC [expr {$passC + 16 * $slot}]
    set reads {}

    # Pass A forward at the low level
    for {set n 0} {$n < 16} {incr n} {
        set start [expr {$passA + $n * $slot + $t_code_settle}]
        lappend reads [list [bands::gray $n] low $start [expr {$start + $t_read - $guard}]]
    }

    # Code 8 below mid
    set start [expr {$endA + $t_tune_settle}]
    lappend reads [list 8 below $start [expr {$start + $t_read - $guard}]]

    # Pass B backward at mid
    for {set n 0} {$n < 16} {incr n} {
        set start [expr {$passB + $n * $slot + $t_code_settle}]
        lappend reads [list [bands::gray [expr {15 - $n}]] mid $start [expr {$start + $t_read - $guard}]]
    }

    # Pass C forward at the high level
    for {set n 0} {$n < 16} {incr n} {
        set start [expr {$passC + $n * $slot + $t_code_settle}]
        lappend reads [list [bands::gray $n] high $start [expr {$start + $t_read - $guard}]]
    }

    # Code 8 above mid
    set start [expr {$endC + $t_tune_settle}]
    lappend reads [list 8 above $start [expr {$start + $t_read - $guard}]]
    return $reads
}

# Stop time of a run
proc bands::stop_time {timing} {
    return [lindex [bands::schedule $timing] end end]
}

# Timing from the defaults and any SIGNOFF_<NAME> override of a deck parameter
proc bands::timing_in_use {} {
    variable timing
    global env
    set result $timing
    foreach name [dict keys $timing] {
        set key SIGNOFF_[string toupper $name]
        if {[info exists env($key)] && $env($key) ne ""} {
            dict set result $name [decks::seconds $env($key)]
        }
    }
    return $result
}

# Frequencies of one mode by code, {low mid high} each, code 8 below and above, swings at mid
proc bands::measure_mode {path timing} {
    set waves [measure::read_waves $path]
    set times [dict get $waves time]
    set values [dict get $waves out]
    set found [dict create]
    set swings {}
    foreach read [bands::schedule $timing] {
        lassign $read code tune start stop
        if {[catch {measure::frequency $times $values $start $stop} f]} {
            error "$path, code $code, tune $tune: $f"
        }
        dict set found $code $tune $f
        if {$tune eq "mid"} {
            lappend swings [measure::swing $times $values $start $stop]
        }
    }
    set frequencies {}
    for {set code 0} {$code < 16} {incr code} {
        set row {}
        foreach tune {low mid high} {
            lappend row [dict get $found $code $tune]
        }
        lappend frequencies $row
    }
    set code8 [list [dict get $found 8 below] [dict get $found 8 above]]
    return [dict create frequencies $frequencies code8 $code8 swings $swings]
}

# Figures from the measured modes, given low to high band
proc bands::figures {measured} {
    variable modes
    set bandLow {}
    set bandHigh {}
    set fineRatios {}
    set swingsAll {}
    set figures [dict create]
    foreach mode $modes {
        set frequencies [dict get $measured $mode frequencies]
        set all [concat {*}$frequencies [dict get $measured $mode code8]]
        lappend bandLow [lindex [measure::worst $all min] 0]
        lappend bandHigh [lindex [measure::worst $all max] 0]
        lappend swingsAll {*}[dict get $measured $mode swings]

        # Cover each code step with the varactor of the code below it
        for {set code 0} {$code < [llength $frequencies] - 1} {incr code} {
            lassign [lindex $frequencies $code] fLow fMid fHigh
            set fNext [lindex $frequencies [expr {$code + 1}] 1]
            lappend fineRatios [measure::fine_over_step $fLow $fMid $fHigh $fNext]
        }
        dict set figures ${mode}_low_ghz [expr {[lindex $bandLow end] / 1e9}]
        dict set figures ${mode}_high_ghz [expr {[lindex $bandHigh end] / 1e9}]
    }
    dict set figures f_min_ghz [expr {[lindex [measure::worst $bandLow min] 0] / 1e9}]
    dict set figures f_max_ghz [expr {[lindex [measure::worst $bandHigh max] 0] / 1e9}]
    dict set figures overlap_low_mid_pct [measure::overlap_pct [lindex $bandHigh 0] [lindex $bandLow 1]]
    dict set figures overlap_mid_high_pct [measure::overlap_pct [lindex $bandHigh 1] [lindex $bandLow 2]]
    dict set figures fine_over_step [lindex [measure::worst $fineRatios min] 0]
    dict set figures swing_min_vpp [lindex [measure::worst $swingsAll min] 0]
    return $figures
}

# Frequency of one measured mode at a code and tune level
proc bands::point {measured mode code tune} {
    switch -- $tune {
        below {return [lindex [dict get $measured $mode code8] 0]}
        above {return [lindex [dict get $measured $mode code8] 1]}
    }
    set column [lsearch -exact {low mid high} $tune]
    if {$column < 0} {
        error "no tune level $tune"
    }
    return [lindex [dict get $measured $mode frequencies] $code $column]
}

# Run the three modes in parallel, then measure them and print every figure
proc bands::main {folder} {
    variable modes
    global env
    set timing [bands::timing_in_use]
    set template [file join [file dirname [file normalize [info script]]] bands.spice]
    set params [dict create]
    dict for {name value} $timing {
        dict set params $name [format %.6g $value]
    }
    set runs {}
    set index 0
    foreach mode $modes {
        lappend runs [decks::prepare $template [file join $folder $mode] [dict merge $params [dict create mode $index]]]
        incr index
    }
    puts [format "bands: running %d modes to %.0f ns, %.0f ns a code, %.0f ns a tune step, %.2f ps steps" \
              [llength $runs] [expr {[bands::stop_time $timing] * 1e9}] \
              [expr {[dict get $timing t_code_settle] * 1e9}] [expr {[dict get $timing t_tune_settle] * 1e9}] \
              [expr {[dict get $timing max_step] * 1e12}]]
    flush stdout
    set times [decks::run $runs]
    puts [format "run_max_s = %.0f" [tcl::mathfunc::max {*}[dict values $times]]]
    set measured [bands::report $folder $timing]
    if {[info exists env(SIGNOFF_HELD)] && $env(SIGNOFF_HELD) ni {"" 0}} {
        bands::held $folder $measured $params
    }
}

# Measure the runs in a folder and print every figure
proc bands::report {folder timing} {
    variable modes
    puts [format "t_stop_ns = %.1f" [expr {[bands::stop_time $timing] * 1e9}]]
    puts [format "t_code_settle_ns = %.1f" [expr {[dict get $timing t_code_settle] * 1e9}]]
    puts [format "t_tune_settle_ns = %.1f" [expr {[dict get $timing t_tune_settle] * 1e9}]]
    puts [format "max_step_ps = %.3f" [expr {[dict get $timing max_step] * 1e12}]]
    set measured [dict create]
    foreach mode $modes {
        dict set measured $mode [bands::measure_mode [file join $folder $mode bands.txt] $timing]
        for {set code 0} {$code < 16} {incr code} {
            foreach tune {low mid high} {
                puts [format "%s_code%d_%s_ghz = %.4f" $mode $code $tune [expr {[bands::point $measured $mode $code $tune] / 1e9}]]
            }
        }
        foreach {tune name} {below mid_minus_0v3 above mid_plus_0v3} {
            puts [format "%s_code8_%s_ghz = %.4f" $mode $name [expr {[bands::point $measured $mode 8 $tune] / 1e9}]]
        }
    }
    dict for {name value} [bands::figures $measured] {
        puts [format "%s = %.4f" $name $value]
    }
    return $measured
}

# Rerun chosen points with code and tune held from the start, and print how far the sweep was off
proc bands::held {folder measured params} {
    variable modes
    variable heldPoints
    variable heldRead
    set template [file join [file dirname [file normalize [info script]]] bands_held.spice]
    set levels {low 0.2 below {{vdd / 2 - 0.3}} mid {{vdd / 2}} above {{vdd / 2 + 0.3}} high {{vdd - 0.2}}}
    set runs {}
    foreach {mode code tune} $heldPoints {
        set name held_${mode}_code${code}_$tune
        set point [dict create mode [lsearch -exact $modes $mode] code $code \
                       tune [dict get $levels $tune] \
                       t_stop [format %.6g [lindex $heldRead 1]] max_step [dict get $params max_step]]
        lappend runs [decks::prepare $template [file join $folder $name] $point]
    }
    puts "bands: running [llength $runs] held points"
    flush stdout
    decks::run $runs
    set worst 0.0
    foreach {mode code tune} $heldPoints {
        set name held_${mode}_code${code}_$tune
        set waves [measure::read_waves [file join $folder $name held.txt]]
        set f [measure::frequency [dict get $waves time] [dict get $waves out] {*}$heldRead]
        set swept [bands::point $measured $mode $code $tune]
        set deviation [expr {100.0 * ($swept - $f) / $f}]
        puts [format "%s_ghz = %.4f" $name [expr {$f / 1e9}]]
        puts [format "%s_sweep_off_pct = %.4f" $name $deviation]
        set worst [expr {max($worst, abs($deviation))}]
    }
    puts [format "held_worst_off_pct = %.4f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    bands::main $env(SIGNOFF_DIR)
}
