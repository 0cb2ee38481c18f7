# Phase-noise estimate at each band centre
#
# An estimate, not a periodic noise analysis: ngspice has none, and its
# devices are silent in a transient. The impulse sensitivity comes from
# charge injected at eight phases, at tank node A1 and at the centre tap M.
# The noise densities come from .noise at the operating point, referred to
# the same two nodes, which gives an upper estimate of the cyclostationary
# device noise.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval noise {
    # Injection plan
    # The M injections come after those at A1 and lie further apart, because
    # the pairs' gate bias and the tail node settle over several ns after a
    # common-mode kick. The ISF at M is also read at half that spacing, and
    # the change between the two readings is printed.
    variable settleTime 60e-9
    variable spacing 5e-9
    variable mSpacing 20e-9
    variable charge 2e-15
    variable pulseHalfWidth 2e-12
    variable maxStep 1e-12
    variable offset 1e6
    variable phases 8

    # Mode numbers of the decks
    variable modes {even 0 exp 1 odd 2}
    variable here [file dirname [file normalize [info script]]]
}

# Prepare one deck of a mode from a template in this folder
proc noise::deck {template folder mode params} {
    variable modes
    variable here
    set path [file join $here $template]
    return [decks::prepare $path $folder [dict merge [dict create mode [dict get $modes $mode]] $params]]
}

# Injection times and charges as deck parameters, from {time target} pairs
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

# Change from one reading to another in per cent of the first
proc noise::change_pct {first second} {
    if {$first == 0.0} {
        error "no first reading to compare with"
    }
    return [expr {100.0 * ($second - $first) / abs($first)}]
}

# RMS and mean of a list of ISF samples
proc noise::isf_terms {samples} {
    if {[llength $samples] == 0} {
        error "no ISF samples"
    }
    set sumSquares 0.0
    set sum 0.0
    foreach h $samples {
        set sumSquares [expr {$sumSquares + $h * $h}]
        set sum [expr {$sum + $h}]
    }
    set count [llength $samples]
    return [list [expr {sqrt($sumSquares / $count)}] [expr {$sum / $count}]]
}

# Noise of one .noise run by source group, in A^2/Hz at the probe node
proc noise::group_densities {path} {
    set waves [measure::read_waves $path 1]
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $waves $name]} {
            error "$path has no $name"
        }
    }
    set output [lindex [dict get $waves onoise_spectrum] 0]
    set input [lindex [dict get $waves inoise_spectrum] 0]
    if {$input <= 0.0} {
        error "$path: no input-referred noise"
    }
    set transfer [expr {$output / $input}]
    set names [dict keys $waves]
    set groups [dict create tank 0.0 core 0.0 tail 0.0]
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
        set density [expr {pow([lindex [dict get $waves $name] 0] / $transfer, 2)}]
        if {[string match *xtail* $name]} {
            set group tail
        } elseif {[string match *xpair* $name]} {
            set group core
        } else {
            set group tank
        }
        dict set groups $group [expr {[dict get $groups $group] + $density}]
    }
    return $groups
}

