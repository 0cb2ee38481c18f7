# Phase-noise estimate at each band centre
#
# An estimate, not a periodic noise analysis: ngspice has none, and its
# devices are silent in a transient. White noise near the carrier (at A1)
# and near twice it (at M) is weighted by the impulse sensitivity, taken
# from charge injected at eight phases against a reference run. Noise at
# the offset is weighted by the frequency pushing of a DC current into the
# tank, and the noise on the varactor, switch and buffer gates by the
# pushing of those gates. The noise densities come from .noise at the
# operating point with every bias on. The pair devices switch every cycle,
# so their white noise near the carrier is weighted by their conductance
# over the cycle (see noise::conduction_weight); every other device keeps
# its operating-point density, an upper estimate of its cyclostationary
# noise.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval noise {
    # Injection plan
    variable settleTime 24e-9
    variable window 4e-9
    variable mWindow 4e-9
    variable charge 2e-15
    variable pulseHalfWidth 2e-12
    variable maxStep 2e-12
    variable offset 1e6
    variable phases 8

    # Shift of every planned edge off the time-step grid: a PWL corner that
    # lands on a multiple of the step can stop a run with 'Timestep too small'
    variable gridShift 0.31e-12

    # Pushing plan, per gate for the gate groups
    variable pushHold 12e-9
    variable pushRead 6e-9
    variable pushAmplitudes {m 200e-6 varactor 4e-6 gate 1e-6}

    # Signs of the six pushing segments: M and the varactor gates in a full
    # two-factor design over the first four, whose interaction falls on the
    # fourth contrast and on neither factor, then the switch and buffer
    # gates alone over the last two, clear of that interaction
    variable segmentCount 6
    variable signs {
        m        {1 1 -1 -1 0 0}
        varactor {1 -1 1 -1 0 0}
        gate     {0 0 0 0 1 -1}
    }

    # Mode numbers of the decks, and the node that swings against A1
    variable modes {even 0 exp 1 odd 2}

    # Source groups, by the instance that holds each device
    variable groups {
        tail     {xtail}
        core     {xpair}
        varactor {xvar}
        switch   {xeven xexp xodd}
        buffer   {xbuffer xdummy xprescaler}
        tank     {}
    }

    # Gate groups pushed and summed, with the instances that hold them
    variable varactors {xvar_a1 xvar_a2 xvar_b1 xvar_b2}
    variable switches {xeven_1 xeven_2 xexp_a xexp_b xodd_1 xodd_2}
    variable bufferGates {xbuffer.gp xdummy_a2.g xdummy_b1.g xdummy_b2.g}

    variable here [file dirname [file normalize [info script]]]
}

# Read an override of a plan value from the environment
proc noise::override {name reader default} {
    global env
    set key SIGNOFF_$name
    if {[info exists env($key)] && $env($key) ne ""} {
        return [{*}$reader $env($key)]
    }
    return $default
}

# Prepare one deck of a mode from a template in this folder
proc noise::deck {template folder mode params} {
    variable modes
    variable here
    set path [file join $here $template]
    set params [dict merge [dict create mode [dict get $modes $mode]] $params]
    return [decks::prepare $path $folder $params {noise_gates.spice}]
}

# Gate node of one core instance, in the schematic or the extracted core
#
# In an extraction the instance's devices are flattened into the core and
# named after it, so the gate is read from its nfet: the one with both
# channel terminals on VTUNE for a varactor, the only one for a switch.
proc noise::core_gate {body instance} {
    set found {}
    set hierarchical 0
    foreach words $body {
        set name [lindex $words 0]
        if {[string equal -nocase $name $instance]} {
            set hierarchical 1
        }
        if {![regexp -nocase "^x${instance}_\\d+\$" $name]} {
            continue
        }
        set model [lindex [lsearch -inline -regexp $words {^sky130_fd_pr__}] 0]
        if {![string match *nfet* $model]} {
            continue
        }
        lassign $words -> drain gate source
        if {[string match xvar* $instance] && !($drain eq "VTUNE" && $source eq "VTUNE")} {
            continue
        }
        lappend found $gate
    }
    if {$hierarchical} {
        return "x1.xcore.$instance.gate"
    }
    if {[llength $found] != 1} {
        error "core instance $instance: [llength $found] gate candidates in the netlist"
    }
    return "x1.xcore.[lindex $found 0]"
}

