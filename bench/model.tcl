# Model fit from the transistors, and calibration with the FSM RTL

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here decks.tcl]
source [file join $here codes.tcl]
source [file join [file dirname $here] model fit.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable modes {even exp odd}

    # Deck timing in seconds, as bench/model.spice sets it
    variable timing {
        t_mode 20.01e-9
        t_start 100.01e-9
        t_code_settle 12e-9
        t_read 2e-9
        t_hold 30e-9
        t_tune_settle 40e-9
    }

    # Largest time step of the fit runs, and the window that the half-step runs read
    variable maxStep 2.5e-12
    variable biasWindow {70.01e-9 72.01e-9}
    variable guard 0.05e-9

    # Calibration targets, GHz
    variable gridLow 3.40
    variable gridHigh 4.99
    variable gridStep 0.005
    variable benchParts 3
}

# Every read of one mode run, as {name code tune start stop}
#
# Tune levels are low (0.2 V), mid (vdd / 2), high (vdd - 0.2 V) and
# above (mid + 0.3 V). The names ending in _fit feed the fit.
proc model::schedule {timing} {
    variable guard
    dict with timing {}
    set code [expr {$t_code_settle + $t_read}]
    set s1 [expr {$t_start + $t_read}]
    set endMid [expr {$s1 + 8 * $code + $t_hold}]
    set tuneA [expr {$endMid + $t_tune_settle + $t_read}]
    set tuneB [expr {$tuneA + $code}]
    set tuneC [expr {$tuneB + $t_tune_settle + $t_read}]
    set tuneD [expr {$tuneC + $code}]
    set reads [list [list code0_mid 0 mid $t_start [expr {$s1 - $guard}]]]
    set slot 1
    foreach point {1 2 4 8 3 6 11 15} {
        set start [expr {$s1 + ($slot - 1) * $code + $t_code_settle}]
        lappend reads [list code${point}_mid $point mid $start [expr {$start + $t_read - $guard}]]
        incr slot
    }
    foreach {name point tune start} [list \
            code0_low 0 low [expr {$endMid + $t_tune_settle}] \
            code5_low 5 low [expr {$tuneA + $t_code_settle}] \
            code5_high 5 high [expr {$tuneB + $t_tune_settle}] \
            code0_high 0 high [expr {$tuneC + $t_code_settle}] \
            code0_above 0 above [expr {$tuneD + $t_tune_settle}]] {
        lappend reads [list $name $point $tune $start [expr {$start + $t_read - $guard}]]
    }
    return $reads
}

# Start and end of the code 15 to 0 step, and the stop time of a run
proc model::step_segment {timing} {
    dict with timing {}
    set s9 [expr {$t_start + $t_read + 8 * ($t_code_settle + $t_read)}]
    return [list $s9 [expr {$s9 + $t_hold}]]
}

proc model::stop_time {timing} {
    return [lindex [model::schedule $timing] end end]
}

# Points used by the fit, the rest being checks
proc model::fit_points {} {
    return {code0_mid code1_mid code2_mid code4_mid code8_mid code0_low code0_high}
}

# Tune voltage of a level at a supply
proc model::tune_volts {tune supply} {
    switch -- $tune {
        low {return 0.2}
        mid {return [expr {$supply / 2.0}]}
        high {return [expr {$supply - 0.2}]}
        above {return [expr {$supply / 2.0 + 0.3}]}
    }
    error "no tune level $tune"
}

