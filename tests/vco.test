# Bench top against the macro top

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root bench netlist.tcl]

# Ports and instance lines of one subcircuit, each line with single spaces
proc subckt_lines {path name} {
    lassign [netlist::subckt $path $name] ports body
    return [concat [list "ports [join $ports]"] [lmap words $body {join $words}]]
}

# Lines other than the prescaler instance
proc without_prescaler {lines} {
    return [lsearch -all -inline -not -glob $lines "xprescaler *"]
}

test vco-body "lowtrio_vco holds every line of lowtrio but the prescaler" -body {
    set top [subckt_lines [file join $root spice lowtrio.spice] lowtrio]
    set vco [subckt_lines [file join $root bench vco.spice] lowtrio_vco]
    list [expr {[without_prescaler $top] eq [without_prescaler $vco]}] \
        [llength [lsearch -all -glob $top "xprescaler *"]] [llength [lsearch -all -glob $vco "xprescaler *"]]
} -result {1 1 1}

test vco-divider "the bench divider is the prescaler's own" -body {
    set prescaler [subckt_lines [file join $root spice prescaler.spice] prescaler]
    set divider [subckt_lines [file join $root bench vco.spice] prescaler_divider]
    set own [lsearch -inline -glob $prescaler "xdivider *"]
    list [expr {$own ne ""}] [expr {$own in $divider}]
} -result {1 1}

test vco-differs "a changed line of the macro top is seen" -body {
    set top [subckt_lines [file join $root spice lowtrio.spice] lowtrio]
    set vco [subckt_lines [file join $root bench vco.spice] lowtrio_vco]
    set changed [lmap line $top {regsub {15f$} $line 30f}]
    list [expr {[without_prescaler $changed] eq [without_prescaler $vco]}] [expr {$changed ne $top}]
} -result {0 1}

test vco-missing "a missing subckt fails" -body {
    subckt_lines [file join $root bench vco.spice] lowtrio
} -returnCodes error -match glob -result "*has no complete subcircuit lowtrio"

cleanupTests
