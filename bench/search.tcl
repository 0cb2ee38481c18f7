# Mode search on the whole circuit

set root [pwd]
set here [file join $root bench search]
source [file join $here read.tcl]
source [file join $root bench decks.tcl]

# Check the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "search: $name is not set, so this bench must be run by signoff"
        exit 1
    }
}
foreach path {rtl/cal_fsm.sv rtl/edge_counter.sv spice/lowtrio.spice bench/fixture.spice bench/search.spice
              bench/search/cal_fsm_probe.sv model/lowtrio_model.sv bench/search/model_search_tb.sv} {
    if {![file readable [file join $root $path]]} {
        puts stderr "search: $path is missing; run from the project root"
        exit 1
    }
}
foreach tool {iverilog vvp ngspice} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "search: $tool is not installed"
        exit 1
    }
}
set work [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    puts stderr "search: SIGNOFF_VDD '$vdd' is not a supply voltage"
    exit 1
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set paramsDir [file join $root model params $corner]
if {$corner eq "" || ![file readable [file join $paramsDir lowtrio_params.svh]]} {
    puts stderr "search: model/params holds no model parameters for corner '$corner'"
    exit 1
}

# Search settings
set window 2
set settleCycles 2
set drainCycles 2
set refHz 32e6
set refPeriod [expr {1.0 / $refHz}]
set clockStart 20e-9
set resetRelease 10e-9
set doneCycles [expr {1 + 2 * ($settleCycles + (1 << $window) + $drainCycles)}]
set doneTime [expr {$clockStart + ($doneCycles - 1) * $refPeriod}]
set readTime 5e-9
set stopTime [expr {$doneTime + 10e-9}]

# Targets as band, frequency in GHz and mode number
set targets {
    low    3.58 1
    middle 4.13 2
    high   4.78 3
}

# Compile the FSM for d_cosim
set image [file join $work cal_fsm_probe.vvp]
puts "search: compiling cal_fsm for d_cosim"
if {[catch {exec iverilog -g2012 -s cal_fsm_probe \
                 -Pcal_fsm_probe.SETTLE_CYCLES=$settleCycles \
                 -Pcal_fsm_probe.DRAIN_CYCLES=$drainCycles \
                 -o $image [file join $root rtl cal_fsm.sv] [file join $root rtl edge_counter.sv] \
                 [file join $here cal_fsm_probe.sv] 2>@1} message]} {
    puts stderr "search: iverilog failed\n$message"
    exit 1
}

# Prepare one deck for each target and run them
set template [file join $root bench search.spice]
set runs {}
foreach {name ghz mode} $targets {
    set goal [expr {round((1 << $window) * $ghz * 1e9 / (16 * $refHz))}]
    set goals($name) $goal
    set params [dict create goal $goal window $window ref_period [format %.6e $refPeriod] \
                    t_clock [format %.6e $clockStart] t_reset [format %.6e $resetRelease] \
                    t_read [format %.6e $readTime] t_stop [format %.6e $stopTime]]
    lappend runs [decks::prepare $template [file join $work $name] $params]
    puts "search: $name band target $ghz GHz, TARGET $goal"
}
flush stdout
decks::run $runs

# Judge each target
set bands {1 low 2 middle 3 high}
set modes {1 even 2 expansion 3 odd}
set wrong 0
set broken 0
foreach {name ghz mode} $targets {
    set path [file join $work $name search.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {search::read_log $text $vdd} outcome]} {
        puts "search: $name band target: $outcome, see $path"
        incr broken
        continue
    }
    set chosen [dict get $outcome chosen]
    lassign [dict get $outcome counts] firstMode firstCount secondMode secondCount
    puts [format "search: %s band target %s GHz chose the %s band (%s mode), counts %d (%s band) and %d (%s band) against TARGET %d, mode_done at %.1f ns" \
              $name $ghz [dict get $bands $chosen] [dict get $modes $chosen] \
              $firstCount [dict get $bands $firstMode] $secondCount [dict get $bands $secondMode] \
              $goals($name) [expr {[dict get $outcome done_at] * 1e9}]]
    puts "${name}_chosen_mode = $chosen"
    puts "${name}_middle_count = $firstCount"
    puts "${name}_neighbour_count = $secondCount"
    if {[dict get $outcome analysis_s] ne ""} {
        puts "${name}_analysis_s = [dict get $outcome analysis_s]"
    }
    dict set transistorModes $name $chosen
    if {$chosen != $mode} {
        incr wrong
    }
}
if {$broken > 0} {
    puts stderr "search: $broken of 3 runs could not be read"
    exit 1
}
puts "wrong_modes = $wrong"

# Run the same searches on the model with this corner's committed parameters
set modelImage [file join $work model_search_tb.vvp]
puts "search: compiling the model search with the parameters in model/params/$corner"
if {[catch {exec iverilog -g2012 -s model_search_tb -I $paramsDir \
                 -Pmodel_search_tb.SETTLE_CYCLES=$settleCycles \
                 -Pmodel_search_tb.DRAIN_CYCLES=$drainCycles \
                 -o $modelImage [file join $root rtl cal_fsm.sv] [file join $root rtl edge_counter.sv] \
                 [file join $root model lowtrio_model.sv] [file join $here model_search_tb.sv] 2>@1} message]} {
    puts stderr "search: iverilog failed on the model search\n$message"
    exit 1
}
foreach {name ghz mode} $targets {
    if {[catch {exec vvp -n $modelImage +vdd=$vdd +target=$goals($name) +window=$window \
                     +release_ns=[expr {$resetRelease * 1e9}] +clock_ns=[expr {$clockStart * 1e9}] \
                     +period_ns=[expr {$refPeriod * 1e9}] 2>@1} output]} {
        puts stderr "search: the model search of the $name band target failed\n$output"
        exit 1
    }
    if {[catch {search::read_model_log $output} outcome]} {
        puts stderr "search: model search of the $name band target: $outcome"
        exit 1
    }
    set chosen [dict get $outcome chosen]
    lassign [dict get $outcome counts] firstMode firstCount secondMode secondCount
    puts [format "search: model at %s, %s band target chose the %s band, counts %d (%s band) and %d (%s band)" \
              $corner $name [dict get $bands $chosen] $firstCount [dict get $bands $firstMode] \
              $secondCount [dict get $bands $secondMode]]
    puts "${name}_model_mode = $chosen"
    dict set modelModes $name $chosen
}
puts "model_disagreements = [search::disagreements $transistorModes $modelModes]"