# Frequencies, swings, start-up and code settling of one mode run
proc model::measure_mode {path timing} {
    set waves [measure::read_waves $path]
    foreach name {time out common} {
        if {![dict exists $waves $name]} {
            error "$path has no vector '$name'"
        }
    }
    set times [dict get $waves time]
    set values [dict get $waves out]
    set result [dict create]
    foreach read [model::schedule $timing] {
        lassign $read name code tune start stop
        if {[catch {measure::frequency $times $values $start $stop} f]} {
            error "$path, $name: $f"
        }
        dict set result frequency $name $f
    }
    foreach {name read} {swing0 code0_mid swing15 code15_mid} {
        set window [lrange [lsearch -index 0 -inline [model::schedule $timing] $read] 3 4]
        dict set result $name [measure::swing $times $values {*}$window]
    }

    # Take the common mode over the code 0 read
    lassign [lrange [lindex [model::schedule $timing] 0] 3 4] start stop
    lassign [measure::window $times [dict get $waves common] $start $stop] commonTimes commons
    set total 0.0
    foreach value $commons {
        set total [expr {$total + $value}]
    }
    dict set result common [expr {$total / [llength $commons]}]

    # Time the start-up from the mode lines and the code 15 to 0 step
    dict set result start [measure::settle_time $times $values [dict get $timing t_mode] [dict get $timing t_start]]
    lassign [model::step_segment $timing] event stop
    if {[catch {codes::settle $times $values $event $stop} settle]} {
        error "$path, code 15 to 0: $settle"
    }
    dict set result settle [lindex $settle 0]
    return $result
}

# Frequency of the half-step comparison window
proc model::bias_frequency {path} {
    variable biasWindow
    set waves [measure::read_waves $path]
    return [measure::frequency [dict get $waves time] [dict get $waves out] {*}$biasWindow]
}

# Parameters of every band from the measured modes
proc model::parameters {measured supply} {
    set fitted [dict create]
    set extras [dict create]
    set commons {}
    foreach mode {even exp odd} band $fit::bands {
        set points [dict create]
        foreach name [model::fit_points] {
            dict set points $name [dict get $measured $mode frequency $name]
        }
        dict set fitted $band [fit::band $band $points [model::tune_volts low $supply] \
                                   [model::tune_volts high $supply] $supply]
        dict set extras $band SWING0_VPP [dict get $measured $mode swing0]
        dict set extras $band SWING15_VPP [dict get $measured $mode swing15]
        dict set extras $band START_NS [expr {[dict get $measured $mode start] * 1e9}]
        dict set extras $band SETTLE_NS [expr {[dict get $measured $mode settle] * 1e9}]
        lappend commons [dict get $measured $mode common]
    }
    dict set extras OUT_CM_V [expr {([lindex $commons 0] + [lindex $commons 1] + [lindex $commons 2]) / 3.0}]
    return [list $fitted $extras]
}

# Calibration targets in GHz: the grid, then the listed channels
proc model::targets {path} {
    variable gridLow
    variable gridHigh
    variable gridStep
    set targets {}
    set count [expr {round(($gridHigh - $gridLow) / $gridStep)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend targets [format %.4f [expr {$gridLow + $index * $gridStep}]]
    }
    if {![file readable $path]} {
        error "channel list $path is missing"
    }
    set channel [open $path r]
    set lineNumber 0
    while {[gets $channel line] >= 0} {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields band megahertz multiple
        if {[llength $fields] != 3 || ![string is double -strict $megahertz] || ![string is integer -strict $multiple]} {
            close $channel
            error "channel list $path, line $lineNumber: '$line' is not band, MHz and multiple"
        }
        lappend targets [format %.6f [expr {$megahertz * $multiple / 1000.0}]]
    }
    close $channel
    return $targets
}

# Figures from what the model testbench printed
#
# checks maps each check point name to {band code volts transistor_hz}.
proc model::read_bench {text checks} {
    set result [dict create checks {} settles {} channels {} searches {}]
    if {![regexp -line {^model_tb: end$} $text]} {
        error "the model testbench did not reach its end"
    }
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            check {
                if {[llength $fields] != 5} {
                    error "garbled check line '$line'"
                }
                dict lappend result checks [lrange $fields 1 end]
            }
            settle {
                if {[llength $fields] != 3} {
                    error "garbled settle line '$line'"
                }
                dict set result settles [lindex $fields 1] [lindex $fields 2]
            }
            channel {
                if {[llength $fields] != 7} {
                    error "channel [lindex $fields 1] gave no result: '$line'"
                }
                dict lappend result channels [lrange $fields 1 end]
            }
            search {
                if {[llength $fields] != 4} {
                    error "search of band [lindex $fields 1] gave no mode: '$line'"
                }
                dict lappend result searches [lrange $fields 1 end]
            }
        }
    }

    # Model against transistors at every check point
    set worst 0.0
    set worstName ""
    foreach name [dict keys $checks] modelLine [dict get $result checks] {
        if {$modelLine eq ""} {
            error "the model printed no frequency for $name"
        }
        lassign [dict get $checks $name] band code volts transistor
        lassign $modelLine modelBand modelCode modelVolts modelGhz
        if {$modelBand != $band || $modelCode != $code || abs($modelVolts - $volts) > 1e-3} {
            error "check $name came back as band $modelBand, code $modelCode, $modelVolts V"
        }
        set error [expr {100.0 * abs($modelGhz * 1e9 - $transistor) / $transistor}]
        dict set result check_error $name $error
        if {$error >= $worst} {
            set worst $error
            set worstName $name
        }
    }
    if {[llength [dict get $result checks]] != [dict size $checks]} {
        error "the model printed [llength [dict get $result checks]] check points, not [dict size $checks]"
    }
    dict set result freq_error_pct $worst
    dict set result freq_error_at $worstName

    # Worst residual over the channels
    set worst -1.0
    set fails 0
    foreach channel [dict get $result channels] {
        lassign $channel ghz mode code fail final error
        if {![string is double -strict $error]} {
            error "channel $ghz: garbled error '$error'"
        }
        if {$fail} {
            incr fails
        }
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            dict set result cal_error_at $ghz
        }
    }
    if {$worst < 0.0} {
        error "the model testbench calibrated no channel"
    }
    dict set result cal_error_pct $worst
    dict set result cal_fails $fails

    # Modes of the three band-centre searches
    set wrong 0
    foreach search [dict get $result searches] {
        lassign $search band ghz mode
        if {$mode != $band} {
            incr wrong
        }
    }
    if {[llength [dict get $result searches]] != 3} {
        error "the model testbench ran [llength [dict get $result searches]] band-centre searches, not 3"
    }
    dict set result search_wrong_modes $wrong
    return $result
}

