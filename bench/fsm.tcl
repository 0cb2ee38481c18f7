# Calibration FSM bench and reset test

namespace eval fsmbench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable sources {rtl/cal_fsm.sv rtl/edge_counter.sv model/lowtrio_model.sv}
    variable params model/params/tt
    variable benches {
        cal_fsm_bench bench/fsm/cal_fsm_bench.sv
        reset_test    bench/fsm/reset_test.sv
    }
}

# Read a count that a bench printed on exactly one line of its own
proc fsmbench::read_count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^${name}\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no line '$name = N' was printed"
    }
    if {[llength $values] > 1} {
        error "'$name' was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "'$name = $value' is not a count"
    }
    scan $value %d count
    return $count
}

# Failures and checks of the self-checking bench
proc fsmbench::read_bench {text} {
    set failures [read_count $text failures]
    set checks [read_count $text checks]
    if {$checks == 0} {
        error "the bench made no checks"
    }
    return [dict create failures $failures checks $checks]
}

# Unknown outputs of the reset test
proc fsmbench::read_reset {text} {
    return [dict create unknown_outputs [read_count $text unknown_outputs]]
}

# Compile one bench with the FSM and the model
proc fsmbench::compile {top work} {
    variable root
    variable sources
    variable params
    variable benches
    set paths {}
    foreach path [concat $sources [list [dict get $benches $top]]] {
        lappend paths [file join $root $path]
    }
    set image [file join $work $top.vvp]
    file delete -force $image
    puts "fsm: compiling $top"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -I [file join $root $params] -s $top \
                    -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    foreach line [split $message \n] {
        if {$line ne ""} {
            puts "fsm: $top: $line"
        }
    }
    if {![file exists $image]} {
        error "iverilog wrote no image of $top"
    }
    return $image
}

# Run one image with vvp in the work folder, streaming its lines
proc fsmbench::run {top image work} {
    set here [pwd]
    cd $work
    set failed [catch {open |[list vvp -n $image 2>@1] r} channel]
    cd $here
    if {$failed} {
        error "vvp could not be started for $top: $channel"
    }
    set text {}
    while {[gets $channel line] >= 0} {
        puts "fsm: $top: $line"
        flush stdout
        append text $line \n
    }
    if {[catch {close $channel} message]} {
        error "vvp failed on $top: $message"
    }
    return $text
}

proc fsmbench::main {} {
    global env
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts stderr "fsm: $tool is not installed"
            exit 1
        }
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build fsm_work]
    }
    file mkdir $work

    # Compile, run and read each bench
    set figures {}
    set broken 0
    foreach {top reader} {cal_fsm_bench read_bench reset_test read_reset} {
        set started [clock milliseconds]
        if {[catch {
            set image [compile $top $work]
            set text [run $top $image $work]
            set read [$reader $text]
        } message]} {
            puts stderr "fsm: $top: $message"
            incr broken
            continue
        }
        set figures [dict merge $figures $read]
        puts [format "fsm: %s finished in %.1f s" $top [expr {([clock milliseconds] - $started) / 1000.0}]]
    }

    foreach name {failures checks unknown_outputs} {
        if {[dict exists $figures $name]} {
            puts "$name = [dict get $figures $name]"
        }
    }
    if {$broken > 0} {
        puts stderr "fsm: $broken of 2 benches could not be read"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fsmbench::main
}
