# Deck preparation and ngspice runs for command benches

namespace eval decks {
    # At most this many ngspice processes of one bench at a time
    variable limit 3
    variable active 0
    variable outcomes {}
}

# Write a runnable copy of a deck template into a run folder
#
# The title line is kept, the kit header and cell netlists that signoff
# made are included after it, relative includes are made absolute, and
# each .param line named in params is given its new value. Includes named
# in local point into the run folder, where the bench writes them.
proc decks::prepare {template folder params {local {}}} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set channel [open $template r]
    set lines [split [read $channel] \n]
    close $channel
    set base [file dirname [file normalize $template]]
    set output [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set seen {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set root [expr {$path in $local ? $folder : $base}]
            set line ".include [file normalize [file join $root $path]]"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name = [dict get $params $name]"
            lappend seen $name
        }
        lappend output $line
    }
    foreach name [dict keys $params] {
        if {$name ni $seen} {
            error "$template has no .param $name"
        }
    }
    file mkdir $folder
    set deck [file join $folder [file tail $template]]
    set channel [open $deck w]
    puts $channel [join $output \n]
    close $channel
    return $deck
}

# Short name of a deck for progress lines
proc decks::label {deck} {
    return [file join [file tail [file dirname $deck]] [file tail $deck]]
}

# Start one ngspice run in the folder of its deck, its output streamed into
# its log and its CPU time written beside it (DECK.cpu)
proc decks::start {deck} {
    variable active
    set command [list ngspice -b [file tail $deck]]
    if {[auto_execok stdbuf] ne ""} {
        set command [linsert $command 0 stdbuf -oL]
    }

    # GNU time writes the run's user and system seconds beside its deck
    set timer [auto_execok time]
    if {$timer eq ""} {
        error "GNU time is not installed, and each run's CPU time needs it"
    }
    set command [list {*}$timer -o [file rootname [file tail $deck]].cpu -f "%U %S" {*}$command]
    set log [open [file rootname $deck].log w]
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {open |[concat $command [list 2>@1]] r} channel]
    cd $here
    if {$failed} {
        close $log
        error "ngspice could not be started for $deck: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list decks::collect $deck $channel $log [clock milliseconds]]
    incr active
}

# Copy the output of one run into its log and note its end
proc decks::collect {deck channel log started} {
    variable active
    variable outcomes
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set outcomes $deck [list $failed $seconds]
    puts [format "decks: %s finished in %.0f s%s" [decks::label $deck] $seconds \
              [expr {$failed ? ", with an error" : ""}]]
    flush stdout
    incr active -1
}

# Run decks, at most limit at a time, and check every log
#
# Returns a dict of the wall time of each deck in seconds. Any run that
# exits non-zero or logs an ngspice error fails the whole call.
proc decks::run {decks} {
    variable limit
    variable active
    variable outcomes
    set outcomes {}
    set queue $decks
    while {[llength $queue] > 0 || $active > 0} {
        while {[llength $queue] > 0 && $active < $limit} {
            set queue [lassign $queue deck]
            decks::start $deck
        }
        vwait [namespace current]::active
    }

    # Check the logs
    set failures {}
    set times {}
    foreach deck $decks {
        lassign [dict get $outcomes $deck] failed seconds
        dict set times $deck $seconds
        set log [file rootname $deck].log
        set reader [open $log r]
        set text [read $reader]
        close $reader
        if {$failed || [regexp -line {^Error|aborted|Timestep too small|could not find} $text]} {
            lappend failures "[decks::label $deck] (see $log)"
        }
    }
    if {[llength $failures] > 0} {
        error "ngspice failed on [join $failures {, }]"
    }
    return $times
}

# Read a time in seconds, plain or with a SPICE scale suffix
proc decks::seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^\s*([-+0-9.eE]+)\s*([fpnum]?)s?\s*$} $text -> number suffix]
            && [string is double -strict $number]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$number * $scale}]
    }
    error "'$text' is not a time"
}