# Run the transistors, fit, and run the FSM with the model
proc model::main {folder} {
    variable here
    variable root
    variable modes
    variable timing
    variable maxStep
    variable biasWindow
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set supply $env(SIGNOFF_VDD)
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # Prepare the fit runs and their half-step twins
    set template [file join $here model.spice]
    set runs {}
    set index 0
    foreach mode $modes {
        lappend runs [decks::prepare $template [file join $folder $mode] \
                          [dict create mode $index max_step [format %.6g $maxStep]]]
        incr index
    }
    set index 0
    foreach mode $modes {
        lappend runs [decks::prepare $template [file join $folder ${mode}_half] \
                          [dict create mode $index max_step [format %.6g [expr {$maxStep / 2.0}]] \
                               t_stop [format %.6g [lindex $biasWindow 1]]]]
        incr index
    }
    puts [format "model: running %d modes to %.0f ns at %.2f ps, and to %.1f ns at %.2f ps" \
              [llength $modes] [expr {[model::stop_time $timing] * 1e9}] [expr {$maxStep * 1e12}] \
              [expr {[lindex $biasWindow 1] * 1e9}] [expr {$maxStep * 0.5e12}]]
    flush stdout
    set times [decks::run $runs]
    puts [format "run_max_s = %.0f" [tcl::mathfunc::max {*}[dict values $times]]]

    # Measure every mode
    set measured [dict create]
    set bias 0.0
    foreach mode $modes {
        dict set measured $mode [model::measure_mode [file join $folder $mode model.txt] $timing]
        set full [model::bias_frequency [file join $folder $mode model.txt]]
        set half [model::bias_frequency [file join $folder ${mode}_half model.txt]]
        set modeBias [expr {100.0 * ($full - $half) / $half}]
        puts [format "%s_step_bias_pct = %.4f" $mode $modeBias]
        set bias [expr {max($bias, abs($modeBias))}]
        dict for {name f} [dict get $measured $mode frequency] {
            puts [format "%s_%s_ghz = %.5f" $mode $name [expr {$f / 1e9}]]
        }
        puts [format "%s_code_settle_ns = %.3f" $mode [expr {[dict get $measured $mode settle] * 1e9}]]
        puts [format "%s_start_ns = %.3f" $mode [expr {[dict get $measured $mode start] * 1e9}]]
    }
    puts [format "max_step_ps = %.3f" [expr {$maxStep * 1e12}]]
    puts [format "step_bias_pct = %.4f" $bias]

    # Fit and write this corner's parameters
    lassign [model::parameters $measured $supply] fitted extras
    set include [file join $folder params]
    file mkdir $include
    set header [file join $include lowtrio_params.svh]
    set channel [open $header w]
    puts -nonewline $channel [fit::header $fitted $extras \
        "Lowtrio model parameters at $corner, generated by bench/model.tcl from its transistor runs"]
    close $channel
    dict for {band values} $fitted {
        dict for {name value} $values {
            puts [format "%s_%s = %.6g" [string tolower $band] [string tolower $name] $value]
        }
    }

    # List the check points and the targets
    set checks [dict create]
    set bandNumber 1
    foreach mode $modes {
        dict for {name f} [dict get $measured $mode frequency] {
            if {$name in [model::fit_points]} {
                continue
            }
            set read [lsearch -index 0 -inline [model::schedule $timing] $name]
            set volts [model::tune_volts [lindex $read 2] $supply]
            dict set checks ${mode}_$name [list $bandNumber [lindex $read 1] $volts $f]
        }
        incr bandNumber
    }
    set checkPath [file join $folder checks.txt]
    set channel [open $checkPath w]
    dict for {name values} $checks {
        puts $channel [format "%d %d %.4f" {*}[lrange $values 0 2]]
    }
    close $channel
    set targets [model::targets [file join $root tests cases channels.txt]]
    set parts {}
    for {set part 0} {$part < $model::benchParts} {incr part} {
        set partTargets {}
        for {set index $part} {$index < [llength $targets]} {incr index $model::benchParts} {
            lappend partTargets [lindex $targets $index]
        }
        set path [file join $folder targets_$part.txt]
        set channel [open $path w]
        puts $channel [join $partTargets \n]
        close $channel
        lappend parts $path
    }

    # Run the FSM with the model, the targets shared over a few testbench runs
    set image [file join $folder model_tb.vvp]
    puts "model: compiling the FSM and the model for [llength $targets] targets in [llength $parts] runs"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -I $include -o $image \
                    [file join $root rtl cal_fsm.sv] [file join $root rtl edge_counter.sv] [file join $root model lowtrio_model.sv] \
                    [file join $here model model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set started [clock milliseconds]
    set pipes {}
    foreach path $parts {
        set arguments [list +vdd=$supply +channels=$path]
        if {[llength $pipes] == 0} {
            lappend arguments +checks=$checkPath +search
        }
        lappend pipes [open |[list vvp -n $image {*}$arguments 2>@1] r]
    }
    set text ""
    set failures {}
    foreach pipe $pipes path $parts {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            lappend failures "[file tail $path]: $message"
        }
        if {![regexp -line {^model_tb: end$} $output]} {
            lappend failures "[file tail $path]: no end line"
        }
        append text [regsub -all -line {^model_tb: end\n?} $output ""]
    }
    append text "model_tb: end\n"
    set log [open [file join $folder model_tb.log] w]
    puts -nonewline $log $text
    close $log
    if {[llength $failures] > 0} {
        error "vvp failed on [join $failures {, }]"
    }
    puts [format "model: testbench ran in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set result [model::read_bench $text $checks]
    dict for {band ns} [dict get $result settles] {
        puts [format "model_code_settle_ns_band%s = %.3f" $band $ns]
    }
    dict for {name error} [dict get $result check_error] {
        puts [format "%s_error_pct = %.4f" $name $error]
    }
    puts "freq_error_at = [dict get $result freq_error_at]"
    puts [format "freq_error_pct = %.4f" [dict get $result freq_error_pct]]
    puts "cal_error_at_ghz = [dict get $result cal_error_at]"
    puts "cal_channels = [llength [dict get $result channels]]"
    puts "cal_fails = [dict get $result cal_fails]"
    puts [format "cal_error_pct = %.4f" [dict get $result cal_error_pct]]
    puts "search_wrong_modes = [dict get $result search_wrong_modes]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    model::main $env(SIGNOFF_DIR)
}
