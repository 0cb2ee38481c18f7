# Lowtrio model fit

namespace eval fit {
    # Bands in the order of the mode runs, with the coil's half-circuit inductance
    variable bands {LOW MIDDLE HIGH}
    variable inductance {LOW 2.62 MIDDLE 2.06 HIGH 1.51}
    variable pi 3.14159265358979
}

# L C product in nH pF of one frequency in Hz
proc fit::product {frequency} {
    variable pi
    if {![string is double -strict $frequency] || $frequency <= 0.0} {
        error "frequency '$frequency' is not a positive number"
    }
    return [expr {1.0 / pow(2.0 * $pi * $frequency, 2) / 1e-21}]
}

# Parameters of one band from its fit frequencies
#
# points holds the frequency in Hz at code0_mid, code1_mid, code2_mid,
# code4_mid, code8_mid, code0_low and code0_high. low and high are the
# tune voltages of the two side points, and the middle one is supply / 2.
# The bank bits and the varactor come out as capacitances at the coil's
# inductance, so the products that the frequencies fix are kept exactly.
proc fit::band {band points low high supply} {
    variable inductance
    if {![dict exists $inductance $band]} {
        error "no band $band"
    }
    foreach name {code0_mid code1_mid code2_mid code4_mid code8_mid code0_low code0_high} {
        if {![dict exists $points $name]} {
            error "band $band has no fit point $name"
        }
        set product($name) [fit::product [dict get $points $name]]
    }
    set henries [dict get $inductance $band]
    set result [dict create L_NH $henries C0_PF [expr {$product(code0_mid) / $henries}]]
    foreach code {1 2 4 8} {
        dict set result C${code}_PF [expr {($product(code${code}_mid) - $product(code0_mid)) / $henries}]
    }

    # Fit a quadratic through the three tune points
    set offsetLow [expr {$low - $supply / 2.0}]
    set offsetHigh [expr {$high - $supply / 2.0}]
    if {$offsetLow >= 0.0 || $offsetHigh <= 0.0} {
        error "tune points $low and $high V do not lie either side of [expr {$supply / 2.0}] V"
    }
    set deltaLow [expr {($product(code0_low) - $product(code0_mid)) / $henries}]
    set deltaHigh [expr {($product(code0_high) - $product(code0_mid)) / $henries}]
    set span [expr {$offsetHigh - $offsetLow}]
    set curve [expr {($deltaHigh / $offsetHigh - $deltaLow / $offsetLow) / $span}]
    set slope [expr {$deltaHigh / $offsetHigh - $curve * $offsetHigh}]
    dict set result CVAR1_PF_V $slope
    dict set result CVAR2_PF_V2 $curve
    return $result
}

# Model frequency in Hz of one band's parameters, for the fit's own tests
proc fit::frequency {parameters code tune supply} {
    variable pi
    set offset [expr {$tune - $supply / 2.0}]
    set capacitance [expr {[dict get $parameters C0_PF] + [dict get $parameters CVAR1_PF_V] * $offset
                           + [dict get $parameters CVAR2_PF_V2] * $offset * $offset}]
    foreach bit {0 1 2 3} weight {1 2 4 8} {
        if {($code >> $bit) & 1} {
            set capacitance [expr {$capacitance + [dict get $parameters C${weight}_PF]}]
        }
    }
    return [expr {1.0 / (2.0 * $pi * sqrt([dict get $parameters L_NH] * 1e-9 * $capacitance * 1e-12))}]
}

# Text of lowtrio_params.svh from the fitted bands and the measured extras
#
# extras holds, for each band, SWING0_VPP, SWING15_VPP, START_NS and
# SETTLE_NS, and OUT_CM_V once for all.
proc fit::header {fitted extras title} {
    variable bands
    set lines [list "// $title" ""]
    foreach band $bands {
        if {![dict exists $fitted $band]} {
            error "no fit of band $band"
        }
        foreach name {L_NH C0_PF C1_PF C2_PF C4_PF C8_PF CVAR1_PF_V CVAR2_PF_V2} {
            lappend lines [format "localparam real %s_%s = %.6e;" $band $name [dict get $fitted $band $name]]
        }
        foreach name {SWING0_VPP SWING15_VPP START_NS SETTLE_NS} {
            if {![dict exists $extras $band $name]} {
                error "band $band has no $name"
            }
            lappend lines [format "localparam real %s_%s = %.6e;" $band $name [dict get $extras $band $name]]
        }
        lappend lines ""
    }
    if {![dict exists $extras OUT_CM_V]} {
        error "no output common mode"
    }
    lappend lines [format "localparam real OUT_CM_V = %.6e;" [dict get $extras OUT_CM_V]]
    return [join $lines \n]\n
}
