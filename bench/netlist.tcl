# SPICE netlist reading shared by the benches, the tests and the layout merge

namespace eval netlist {}

# Number in a SPICE value with an optional scale suffix
proc netlist::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        if {$suffix eq ""} {
            return $mantissa
        }
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "'$text' is not a number"
}

# Lines of a netlist, trimmed, with continuation lines joined and blank and
# comment lines dropped
proc netlist::lines {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Ports and body of one subcircuit, each body line a list of its words
proc netlist::subckt {path name} {
    set ports {}
    set body {}
    set inside 0
    foreach line [netlist::lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $words
        }
    }
    error "$path has no complete subcircuit $name"
}
