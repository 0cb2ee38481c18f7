# Phase-noise estimate tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench noise.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test shift-delay "crossings 1 ps late read +1 ps" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 40} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 + 1e-12}]
    }
    format %.3e [noise::mean_shift $reference $disturbed 2e-9 9e-9]
} -result 1.000e-12

test shift-advance "crossings 2 ps early read -2 ps" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 40} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 - 2e-12}]
    }
    format %.3e [noise::mean_shift $reference $disturbed 2e-9 9e-9]
} -result -2.000e-12

test shift-empty "a window with no crossings fails" -body {
    noise::mean_shift {0 1e-9} {0 1e-9} 5e-9 6e-9
} -returnCodes error -match glob -result "no crossings*"

test isf-sine "a sine ISF of peak 2 has rms sqrt(2) and no mean" -body {
    set samples {}
    for {set k 0} {$k < 8} {incr k} {
        lappend samples [expr {2.0 * sin($k * acos(-1.0) / 4.0)}]
    }
    lassign [noise::isf_terms $samples] rms mean
    list [format %.4f $rms] [format %.4f [expr {abs($mean)}]]
} -result {1.4142 0.0000}

test isf-offset "a constant ISF is all mean and no varying part" -body {
    lassign [noise::isf_terms {-3 -3 -3 -3}] rms mean
    list [format %.1f $rms] [format %.1f $mean]
} -result {0.0 -3.0}

test isf-both "a sine of peak 2 on a mean of 5 keeps its rms" -body {
    set samples {}
    for {set k 0} {$k < 8} {incr k} {
        lappend samples [expr {5.0 + 2.0 * sin($k * acos(-1.0) / 4.0)}]
    }
    lassign [noise::isf_terms $samples] rms mean
    list [format %.4f $rms] [format %.4f $mean]
} -result {1.4142 5.0000}

test isf-empty "no samples fail" -body {
    noise::isf_terms {}
} -returnCodes error -result "no ISF samples"

test groups-referral "device noise is referred to the probe and grouped" -body {
    # Transfer 1000 ohm: 1 uV/rtHz of output noise is 1 nA/rtHz at the probe
    set path [write_file noise.txt " frequency inoise_spectrum onoise_spectrum onoise.m.x1.xtail.xm1.msky130_fd_pr__pfet_01v8 onoise.m.x1.xtail.xm1.msky130_fd_pr__pfet_01v8.id onoise.m.x1.xcore.xpair1.xm1.msky130_fd_pr__nfet_01v8 onoise_r.x1.xcoil.r1\n 1e6 3e-9 3e-6 2e-6 1.9e-6 2e-6 1e-6\n"]
    set groups [noise::group_densities $path]
    list [format %.2e [dict get $groups tail]] [format %.2e [dict get $groups core]] [format %.2e [dict get $groups tank]]
} -result {4.00e-18 4.00e-18 1.00e-18}

test groups-output "unreferred densities stay in V^2/Hz at the output, bench devices apart" -body {
    set path [write_file gates.txt " frequency inoise_spectrum onoise_spectrum onoise_r.x1.xcore.xxvar_a1_77.x0.rbody onoise_r.x1.xcore.xxvar_a1_77.x0.rbody_thermal onoise_rtune onoise.m.x1.xcore.xxodd_1_6.msky130_fd_pr__nfet_01v8\n 1e6 0 5e-9 3e-9 3e-9 4e-9 1e-9\n"]
    set groups [noise::group_densities $path 0]
    list [format %.2e [dict get $groups varactor]] [format %.2e [dict get $groups bench]] \
        [format %.2e [dict get $groups switch]] [format %.2e [dict get $groups tank]]
} -result {9.00e-18 1.60e-17 1.00e-18 0.00e+00}

test groups-names "devices go to the group of the instance that holds them" -body {
    lmap name {onoise.m.x1.xtail.xm6.msky130_fd_pr__pfet_01v8 onoise_r.x1.xcore.xxpair_b_68.x0.rbody
        onoise.m.x1.xcore.xxeven_2_25.msky130_fd_pr__nfet_01v8 onoise_r.x1.xbuffer.xr1.x0.rbody
        onoise_r.x1.xdummy_b1.xr2.x0.rbody onoise_r.x1.xcoil.r5 onoise.m.xload.xmm1.msky130_fd_pr__nfet_01v8
        onoise_rsupply} {noise::group_of $name}
} -result {tail core switch buffer buffer tank bench bench}

test groups-garbled "a .noise file without its totals fails" -body {
    set path [write_file partial.txt " frequency onoise.m.x1.xm1\n 1e6 1e-6\n"]
    noise::group_densities $path
} -returnCodes error -match glob -result "*has no onoise_spectrum"