# Gate nodes of the varactors, switches and buffer inputs
proc noise::gate_nodes {netlist} {
    variable varactors
    variable switches
    variable bufferGates
    set body [lindex [netlist::subckt $netlist lowtrio_core] 1]
    set nodes [dict create varactor {} switch {} buffer {}]
    foreach instance $varactors {
        dict lappend nodes varactor [noise::core_gate $body $instance]
    }
    foreach instance $switches {
        dict lappend nodes switch [noise::core_gate $body $instance]
    }
    foreach gate $bufferGates {
        dict lappend nodes buffer "x1.$gate"
    }
    return $nodes
}

# Pair transistors on the tank nodes, each as {ngspice name, drain node}
#
# In an extraction the pairs' devices are flattened into the core and named
# after their instance; in the schematic they sit in negm_pair, whose DP and
# DN ports are an instance's first two nodes.
proc noise::pair_devices {netlist} {
    set body [lindex [netlist::subckt $netlist lowtrio_core] 1]
    set tank {A1 A2 B1 B2}
    set devices {}
    set cell {}
    foreach words $body {
        set name [lindex $words 0]
        if {[regexp -nocase {^xxpair_\w+_\d+$} $name]} {
            set model [lindex [lsearch -inline -regexp $words {^sky130_fd_pr__nfet}] 0]
            set drain [lindex $words 1]
            if {$model ne "" && $drain in $tank} {
                lappend devices [list "m.x1.xcore.[string tolower $name].m$model" [string tolower $drain]]
            }
        } elseif {[regexp -nocase {^xpair_\w+$} $name] && [lindex $words end] eq "negm_pair"} {
            if {$cell eq ""} {
                set cell [lindex [netlist::subckt $netlist negm_pair] 1]
            }
            set ports [dict create DP [lindex $words 1] DN [lindex $words 2]]
            foreach device $cell {
                set model [lindex [lsearch -inline -regexp $device {^sky130_fd_pr__nfet}] 0]
                set drain [lindex $device 1]
                if {$model ne "" && [dict exists $ports $drain] && [dict get $ports $drain] in $tank} {
                    lappend devices [list "m.x1.xcore.[string tolower $name].[string tolower [lindex $device 0]].m$model" \
                                         [string tolower [dict get $ports $drain]]]
                }
            }
        }
    }
    if {[llength $devices] == 0} {
        error "netlist $netlist has no pair device on a tank node"
    }
    return $devices
}

# Conduction weight of one pair device over a window
#
# A device's channel noise follows its conductance gm + gds over the cycle,
# and the ISF at its drain follows the drain's slope, so its white noise
# near the carrier counts by the mean of slope^2 (gm + gds) over the mean of
# slope^2 times the conductance at the operating point, where .noise took
# its density. The first sample is the operating point.
proc noise::conduction_weight {times drain conductance start stop} {
    if {[llength $times] != [llength $drain] || [llength $times] != [llength $conductance]} {
        error "time, drain and conductance lists differ in length"
    }
    set operating [lindex $conductance 0]
    if {!($operating > 0.0)} {
        error "no conductance at the operating point"
    }
    set weighted 0.0
    set plain 0.0
    set previous {}
    foreach t $times v $drain g $conductance {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0 g0
            set step [expr {$t - $t0}]
            if {$step > 0.0} {
                set slope [expr {($v - $v0) / $step}]
                set weighted [expr {$weighted + $slope * $slope * 0.5 * ($g + $g0) * $step}]
                set plain [expr {$plain + $slope * $slope * $step}]
            }
        }
        set previous [list $t $v $g]
    }
    if {!($plain > 0.0)} {
        error "the drain does not move between $start and $stop s"
    }
    return [expr {$weighted / ($plain * $operating)}]
}

