# Convergence record of the phase-noise estimate
#
# Runs the noise bench at one corner with the injected charge and the
# pushing halved and doubled, with the time step halved and with long
# windows at M, then the drift runs of the fixture's tank noise. Prints
# each change against the base run and exits non-zero when one is over
# its bound or a run fails.

source [file join [file dirname [file normalize [info script]]] noise_drift.tcl]

namespace eval convergence {
    variable config signoff/lowtrio.toml
    variable variants {
        base   {}
        half   {scale=0.5}
        double {scale=2}
        step   {max_step=1p}
        long_m {m_window=40n}
    }
    variable sensitivities {h_rms_a1 h_rms_m h_push push_varactor_mhz_per_v}
    variable bounds {
        push_switch_mhz_per_v push_buffer_mhz_per_v
    }
    variable shares {pn_tank_dbc pn_core_dbc pn_tail_dbc pn_varactor_dbc pn_switch_dbc pn_buffer_dbc pn_dbc}
    variable modes {even exp odd}
}

# Run the noise bench for one variant and return its figures
proc convergence::run {corner name settings folder} {
    variable config
    set out [file join $folder $name]
    set command [list signoff sim $config noise --corner $corner --out $out]
    foreach setting $settings {
        lappend command --at $setting
    }
    puts "convergence: $name ([join $command { }])"
    flush stdout
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "the $name run failed: $message"
    }
    set runs [glob -nocomplain -type d -directory [file join $out spec noise] ${corner}*]
    if {[llength $runs] != 1} {
        error "the $name run left [llength $runs] run folders for $corner under $out"
    }
    return [drift::read_figures [file join [lindex $runs 0] command.log]]
}

# Relative change in per cent and change in dB of one figure
proc convergence::compare {base other name} {
    foreach figures [list $base $other] {
        if {![dict exists $figures $name]} {
            error "a run printed no $name"
        }
    }
    set first [dict get $base $name]
    set second [dict get $other $name]
    if {[string match *_dbc $name]} {
        return [list db [expr {$second - $first}]]
    }
    if {$first == 0.0} {
        error "$name is zero in the base run"
    }
    return [list pct [expr {100.0 * ($second - $first) / abs($first)}]]
}

proc convergence::main {corner folder} {
    variable variants
    variable sensitivities
    variable bounds
    variable shares
    variable modes
    set figures [dict create]
    foreach {name settings} $variants {
        dict set figures $name [convergence::run $corner $name $settings $folder]
    }
    set base [dict get $figures base]
    set failed 0

    # Compare charge, pushing and step against the base run
    foreach name {half double step} {
        foreach mode $modes {
            foreach figure [concat $sensitivities $bounds $shares] {
                lassign [convergence::compare $base [dict get $figures $name] ${mode}_$figure] unit change
                set limit [expr {$unit eq "db" ? 0.5 : 10.0}]
                set verdict ok
                if {abs($change) > $limit} {
                    set verdict [expr {$figure in $bounds ? "over, a bound" : "OVER"}]
                    if {$figure ni $bounds} {
                        set failed 1
                    }
                }
                puts [format "%-7s %-36s %+8.2f %-3s %s" $name ${mode}_$figure $change $unit $verdict]
            }
        }
    }

    # Compare the injected average at M over long windows with the pushing
    set long [dict get $figures long_m]
    foreach mode $modes {
        set injected [dict get $long ${mode}_h_dc_m]
        set pushed [dict get $long ${mode}_h_push]
        set difference [expr {20.0 * log10(abs($injected / $pushed))}]
        set verdict [expr {abs($difference) <= 2.0 ? "ok" : "OVER"}]
        if {$verdict ne "ok"} {
            set failed 1
        }
        puts [format "long_m  %-36s %+8.2f dB  %s" ${mode}_h_dc_m_against_push $difference $verdict]
    }

    # Check the tank's share with the fixture's seeded noise
    set noiseRun [file join $folder base spec noise $corner]
    if {[drift::main $noiseRun [file join $folder drift]]} {
        set failed 1
    }
    puts "convergence: [expr {$failed ? {FAILED} : {every figure within its bound}}]"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv corner folder
    if {$corner eq "" || $folder eq ""} {
        puts "usage: tclsh bench/noise_convergence.tcl CORNER FOLDER"
        exit 2
    }
    exit [convergence::main $corner $folder]
}