test groups-weighted "a named device's density is scaled by its weight, its group's others are not" -body {
    set path [write_file weighted.txt " frequency inoise_spectrum onoise_spectrum onoise.m.x1.xcore.xxpair_a_0.msky130_fd_pr__nfet_01v8_lvt onoise.m.x1.xcore.xxpair_a_0.msky130_fd_pr__nfet_01v8_lvt.id onoise.m.x1.xcore.xxpair_a_2.msky130_fd_pr__nfet_01v8_lvt\n 1e6 1e-9 1e-6 2e-6 1.9e-6 1e-6\n"]
    set groups [noise::group_densities $path 1 {m.x1.xcore.xxpair_a_0.msky130_fd_pr__nfet_01v8_lvt 0.25}]
    format %.2e [dict get $groups core]
} -result 2.00e-18

# Drain slope and conductance over 20 periods of 250 ps, sampled unevenly
proc conduction_case {shape} {
    set times {0.0}
    set drain {0.0}
    set conductance {1.0}
    set period 250e-12
    set omega [expr {2.0 * acos(-1.0) / $period}]
    set t 0.0
    set index 0
    while {$t < 20 * $period} {
        set t [expr {$t + ($index % 3 == 0 ? 0.4e-12 : 1.3e-12)}]
        incr index
        lappend times $t
        lappend drain [expr {sin($omega * $t)}]
        lappend conductance [expr {1.0 + $shape * cos(2.0 * $omega * $t)}]
    }
    return [list $times $drain $conductance]
}

test conduction-peak "conduction that peaks where the drain is steepest weighs 1.5" -body {
    lassign [conduction_case 1.0] times drain conductance
    format %.3f [noise::conduction_weight $times $drain $conductance 0.0 5e-9]
} -result 1.500

test conduction-trough "conduction that peaks where the drain is flat weighs 0.5" -body {
    lassign [conduction_case -1.0] times drain conductance
    format %.3f [noise::conduction_weight $times $drain $conductance 0.0 5e-9]
} -result 0.500

test conduction-scale "the weight is taken against the operating point, the first sample" -body {
    lassign [conduction_case 0.0] times drain conductance
    lset conductance 0 2.0
    format %.3f [noise::conduction_weight $times $drain $conductance 0.0 5e-9]
} -result 0.500

test conduction-flat "a drain that does not move fails" -body {
    noise::conduction_weight {0 1e-12 2e-12} {0.5 0.5 0.5} {1 1 1} 0 2e-12
} -returnCodes error -match glob -result "the drain does not move*"

test conduction-off "a device off at the operating point fails" -body {
    noise::conduction_weight {0 1e-12 2e-12} {0 1 0} {0 1 1} 0 2e-12
} -returnCodes error -result "no conductance at the operating point"

test conduction-lengths "unequal lists fail" -body {
    noise::conduction_weight {0 1e-12} {0 1 0} {1 1} 0 2e-12
} -returnCodes error -result "time, drain and conductance lists differ in length"

test pairs-extracted "pair devices of an extracted core, with their drains" -body {
    set path [write_file extracted.spice ".subckt lowtrio_core A1 A2 B1 B2 CM EN_OUTER VSS\nXxpair_a_0 A1 xpair_a/gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.18 nf=8\nXxpair_a_1 A2 xpair_a/gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32\n+ l=0.18 nf=8\nXxpair_a_2 CM EN_OUTER xpair_a/tap VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5\nXxpair_a_66 xpair_a/bias xpair_a/gate_n VSS sky130_fd_pr__res_high_po_0p35 l=3\nXxodd_1_6 A1 xodd_1/gate B1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15\n.ends\n"]
    noise::pair_devices $path
} -result {{m.x1.xcore.xxpair_a_0.msky130_fd_pr__nfet_01v8_lvt a1} {m.x1.xcore.xxpair_a_1.msky130_fd_pr__nfet_01v8_lvt a2}}

test pairs-schematic "pair devices of a schematic core, through the cell's ports" -body {
    set path [write_file schematic.spice ".subckt negm_pair DP DN CM EN VSS\nXM1 DP gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=32\nXM2 DN gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=32\nXM3 CM EN tap VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8\n.ends\n.subckt lowtrio_core A1 A2 B1 B2 CM EN_OUTER EN_INNER VSS\nxpair_a A1 A2 CM EN_OUTER VSS negm_pair\nxpair_1 A1 B1 CM EN_INNER VSS negm_pair\n.ends\n"]
    noise::pair_devices $path
} -result {{m.x1.xcore.xpair_a.xm1.msky130_fd_pr__nfet_01v8_lvt a1} {m.x1.xcore.xpair_a.xm2.msky130_fd_pr__nfet_01v8_lvt a2} {m.x1.xcore.xpair_1.xm1.msky130_fd_pr__nfet_01v8_lvt a1} {m.x1.xcore.xpair_1.xm2.msky130_fd_pr__nfet_01v8_lvt b1}}

