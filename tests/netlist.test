# Netlist reading tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench netlist.tcl]

set folder [makeDirectory netlist]

# Write a small netlist into the test folder
proc write_netlist {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test number-suffix "values read SPICE scale suffixes" -body {
    lmap text {2p 4f 40n 0.5 1e-12 1meg 3K -2u} {format %.3e [netlist::number $text]}
} -result {2.000e-12 4.000e-15 4.000e-08 5.000e-01 1.000e-12 1.000e+06 3.000e+03 -2.000e-06}

test number-garbled "a word or a trailing letter fails" -body {
    list [catch {netlist::number two} first] $first [catch {netlist::number 1.2x} second] $second
} -result {1 {'two' is not a number} 1 {'1.2x' is not a number}}

test lines-join "continuations join, comments and blanks drop" -body {
    netlist::lines [write_netlist join.spice "* title\n\nr1 a b\n  + 1k\n.end\n"]
} -result {{r1 a b  1k} .end}

test lines-missing "a missing netlist fails" -body {
    netlist::lines [file join $folder none.spice]
} -returnCodes error -match glob -result "netlist *none.spice is missing"

set cells ".subckt first A B\nr1 A B 1k\n.ends\n.subckt SECOND A B C\nc1 A\n+ B 2f\n* inner comment\nr2 B C 5k\n.ends SECOND\n"

test subckt-body "ports and word lists of the named subcircuit only" -body {
    netlist::subckt [write_netlist cells.spice $cells] second
} -result {{A B C} {{c1 A B 2f} {r2 B C 5k}}}

test subckt-absent "a netlist without the subcircuit fails" -body {
    netlist::subckt [write_netlist cells2.spice $cells] third
} -returnCodes error -match glob -result "*has no complete subcircuit third"

test subckt-open "a subcircuit with no .ends fails" -body {
    netlist::subckt [write_netlist open.spice ".subckt first A B\nr1 A B 1k\n"] first
} -returnCodes error -match glob -result "*has no complete subcircuit first"

cleanupTests
