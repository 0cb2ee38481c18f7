# Finger merge of the core extraction

source [file join [file dirname [file dirname [file normalize [info script]]]] bench netlist.tcl]

namespace eval merge {}

# Read a flat SPICE netlist into its subcircuit ports and element lines
proc merge::read_netlist {path} {
    set lines [netlist::lines $path]
    set name {}
    set ports {}
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$name ne ""} {
                    error "$path holds more than one subcircuit: flatten it first"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .ends - .end {}
            x* - c* {
                if {$name eq ""} {
                    error "$path: element outside a subcircuit: $line"
                }
                lappend elements $words
            }
            default {
                error "$path: unexpected line: $line"
            }
        }
    }
    if {$name eq ""} {
        error "$path holds no subcircuit"
    }
    return [list $name $ports $elements]
}

# Split an instance line into its nodes, model and parameter dict
proc merge::instance {words} {
    set parameters [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# Kind of a kit device from its model name
proc merge::kind {model} {
    switch -glob -- $model {
        *fet* {return mos}
        *cap_mim* {return mim}
        *res_* {return resistor}
        default {error "no merge rule for the device model $model"}
    }
}

# Merge fingers and series segments of a flat extraction
#
# MOSFETs that share gate, body, model and length, and whose channel ends
# are the same two nets in either order, become one device whose width,
# junction areas and perimeters are the sums and whose nf is the count.
# Resistor segments of one model in series through a net that nothing else
# touches, and that is no port, become one resistor of the summed length.
# MIM capacitors with both plates on one net are dummies and are dropped,
# as is every capacitance from a net to itself. The substrate node is VSS.
proc merge::merge {elements ports {substrate VSUBS} {ground VSS}} {
    set devices {}
    set capacitors {}
    foreach words $elements {
        set mapped {}
        foreach word $words {
            lappend mapped [expr {$word eq $substrate ? $ground : $word}]
        }
        if {[string match -nocase c* [lindex $mapped 0]]} {
            lassign $mapped name first second value
            if {$first ne $second && [netlist::number $value] != 0.0} {
                lappend capacitors [list $first $second $value]
            }
        } else {
            lappend devices [merge::instance $mapped]
        }
    }

    # MOSFET fingers
    set groups [dict create]
    set others {}
    foreach device $devices {
        lassign $device nodes model parameters
        set kind [merge::kind $model]
        if {$kind eq "mim"} {
            if {[llength $nodes] != 2} {
                error "capacitor $model has [llength $nodes] nodes, 2 expected"
            }
            if {[lindex $nodes 0] ne [lindex $nodes 1]} {
                lappend others $device
            }
            continue
        }
        if {$kind eq "resistor"} {
            lappend others $device
            continue
        }
        if {[llength $nodes] != 4} {
            error "transistor $model has [llength $nodes] nodes, 4 expected"
        }
        lassign $nodes drain gate source body
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $body [netlist::number [dict get $parameters l]] {*}$ends]
        set flipped [expr {$drain ne [lindex $ends 0]}]
        set width [netlist::number [dict get $parameters w]]
        set sums [dict create w $width nf 1]
        foreach {near far} {ad as pd ps} {
            set nearValue [expr {[dict exists $parameters $near] ? [netlist::number [dict get $parameters $near]] : 0.0}]
            set farValue [expr {[dict exists $parameters $far] ? [netlist::number [dict get $parameters $far]] : 0.0}]
            if {$flipped} {
                lassign [list $farValue $nearValue] nearValue farValue
            }
            dict set sums $near $nearValue
            dict set sums $far $farValue
        }
        if {[dict exists $groups $key]} {
            set total [dict get $groups $key]
            dict for {parameter value} $sums {
                dict set total $parameter [expr {[dict get $total $parameter] + $value}]
            }
            dict set groups $key $total
        } else {
            dict set groups $key $sums
        }
    }

    # Series resistor segments, never through a transistor's terminal
    set pinned [concat $ports $ground]
    dict for {key sums} $groups {
        lassign $key model gate body length drain source
        lappend pinned $gate $body $drain $source
    }
    set others [merge::series $others $capacitors $pinned]

    return [list $groups [lindex $others 0] [lindex $others 1]]
}

# Join resistor segments in series through nets that only they touch
proc merge::series {devices capacitors keep} {
    while 1 {
        set touches [dict create]
        set index 0
        foreach device $devices {
            lassign $device nodes model parameters
            set terminals [expr {[merge::kind $model] eq "resistor" ? [lrange $nodes 0 1] : $nodes}]
            foreach node $terminals {
                dict lappend touches $node $index
            }
            incr index
        }
        set joined 0
        dict for {node users} $touches {
            if {[llength $users] != 2} {
                continue
            }
            lassign $users first second
            lassign [lindex $devices $first] firstNodes firstModel firstParameters
            lassign [lindex $devices $second] secondNodes secondModel secondParameters
            if {$first == $second || $firstModel ne $secondModel
                || [merge::kind $firstModel] ne "resistor"
                || [lindex $firstNodes 2] ne [lindex $secondNodes 2]} {
                continue
            }
            set outer [lsearch -inline -not -exact [lrange $firstNodes 0 1] $node]
            set far [lsearch -inline -not -exact [lrange $secondNodes 0 1] $node]
            if {$outer eq "" || $far eq "" || $node in $keep} {
                continue
            }
            set length [expr {[netlist::number [dict get $firstParameters l]] + [netlist::number [dict get $secondParameters l]]}]
            dict set firstParameters l $length
            set merged [list [list $outer $far [lindex $firstNodes 2]] $firstModel $firstParameters]
            set devices [lreplace $devices $second $second]
            lset devices $first $merged

            # Move the inner net's capacitance to one end
            set moved {}
            foreach capacitor $capacitors {
                lassign $capacitor a b value
                if {$a eq $node} {set a $outer}
                if {$b eq $node} {set b $outer}
                if {$a ne $b} {
                    lappend moved [list $a $b $value]
                }
            }
            set capacitors $moved
            set joined 1
            break
        }
        if {!$joined} {
            return [list $devices $capacitors]
        }
    }
}

# Instance of the layout that a device's first inner net belongs to
#
# Hierarchical net names carry the instance (xpair_a/...), so a merged
# device keeps the name of the block that holds it, as in x1.xcore.xxpair_a_3.
proc merge::owner {nets} {
    foreach net $nets {
        if {[regexp {^([^/]+)/} $net -> instance]} {
            return ${instance}_
        }
    }
    return ""
}

# Write the merged netlist with the schematic's port order
proc merge::write {path name ports order groups devices capacitors} {
    if {[lsort $ports] ne [lsort $order]} {
        error "extracted ports {$ports} differ from the schematic's {$order}"
    }
    set channel [open $path w]
    puts $channel "* $name, C-only extraction with fingers merged, written by layout/merge.tcl"
    puts $channel ".subckt $name $order"
    set count 0
    dict for {key sums} $groups {
        lassign $key model gate body length drain source
        set parameters [format "w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $sums w] $length [dict get $sums nf] [dict get $sums ad] [dict get $sums as] \
            [dict get $sums pd] [dict get $sums ps]]
        puts $channel "X[merge::owner [list $gate $drain $source]]$count $drain $gate $source $body $model $parameters"
        incr count
    }
    foreach device $devices {
        lassign $device nodes model parameters
        set words {}
        dict for {key value} $parameters {
            lappend words $key=$value
        }
        puts $channel "X[merge::owner $nodes]$count [join $nodes] $model [join $words]"
        incr count
    }
    set index 0
    foreach capacitor $capacitors {
        puts $channel "C$index [join $capacitor]"
        incr index
    }
    puts $channel ".ends"
    close $channel
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        error "usage: tclsh layout/merge.tcl CELL FLAT.spice SCHEMATIC.spice OUT.spice"
    }
    lassign $argv name flat schematic output
    lassign [merge::read_netlist $flat] flatName ports elements
    lassign [merge::merge $elements $ports] groups devices capacitors
    set order [lindex [netlist::subckt $schematic $name] 0]
    set count [merge::write $output $name $ports $order $groups $devices $capacitors]
    puts "merge: $name has $count devices and [llength $capacitors] capacitances, from [llength $elements] extracted elements"
}