# PWL of a pushing source over the segments, one sign (1, -1 or 0) each
proc noise::push_pwl {amplitude signs} {
    set points [list 0 0 {{t_push}} 0]
    set count [llength $signs]
    for {set segment 0} {$segment < $count} {incr segment} {
        switch -- [lindex $signs $segment] {
            1 {set level "{$amplitude}"}
            -1 {set level "{-$amplitude}"}
            0 {set level 0}
            default {error "a pushing sign is 1, -1 or 0, not [lindex $signs $segment]"}
        }
        lappend points "{t_push + $segment * push_hold + push_ramp}" $level \
            "{t_push + [expr {$segment + 1}] * push_hold}" $level
    }
    lappend points "{t_push + $count * push_hold + push_ramp}" 0
    return "pwl([join $points { }])"
}

# Write the gate probes, sums and pushing sources of a run folder, and the
# saves of the pair devices' conductances
proc noise::write_gates {folder nodes devices} {
    variable signs
    set lines [list "* Gate probes, sums and pushing sources of this run, and the pair devices' conductances"]
    foreach device $devices {
        set name [lindex $device 0]
        lappend lines ".save @${name}\[gm\] @${name}\[gds\]"
    }
    foreach {group parameter} {varactor push_varactor switch push_gate buffer push_gate} {
        set factor [expr {$group eq "varactor" ? "varactor" : "gate"}]
        set terms {}
        set index 0
        foreach gate [dict get $nodes $group] {
            lappend lines "eprobe_${group}_$index probe_${group}_$index 0 $gate 0 1"
            lappend lines "ipush_${group}_$index 0 $gate [noise::push_pwl $parameter [dict get $signs $factor]]"
            lappend terms "v(probe_${group}_$index)"
            incr index
        }
        lappend lines "bsum_$group sum_$group 0 v = [join $terms { + }]"
    }
    file mkdir $folder
    set channel [open [file join $folder noise_gates.spice] w]
    puts $channel [join $lines \n]
    close $channel
}

# Injection times, charges and the pushing plan as deck parameters
proc noise::injection_params {plan stopTime injected} {
    variable charge
    variable pulseHalfWidth
    variable maxStep
    set q 0
    if {$injected} {
        set q [format %.6e $charge]
    }
    set params [dict create t_stop [format %.6e $stopTime] max_step [format %.6e $maxStep] \
                    half_width [format %.6e $pulseHalfWidth] q_a1 $q q_m $q]
    set count [dict create a1 0 m 0]
    foreach {time target} $plan {
        dict set params t_${target}_[dict get $count $target] [format %.6e $time]
        dict incr count $target
    }
    return $params
}

# Pushing plan as deck parameters
proc noise::push_params {start} {
    variable pushHold
    variable pushAmplitudes
    return [dict create t_push [format %.6e $start] push_hold [format %.6e $pushHold] \
                push_m [format %.6e [dict get $pushAmplitudes m]] \
                push_varactor [format %.6e [dict get $pushAmplitudes varactor]] \
                push_gate [format %.6e [dict get $pushAmplitudes gate]]]
}

# Mean delay of disturbed crossings against the nearest reference crossings
proc noise::mean_shift {reference disturbed start stop} {
    set total 0.0
    set count 0
    foreach t $disturbed {
        if {$t < $start || $t > $stop} {
            continue
        }
        set nearest [lindex $reference 0]
        foreach r $reference {
            if {abs($r - $t) < abs($nearest - $t)} {
                set nearest $r
            }
        }
        set total [expr {$total + $t - $nearest}]
        incr count
    }
    if {$count == 0} {
        error "no crossings between $start and $stop s"
    }
    return [expr {$total / $count}]
}

