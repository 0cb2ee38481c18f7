# Bench time table tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. bench times.tcl]

# Write text into a file, making its folder
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set root [makeDirectory times_cases]

test cpu-file-known "user and system seconds add" -body {
    write [file join $root one.cpu] "12.50 0.75\n"
    times::cpu_of_file [file join $root one.cpu]
} -result 13.25

test cpu-file-last-line "a failed run's status line comes before its seconds" -body {
    write [file join $root failed.cpu] "Command exited with non-zero status 1\n3.00 1.00\n"
    times::cpu_of_file [file join $root failed.cpu]
} -result 4.0

test cpu-file-garbled "a line that is not two numbers fails" -body {
    write [file join $root garbled.cpu] "12.5s 0.7\n"
    times::cpu_of_file [file join $root garbled.cpu]
} -returnCodes error -match glob -result "*garbled.cpu: '12.5s 0.7' is not 'user system' seconds"

test cpu-file-empty "an empty file fails" -body {
    write [file join $root empty.cpu] ""
    times::cpu_of_file [file join $root empty.cpu]
} -returnCodes error -match glob -result "*empty.cpu: '' is not*"

test cpu-file-missing "a missing file fails" -body {
    times::cpu_of_file [file join $root absent.cpu]
} -returnCodes error -match glob -result "*no such file*"

test cpu-run-nested "runs in subfolders of a run folder add up" -body {
    set run [file join $root spec noise tt]
    write [file join $run reference_odd noise_transient.cpu] "100 2\n"
    write [file join $run inject_odd noise_transient.cpu] "30 1\n"
    write [file join $run command.log] "log\n"
    times::cpu_of_run $run
} -result 133.0

test cpu-run-none "a run folder with no .cpu file reads as not measured" -body {
    set run [file join $root spec supply tt]
    write [file join $run run.log] "log\n"
    times::cpu_of_run $run
} -result -

test table-both "the table gives wall and CPU seconds, and - for a deck bench" -body {
    set lines [split [times::table [file join $root spec]] \n]
    list [lindex $lines 0] [lrange [lindex $lines 1] 0 1] [lindex [lindex $lines 1] 3] \
        [lrange [lindex $lines 2] 0 1] [lindex [lindex $lines 2] 3]
} -result [list [format "%-10s %-16s %8s %8s" bench run wall_s cpu_s] {noise tt} 133 {supply tt} -]

cleanupTests