test pairs-none "a core without pair devices fails" -body {
    set path [write_file nopairs.spice ".subckt lowtrio_core A1 A2 VSS\nXxodd_1_6 A1 xodd_1/gate A2 VSS sky130_fd_pr__nfet_01v8 w=40\n.ends\n"]
    noise::pair_devices $path
} -returnCodes error -match glob -result "*has no pair device on a tank node"

test phase-late "crossings 1 ps late at 4 GHz lag by 2 pi 4e9 1e-12 rad" -body {
    set reference {}
    set disturbed {}
    for {set index 0} {$index < 80} {incr index} {
        lappend reference [expr {$index * 250e-12}]
        lappend disturbed [expr {$index * 250e-12 + 1e-12}]
    }
    format %.5f [noise::phase $reference $disturbed 15e-9 4e9]
} -result -0.02513

test injection-params "injection times are numbered per node and charged only when injected" -body {
    set plan {60e-9 a1 65e-9 a1 100e-9 m 120e-9 m}
    set charged [noise::injection_params $plan 140e-9 1]
    set reference [noise::injection_params $plan 140e-9 0]
    list [dict get $charged t_a1_1] [dict get $charged t_m_0] [dict get $charged t_m_1] \
        [dict get $charged q_m] [dict get $reference q_a1] [dict get $reference t_stop]
} -result {6.500000e-08 1.000000e-07 1.200000e-07 2.000000e-15 0 1.400000e-07}

test contrast-signs "each factor reads its own column of the design" -body {
    # f = 10 + 3 m - 2 v + 0.5 g over the six sign rows
    set rows {}
    foreach m {1 1 -1 -1 0 0} v {1 -1 1 -1 0 0} g {0 0 0 0 1 -1} {
        lappend rows [expr {10.0 + 3.0 * $m - 2.0 * $v + 0.5 * $g}]
    }
    list [noise::contrast $rows {1 1 -1 -1 0 0}] [noise::contrast $rows {1 -1 1 -1 0 0}] \
        [noise::contrast $rows {0 0 0 0 1 -1}]
} -result {3.0 -2.0 0.5}

test contrast-interaction "the interaction of M and the varactor gates reaches no factor" -body {
    # f = 10 + 4 m v: only the product term moves f
    set rows {}
    foreach m {1 1 -1 -1 0 0} v {1 -1 1 -1 0 0} {
        lappend rows [expr {10.0 + 4.0 * $m * $v}]
    }
    list [noise::contrast $rows {1 1 -1 -1 0 0}] [noise::contrast $rows {1 -1 1 -1 0 0}] \
        [noise::contrast $rows {0 0 0 0 1 -1}]
} -result {0.0 0.0 0.0}

test contrast-short "a contrast of fewer readings than signs fails" -body {
    noise::contrast {1 2 3} {1 -1 1 -1}
} -returnCodes error -result "a contrast needs one reading for each sign"

test contrast-unpushed "a contrast with no pushed segment fails" -body {
    noise::contrast {1 2 3 4} {0 0 0 0}
} -returnCodes error -result "a contrast needs a pushed segment"

test push-known "pushing reads -10 MHz/mA at M and -200 MHz/V at the varactor gates" -body {
    # The push at M moves f at -10 MHz/mA; the varactor push moves its gate
    # by 5 mV and f by -1 MHz; the gate push moves the switch gate by 20 mV,
    # the buffer gate by 60 mV and f by 0.3 MHz; M and the varactor push
    # together add 2 MHz more, which no factor may take
    set atM [expr {-1e10 * [dict get $noise::pushAmplitudes m]}]
    set segments {}
    foreach m {1 1 -1 -1 0 0} v {1 -1 1 -1 0 0} g {0 0 0 0 1 -1} {
        set f [expr {4e9 + $atM * $m - 1e6 * $v + 0.3e6 * $g + 2e6 * $m * $v}]
        lappend segments [list $f [expr {0.55 + 0.01 * $m}] [expr {1.5 + 0.005 * $v}] \
                              [expr {1.8 + 0.02 * $g}] [expr {1.3 + 0.06 * $g}]]
    }
    set push [noise::push_sensitivities $segments]
    list [format %.3e [dict get $push m]] [format %.3e [dict get $push varactor]] \
        [format %.3e [dict get $push switch]] [format %.3e [dict get $push buffer]] \
        [format %.2f [dict get $push varactor_mv]] [format %.2f [dict get $push buffer_mv]]
} -result {-1.000e+10 -2.000e+08 1.500e+07 5.000e+06 5.00 60.00}