# Phase of the disturbed run against the reference just before a time
proc noise::phase {reference disturbed end frequency} {
    set shift [noise::mean_shift $reference $disturbed [expr {$end - 3e-9}] [expr {$end - 0.2e-9}]]
    return [expr {-2.0 * acos(-1.0) * $frequency * $shift}]
}

# RMS of the varying part and mean of a list of ISF samples
proc noise::isf_terms {samples} {
    if {[llength $samples] == 0} {
        error "no ISF samples"
    }
    set sum 0.0
    foreach h $samples {
        set sum [expr {$sum + $h}]
    }
    set count [llength $samples]
    set mean [expr {$sum / $count}]
    set sumSquares 0.0
    foreach h $samples {
        set sumSquares [expr {$sumSquares + ($h - $mean) ** 2}]
    }
    return [list [expr {sqrt($sumSquares / $count)}] $mean]
}

# Contrast of the segment readings under one factor's signs: the mean of
# the readings times the signs over the segments that push the factor
proc noise::contrast {readings signs} {
    if {[llength $readings] != [llength $signs]} {
        error "a contrast needs one reading for each sign"
    }
    set total 0.0
    set pushed 0
    foreach value $readings sign $signs {
        set total [expr {$total + $sign * $value}]
        incr pushed [expr {abs($sign)}]
    }
    if {$pushed == 0} {
        error "a contrast needs a pushed segment"
    }
    return [expr {$total / $pushed}]
}

# Sensitivities from the six pushing segments
#
# Each segment is {frequency m varactor_gate switch_gate buffer_gate}.
# Returns Hz/A for M and Hz/V of the moved gate for the gate groups, where
# the switch and buffer gates share one factor, so that each of their two
# figures is a bound that gives the other group nothing.
proc noise::push_sensitivities {segments} {
    variable signs
    variable pushAmplitudes
    variable segmentCount
    if {[llength $segments] != $segmentCount} {
        error "pushing needs $segmentCount segments, not [llength $segments]"
    }
    set columns {}
    for {set column 0} {$column < 5} {incr column} {
        lappend columns [lmap segment $segments {lindex $segment $column}]
    }
    lassign $columns frequency mVoltage varactorGate switchGate bufferGate
    set kM [expr {[noise::contrast $frequency [dict get $signs m]] / [dict get $pushAmplitudes m]}]
    set result [dict create m $kM]
    foreach {group column factor} [list varactor $varactorGate varactor switch $switchGate gate buffer $bufferGate gate] {
        set moved [noise::contrast $column [dict get $signs $factor]]
        if {$moved == 0.0} {
            error "pushing did not move the $group gates"
        }
        dict set result $group [expr {[noise::contrast $frequency [dict get $signs $factor]] / $moved}]
        dict set result ${group}_mv [expr {1e3 * $moved}]
    }
    return $result
}

# Group of a .noise vector by the instance that holds its device, or bench
proc noise::group_of {name} {
    variable groups
    if {![regexp {\.x1\.} $name]} {
        return bench
    }
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string first $pattern $name] >= 0} {
                return $group
            }
        }
    }
    return tank
}

# Device noise of one .noise run by source group, at the output or the probe
#
# With referred set, each density is divided by the transfer to the probe,
# giving A^2/Hz there; otherwise it is V^2/Hz at the output. A device named
# in weights (by its ngspice name) has its density multiplied by its weight.
proc noise::group_densities {path {referred 1} {weights {}}} {
    variable groups
    set waves [measure::read_waves $path 1]
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $waves $name]} {
            error "$path has no $name"
        }
    }
    set output [lindex [dict get $waves onoise_spectrum] 0]
    set input [lindex [dict get $waves inoise_spectrum] 0]
    set transfer 1.0
    if {$referred} {
        if {$input <= 0.0} {
            error "$path: no input-referred noise"
        }
        set transfer [expr {$output / $input}]
    }
    set names [dict keys $waves]
    set result [dict create bench 0.0]
    foreach {group patterns} $groups {
        dict set result $group 0.0
    }
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }

        # Keep device totals, whose parts carry the total's name as a prefix
        set part 0
        foreach other $names {
            if {$other ne $name && [string first $other $name] == 0} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        set group [noise::group_of $name]
        set density [expr {pow([lindex [dict get $waves $name] 0] / $transfer, 2)}]
        set device [string range $name [string length onoise.] end]
        if {[dict exists $weights $device]} {
            set density [expr {$density * [dict get $weights $device]}]
        }
        dict set result $group [expr {[dict get $result $group] + $density}]
    }
    return $result
}

