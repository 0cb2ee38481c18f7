# Wall and CPU time of each bench run of a signoff run
#
# A run's wall time is taken from its folder, from the oldest to the newest
# file, so runs that shared the machine read longer than alone. Its CPU time
# is the sum of the .cpu files that decks::run writes beside each ngspice run
# of a command bench (user and system seconds from GNU time). A deck bench,
# which signoff runs itself, leaves none, and its CPU time prints as "-".

namespace eval times {}

# User plus system seconds from one .cpu file, read from its last line
proc times::cpu_of_file {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set last [lindex $lines end]
    if {[llength $last] != 2 || ![string is double -strict [lindex $last 0]]
            || ![string is double -strict [lindex $last 1]]} {
        error "$path: '$last' is not 'user system' seconds"
    }
    return [expr {[lindex $last 0] + [lindex $last 1]}]
}

# Every file under a folder whose name ends in the given suffix
proc times::files_under {folder suffix} {
    set found [glob -nocomplain -type f -directory $folder *$suffix]
    foreach child [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[times::files_under $child $suffix]
    }
    return [lsort $found]
}

# CPU seconds of one run folder, or "-" where it holds no .cpu file
proc times::cpu_of_run {folder} {
    set paths [times::files_under $folder .cpu]
    if {[llength $paths] == 0} {
        return -
    }
    set total 0.0
    foreach path $paths {
        set total [expr {$total + [times::cpu_of_file $path]}]
    }
    return $total
}

# Wall seconds of one run folder from the times of its own files, or "" if none
proc times::wall_of_run {folder} {
    set times {}
    foreach path [glob -nocomplain -type f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] == 0} {
        return ""
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# Table of every run under a spec folder
proc times::table {spec} {
    set lines [list [format "%-10s %-16s %8s %8s" bench run wall_s cpu_s]]
    foreach benchFolder [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach runFolder [lsort [glob -nocomplain -type d -directory $benchFolder *]] {
            set wall [times::wall_of_run $runFolder]
            if {$wall eq ""} {
                continue
            }
            set cpu [times::cpu_of_run $runFolder]
            if {$cpu ne "-"} {
                set cpu [format %.0f $cpu]
            }
            lappend lines [format "%-10s %-16s %8d %8s" [file tail $benchFolder] [file tail $runFolder] $wall $cpu]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set spec [lindex $argv 0]
    if {$spec eq "" || ![file isdirectory $spec]} {
        puts stderr "usage: tclsh bench/times.tcl build/signoff/NAME/spec"
        exit 1
    }
    if {[catch {puts [times::table $spec]} message]} {
        puts stderr "times: $message"
        exit 1
    }
}