# Run every step and print the estimate
proc noise::main {} {
    variable settleTime
    variable spacing
    variable mSpacing
    variable maxStep
    variable offset
    variable phases
    variable modes
    variable charge
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_M_SPACING)] && $env(SIGNOFF_M_SPACING) ne ""} {
        set mSpacing [decks::seconds $env(SIGNOFF_M_SPACING)]
    }
    if {[info exists env(SIGNOFF_MAX_STEP)] && $env(SIGNOFF_MAX_STEP) ne ""} {
        set maxStep [decks::seconds $env(SIGNOFF_MAX_STEP)]
    }
    set folder $env(SIGNOFF_DIR)
    set mStart [expr {$settleTime + $phases * $spacing}]
    set stopTime [expr {$mStart + $phases * $mSpacing}]
    puts [format "m_spacing_ns = %.1f" [expr {$mSpacing * 1e9}]]
    puts [format "max_step_ps = %.2f" [expr {$maxStep * 1e12}]]
    puts [format "t_stop_ns = %.1f" [expr {$stopTime * 1e9}]]
    flush stdout

    # Run the undisturbed references
    puts "noise: reference runs"
    set dummy {}
    for {set index 0} {$index < $phases} {incr index} {
        lappend dummy [expr {$settleTime + $index * $spacing}] a1
    }
    for {set index 0} {$index < $phases} {incr index} {
        lappend dummy [expr {$mStart + $index * $mSpacing}] m
    }
    set decks {}
    foreach mode [dict keys $modes] {
        lappend decks [noise::deck noise_transient.spice [file join $folder reference_$mode] $mode \
                           [noise::injection_params $dummy $stopTime 0]]
    }
    decks::run $decks

    # Place injections at eight phases of each reference
    foreach mode [dict keys $modes] {
        set waves [measure::read_waves [file join $folder reference_$mode noise_transient.txt]]
        set times [dict get $waves time]
        set values [dict get $waves tank]
        set crossings [measure::rising_crossings $times $values]
        set frequency($mode) [measure::frequency $times $values [expr {$settleTime - 20e-9}] $stopTime]
        set reference($mode) $crossings
        set period [expr {1.0 / $frequency($mode)}]
        set injections {}
        for {set index 0} {$index < 2 * $phases} {incr index} {
            if {$index < $phases} {
                set nominal [expr {$settleTime + $index * $spacing}]
                set target a1
            } else {
                set nominal [expr {$mStart + ($index - $phases) * $mSpacing}]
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
    }

    # Run .noise at the operating point, referred to A1 at the carrier and M at twice it, then the injections
    puts "noise: operating-point spectra and injection runs"
    set decks {}
    foreach mode [dict keys $modes] {
        lappend decks [noise::deck noise_spectra.spice [file join $folder spectra_$mode] $mode \
                           [dict create f_carrier [format %.6e $frequency($mode)] f_offset [format %.6e $offset]]]
    }
    foreach mode [dict keys $modes] {
        lappend decks [noise::deck noise_transient.spice [file join $folder inject_$mode] $mode \
                           [noise::injection_params $plan($mode) $stopTime 1]]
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
        lappend windowEnds $stopTime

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

        # Read the ISF at M again halfway to the next injection
        set halfway {}
        for {set index $phases} {$index < 2 * $phases} {incr index} {
            set time [lindex $windowEnds $index]
            set middle [noise::phase $reference($mode) $disturbed [expr {$time + $mSpacing / 2.0}] $frequency($mode)]
            lappend halfway [expr {($middle - [lindex $phaseAfter $index]) / $charge}]
        }
        lassign [noise::isf_terms $halfway] hRmsHalf hDcHalf

        # Count the tail at M and everything else at A1, so that no source counts twice
        set sources {}
        set shares {}
        foreach node {a1 m} {
            set white [noise::group_densities [file join $folder spectra_$mode noise_${node}_carrier.txt]]
            set flicker [noise::group_densities [file join $folder spectra_$mode noise_${node}_offset.txt]]
            foreach group {tank core tail} {
                if {($node eq "m") != ($group eq "tail")} {
                    continue
                }
                set source [list $hRms($node) $hDc($node) [dict get $white $group] [dict get $flicker $group]]
                lappend sources $source
                lappend shares $group [measure::phase_noise [list $source] $offset]
                if {$group eq "tail"} {
                    set tailHalf [measure::phase_noise [list [list $hRmsHalf $hDcHalf \
                        [dict get $white $group] [dict get $flicker $group]]] $offset]
                }
            }
        }
        set total [measure::phase_noise $sources $offset]
        lappend worst $total
        puts [format "%s_f_ghz = %.4f" $mode [expr {$frequency($mode) / 1e9}]]
        puts [format "%s_h_rms_a1 = %.4e" $mode $hRms(a1)]
        puts [format "%s_h_dc_a1 = %.4e" $mode $hDc(a1)]
        puts [format "%s_h_rms_m = %.4e" $mode $hRms(m)]
        puts [format "%s_h_dc_m = %.4e" $mode $hDc(m)]
        puts [format "%s_h_rms_m_half = %.4e" $mode $hRmsHalf]
        puts [format "%s_h_dc_m_half = %.4e" $mode $hDcHalf]
        puts [format "%s_h_rms_m_change_pct = %.1f" $mode [noise::change_pct $hRmsHalf $hRms(m)]]
        puts [format "%s_h_dc_m_change_pct = %.1f" $mode [noise::change_pct $hDcHalf $hDc(m)]]
        foreach {group value} $shares {
            puts [format "%s_pn_%s_dbc = %.2f" $mode $group $value]
        }
        puts [format "%s_pn_tail_half_dbc = %.2f" $mode $tailHalf]
        puts [format "%s_pn_dbc = %.2f" $mode $total]
    }
    puts [format "pn_worst_dbc = %.2f" [lindex [measure::worst $worst max] 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::main
}