# Run every step and print the estimate
proc noise::main {} {
    variable gridShift
    variable settleTime
    variable window
    variable mWindow
    variable charge
    variable maxStep
    variable offset
    variable phases
    variable modes
    variable pushHold
    variable pushRead
    variable pushAmplitudes
    variable segmentCount
    variable groups
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }

    # Read the overrides of the convergence runs
    set maxStep [noise::override MAX_STEP netlist::number $maxStep]
    # A scale (--at scale=X) multiplies the injected charge and every push
    set mWindow [noise::override M_WINDOW netlist::number $mWindow]
    set scale [noise::override SCALE netlist::number 1.0]
    set charge [expr {[noise::override CHARGE netlist::number $charge] * $scale}]
    dict for {factor amplitude} $pushAmplitudes {
        dict set pushAmplitudes $factor [expr {$amplitude * $scale}]
    }
    set folder $env(SIGNOFF_DIR)
    set mStart [expr {$settleTime + $phases * $window}]
    set pushStart [expr {$mStart + $phases * $mWindow + $gridShift}]
    set injectedStop $pushStart
    set stopTime [expr {$pushStart + $segmentCount * $pushHold + 2e-9}]
    puts [format "max_step_ps = %.2f" [expr {$maxStep * 1e12}]]
    puts [format "charge_fc = %.2f" [expr {$charge * 1e15}]]
    puts [format "m_window_ns = %.1f" [expr {$mWindow * 1e9}]]
    puts [format "push_m_ua = %.1f" [expr {[dict get $pushAmplitudes m] * 1e6}]]
    puts [format "t_stop_ns = %.1f" [expr {$stopTime * 1e9}]]
    flush stdout

    # Write each mode's gate probes and pushing sources
    set nodes [noise::gate_nodes $env(SIGNOFF_NETLIST)]
    set devices [noise::pair_devices $env(SIGNOFF_NETLIST)]
    foreach mode [dict keys $modes] {
        foreach run {reference inject spectra} {
            noise::write_gates [file join $folder ${run}_$mode] $nodes [expr {$run eq "reference" ? $devices : {}}]
        }
    }

    # Run the undisturbed references, which go on into the pushing
    puts "noise: reference runs"
    set dummy {}
    for {set index 0} {$index < $phases} {incr index} {
        lappend dummy [expr {$settleTime + $index * $window + $gridShift}] a1
    }
    for {set index 0} {$index < $phases} {incr index} {
        lappend dummy [expr {$mStart + $index * $mWindow + $gridShift}] m
    }
    set decks {}
    foreach mode [dict keys $modes] {
        set params [dict merge [noise::injection_params $dummy $stopTime 0] [noise::push_params $pushStart] {save_devices 1}]
        lappend decks [noise::deck noise_transient.spice [file join $folder reference_$mode] $mode $params]
    }
    decks::run $decks

    # Place injections at eight phases of each reference
    foreach mode [dict keys $modes] {
        set waves [measure::read_waves [file join $folder reference_$mode noise_transient.txt]]
        set times [dict get $waves time]
        set values [dict get $waves tank]
        set crossings [measure::rising_crossings $times $values]
        set frequency($mode) [measure::frequency $times $values [expr {$settleTime - 8e-9}] $pushStart]
        set reference($mode) $crossings
        set period [expr {1.0 / $frequency($mode)}]

        # Check that the swing has settled before the first injection
        set swingFirst [measure::swing $times $values [expr {$settleTime - 2e-9}] $settleTime]
        set swingLast [measure::swing $times $values [expr {$pushStart - 2e-9}] $pushStart]
        set swing($mode) $swingLast
        if {abs($swingLast / $swingFirst - 1.0) > 0.03} {
            error [format "%s: the swing still moves from %.3f to %.3f Vpp over the injections" $mode $swingFirst $swingLast]
        }
        set injections {}
        for {set index 0} {$index < 2 * $phases} {incr index} {
            if {$index < $phases} {
                set nominal [expr {$settleTime + $index * $window}]
                set target a1
            } else {
                set nominal [expr {$mStart + ($index - $phases) * $mWindow}]
                set target m
            }
            foreach t $crossings {
                if {$t >= $nominal} {
                    break
                }
            }
            lappend injections [expr {$t + ($index % $phases) * $period / $phases}] $target
        }
        set plan($mode) $injections

        # Read each pushing segment over its last part
        # The varactor's filter node still ramps there, but the gate voltage
        # and the frequency are read over the same window, and the ramp's
        # pattern follows the varactor's own signs. The probes carry the
        # carrier, so they are averaged over whole periods.
        set segments {}
        for {set segment 0} {$segment < $segmentCount} {incr segment} {
            set end [expr {$pushStart + ($segment + 1) * $pushHold}]
            set start [expr {$end - $pushRead}]
            set reading [list [measure::frequency $times $values $start $end]]
            foreach column {m varactor_gate switch_gate buffer_gate} {
                lappend reading [measure::period_mean $times [dict get $waves $column] $values $start $end]
            }
            lappend segments $reading
        }
        set push($mode) [noise::push_sensitivities $segments]

        # Weigh each conducting pair device over the injection span
        set saved [measure::read_waves [file join $folder reference_$mode noise_devices.txt]]
        set weights($mode) {}
        foreach device $devices {
            lassign $device name drain
            foreach column [list "@${name}\[gm\]" "@${name}\[gds\]" "x1.$drain" time] {
                if {![dict exists $saved $column]} {
                    error "reference_$mode saved no $column"
                }
            }
            set conductance [lmap gm [dict get $saved "@${name}\[gm\]"] gds [dict get $saved "@${name}\[gds\]"] {
                expr {$gm + $gds}
            }]
            if {[lindex $conductance 0] < 1e-6} {
                continue
            }
            dict set weights($mode) $name [noise::conduction_weight [dict get $saved time] \
                [dict get $saved "x1.$drain"] $conductance $settleTime $pushStart]
        }
        if {[dict size $weights($mode)] == 0} {
            error "$mode: no pair device conducts at the operating point"
        }
    }

    # Run .noise at the operating point and the injections
    puts "noise: operating-point spectra and injection runs"
    set decks {}
    foreach mode [dict keys $modes] {
        lappend decks [noise::deck noise_spectra.spice [file join $folder spectra_$mode] $mode \
                           [dict create f_carrier [format %.6e $frequency($mode)] f_offset [format %.6e $offset]]]
    }
    foreach mode [dict keys $modes] {
        set params [dict merge [noise::injection_params $plan($mode) $injectedStop 1] [noise::push_params $pushStart]]
        lappend decks [noise::deck noise_transient.spice [file join $folder inject_$mode] $mode $params]
    }
    decks::run $decks

    # Combine sensitivity and noise for each mode
    set worst {}
    foreach mode [dict keys $modes] {
        set waves [measure::read_waves [file join $folder inject_$mode noise_transient.txt]]
        set disturbed [measure::rising_crossings [dict get $waves time] [dict get $waves tank]]
        set windowEnds {}
        foreach {time target} $plan($mode) {
            lappend windowEnds $time
        }
        lappend windowEnds $injectedStop

        # Phase after each injection against the reference
        set phaseAfter {}
        foreach end $windowEnds {
            lappend phaseAfter [noise::phase $reference($mode) $disturbed $end $frequency($mode)]
        }
        set sensitivities {}
        for {set index 0} {$index < 2 * $phases} {incr index} {
            set step [expr {[lindex $phaseAfter [expr {$index + 1}]] - [lindex $phaseAfter $index]}]
            lappend sensitivities [expr {$step / $charge}]
        }
        lassign [noise::isf_terms [lrange $sensitivities 0 [expr {$phases - 1}]]] hRms(a1) hDc(a1)
        lassign [noise::isf_terms [lrange $sensitivities $phases end]] hRms(m) hDc(m)

        # Weight white noise by the ISF and offset noise by the pushing
        set kM [dict get $push($mode) m]
        set hPush [expr {2.0 * acos(-1.0) * $kM}]
        set spectra [file join $folder spectra_$mode]
        set white(a1) [noise::group_densities [file join $spectra noise_a1_carrier.txt] 1 $weights($mode)]
        set whiteOp [noise::group_densities [file join $spectra noise_a1_carrier.txt]]
        set slow(a1) [noise::group_densities [file join $spectra noise_a1_offset.txt]]
        set white(m) [noise::group_densities [file join $spectra noise_m_carrier.txt]]
        set slow(m) [noise::group_densities [file join $spectra noise_m_offset.txt]]
        set sources {}
        set shares {}
        foreach {group patterns} $groups {
            set node [expr {$group eq "tail" ? "m" : "a1"}]
            set groupSources [list [list $hRms($node) $hPush [dict get $white($node) $group] [dict get $slow($node) $group]]]

            # Add the frequency modulation of a gate group by its own devices
            if {$group in {varactor switch buffer}} {
                set gateNoise [noise::group_densities [file join $spectra noise_${group}_offset.txt] 0]
                set count [llength [dict get $nodes $group]]
                set hGate [expr {2.0 * acos(-1.0) * [dict get $push($mode) $group] / $count}]
                set gateSource [list 0.0 $hGate 0.0 [dict get $gateNoise $group]]
                lappend groupSources $gateSource
                lappend shares ${group}_gate [measure::phase_noise [list $gateSource] $offset]
            }
            lappend shares $group [measure::phase_noise $groupSources $offset]
            lappend sources {*}$groupSources
        }
        set total [measure::phase_noise $sources $offset]
        lappend worst $total
        set coreOp [measure::phase_noise [list [list $hRms(a1) $hPush [dict get $whiteOp core] [dict get $slow(a1) core]]] $offset]
        set meanWeight [expr {[tcl::mathop::+ {*}[dict values $weights($mode)]] / [dict size $weights($mode)]}]
        puts [format "%s_f_ghz = %.4f" $mode [expr {$frequency($mode) / 1e9}]]
        puts [format "%s_swing_vpp = %.3f" $mode $swing($mode)]
        puts [format "%s_h_rms_a1 = %.4e" $mode $hRms(a1)]
        puts [format "%s_h_dc_a1 = %.4e" $mode $hDc(a1)]
        puts [format "%s_h_rms_m = %.4e" $mode $hRms(m)]
        puts [format "%s_h_dc_m = %.4e" $mode $hDc(m)]
        puts [format "%s_h_push = %.4e" $mode $hPush]
        puts [format "%s_push_m_mhz_per_ma = %.3f" $mode [expr {$kM / 1e9}]]
        foreach group {varactor switch buffer} {
            puts [format "%s_push_%s_mhz_per_v = %.3f" $mode $group [expr {[dict get $push($mode) $group] / 1e6}]]
            puts [format "%s_push_%s_mv = %.2f" $mode $group [dict get $push($mode) ${group}_mv]]
        }
        foreach {group value} $shares {
            puts [format "%s_pn_%s_dbc = %.2f" $mode $group $value]
        }
        puts [format "%s_pair_weight = %.3f" $mode $meanWeight]
        puts [format "%s_pn_core_op_dbc = %.2f" $mode $coreOp]
        puts [format "%s_pn_dbc = %.2f" $mode $total]
    }
    puts [format "pn_worst_dbc = %.2f" [lindex [measure::worst $worst max] 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::main
}