test push-swapped "pushes of the other sign read the same sensitivities" -body {
    set segments {}
    foreach m {-1 -1 1 1 0 0} v {-1 1 -1 1 0 0} g {0 0 0 0 -1 1} {
        set f [expr {4e9 - 1e6 * $m - 1e6 * $v + 0.3e6 * $g}]
        lappend segments [list $f 0.55 [expr {1.5 + 0.005 * $v}] [expr {1.8 + 0.02 * $g}] [expr {1.3 + 0.06 * $g}]]
    }
    set push [noise::push_sensitivities $segments]
    list [format %.3e [dict get $push varactor]] [format %.3e [dict get $push switch]]
} -result {-2.000e+08 1.500e+07}

test push-still "a gate that did not move fails" -body {
    set segments {}
    foreach m {1 1 -1 -1 0 0} {
        lappend segments [list 4e9 0.55 1.5 1.8 1.3]
    }
    noise::push_sensitivities $segments
} -returnCodes error -result "pushing did not move the varactor gates"

test push-count "pushing with four segments fails" -body {
    set segments {}
    foreach m {1 1 -1 -1} v {1 -1 1 -1} {
        lappend segments [list [expr {4e9 + 1e6 * $m}] 0.55 [expr {1.5 + 0.005 * $v}] 1.8 1.3]
    }
    noise::push_sensitivities $segments
} -returnCodes error -result "pushing needs 6 segments, not 4"

test push-pwl "a pushing source steps through its signs, holds zero where unpushed, and ends at zero" -body {
    noise::push_pwl push_gate {0 1 -1}
} -result {pwl(0 0 {t_push} 0 {t_push + 0 * push_hold + push_ramp} 0 {t_push + 1 * push_hold} 0 {t_push + 1 * push_hold + push_ramp} {push_gate} {t_push + 2 * push_hold} {push_gate} {t_push + 2 * push_hold + push_ramp} {-push_gate} {t_push + 3 * push_hold} {-push_gate} {t_push + 3 * push_hold + push_ramp} 0)}

test push-pwl-sign "a pushing sign other than 1, -1 or 0 fails" -body {
    noise::push_pwl push_gate {1 2}
} -returnCodes error -result "a pushing sign is 1, -1 or 0, not 2"

set extracted "* core\n.subckt lowtrio_core A1 A2 VTUNE VSS\nXxvar_a1_10 VTUNE xvar_a1/gate VTUNE VSS sky130_fd_pr__nfet_01v8 w=16\nXxvar_a1_11 xvar_a1/bias xvar_a1/bias\n+ xvar_a1/half VSS sky130_fd_pr__nfet_01v8 w=12\nXxodd_1_6 A1 xodd_1/gate B1 VSS sky130_fd_pr__nfet_01v8 w=40\nXxodd_1_70 xodd_1/gate SW_ODD VSS sky130_fd_pr__res_high_po_0p35 l=20\n.ends lowtrio_core\n"

test gate-extracted "gates are read from the nfets of an extracted core" -body {
    set body [lindex [netlist::subckt [write_file core.spice $extracted] lowtrio_core] 1]
    list [noise::core_gate $body xvar_a1] [noise::core_gate $body xodd_1]
} -result {x1.xcore.xvar_a1/gate x1.xcore.xodd_1/gate}

test gate-schematic "gates of a schematic core are the cells' own nodes" -body {
    set path [write_file schematic.spice ".subckt lowtrio_core A1 A2 VTUNE VDD VSS\nxvar_a1 A1 VTUNE VDD VSS varactor\nxodd_1 A1 B1 SW_ODD VSS mode_switch\n.ends\n"]
    set body [lindex [netlist::subckt $path lowtrio_core] 1]
    list [noise::core_gate $body xvar_a1] [noise::core_gate $body xodd_1]
} -result {x1.xcore.xvar_a1.gate x1.xcore.xodd_1.gate}

test gate-missing "an instance with no gate in the netlist fails" -body {
    set body [lindex [netlist::subckt [write_file core2.spice $extracted] lowtrio_core] 1]
    noise::core_gate $body xvar_b2
} -returnCodes error -result "core instance xvar_b2: 0 gate candidates in the netlist"

cleanupTests
