# Datasheet chart reading tests

package require tcltest 2
namespace import ::tcltest::*
set plotsFolder [file join [file dirname [file dirname [file normalize [info script]]]] doc plots]
source [file join $plotsFolder bands.tcl]
source [file join $plotsFolder calibration.tcl]

# Band lines of one corner, code c of a mode at tune t being base - 0.05 c + offset t
proc band_lines {} {
    set lines {}
    foreach {mode base} {even 3.8 exp 4.4 odd 5.1} {
        foreach {tune offset} {low -0.01 mid 0.0 high 0.01} {
            for {set code 0} {$code < 16} {incr code} {
                lappend lines [format "%s_code%d_%s_ghz = %.4f" $mode $code $tune \
                                   [expr {$base - 0.05 * $code + $offset}]]
            }
        }
    }
    return $lines
}

# Band log with its lines in reverse order among other figures
proc band_log {{drop ""}} {
    set text "t_stop_ns = 760.0\neven_code8_mid_minus_0v3_ghz = 9.9999\nheld_odd_code0_mid_ghz = 9.9999\n"
    foreach line [lreverse [band_lines]] {
        if {$drop eq "" || ![string match "${drop} =*" $line]} {
            append text $line\n
        }
    }
    append text "f_min_ghz = 3.0500\n"
    return $text
}

# Model testbench log with the given channel lines among the others
proc model_log {channels {ended 1}} {
    set text "check 1 3 0.9000 3.661525068\nsettle 1 7.0300\n"
    foreach line $channels {
        append text $line\n
    }
    append text "search 1 3.5800 1\n"
    if {$ended} {
        append text "model_tb: end\n"
    }
    return $text
}

# Channels given out of order, as {ghz error} pairs after reading
set channelsOutOfOrder {
    "channel 4.990000 3 3 0 4.963495 -0.5311"
    "channel 3.400000 1 10 0 3.403009 0.0885"
    "channel 4.130000 2 6 0 4.107737 -0.5391"
    "channel 3.660000 1 4 0 3.672010 0.3281"
}

proc target_errors {channels} {
    set pairs {}
    foreach channel $channels {
        lappend pairs [format %.2f [lindex $channel 0]] [lindex $channel 5]
    }
    return $pairs
}

test plots-bands-order "band lines given in reverse order are read by mode, tune and code" -body {
    set table [bands_chart::parse [band_log] log]
    list [lrange [dict get $table even low] 0 2] [lindex [dict get $table exp mid] 8] \
        [lindex [dict get $table odd high] end] [llength [dict get $table odd mid]]
} -result {{3.7900 3.7400 3.6900} 4.0000 4.3600 16}

test plots-bands-missing "a missing band line fails and names the line" -body {
    bands_chart::parse [band_log odd_code7_mid_ghz] log
} -returnCodes error -result "log lacks 1 of 144 band lines, the first being odd_code7_mid_ghz"

test plots-bands-garbled "a garbled frequency fails with its line number" -body {
    bands_chart::parse "[band_log]exp_code3_high_ghz = 4.2x05\n" log
} -returnCodes error -result "log, line 149: '4.2x05' is not a frequency in GHz"

test plots-bands-nan "a frequency of nan fails" -body {
    bands_chart::parse [string map {"even_code0_mid_ghz = 3.8000" "even_code0_mid_ghz = nan"} [band_log]] log
} -returnCodes error -match glob -result "*'nan' is not a frequency in GHz"

test plots-bands-twice "a band line given twice with two values fails" -body {
    bands_chart::parse "[band_log]even_code0_low_ghz = 3.7950\n" log
} -returnCodes error -match glob -result "*even_code0_low_ghz is given twice, 3.7900 and 3.7950"

test plots-bands-code "a code outside the 4-bit bank fails" -body {
    bands_chart::parse "[band_log]odd_code16_mid_ghz = 4.3000\n" log
} -returnCodes error -match glob -result "*no code 16 in a 4-bit bank"

test plots-bands-corner "a missing corner fails with its path" -body {
    bands_chart::read_corner [file join [temporaryDirectory] no_run] ss_1v62_m20
} -returnCodes error -match glob -result "no bands log for corner ss_1v62_m20 (*no_run/bands/ss_1v62_m20/command.log)"

test plots-calibration-order "channels given out of order are sorted by target" -body {
    target_errors [calibration_chart::parse [model_log $channelsOutOfOrder] log]
} -result {3.40 0.0885 3.66 0.3281 4.13 -0.5391 4.99 -0.5311}

test plots-calibration-unfinished "an unfinished channel fails" -body {
    calibration_chart::parse [model_log [linsert $channelsOutOfOrder 2 "channel 4.500000 unfinished"]] log
} -returnCodes error -result "log, line 5: the calibration at 4.500000 GHz did not finish"

test plots-calibration-garbled "a garbled error figure fails" -body {
    calibration_chart::parse [model_log [lreplace $channelsOutOfOrder 1 1 "channel 3.400000 1 10 0 3.403009 0.08x5"]] log
} -returnCodes error -result "log, line 4: garbled channel line 'channel 3.400000 1 10 0 3.403009 0.08x5'"

test plots-calibration-short "a channel line missing a field fails" -body {
    calibration_chart::parse [model_log [lreplace $channelsOutOfOrder 0 0 "channel 4.990000 3 3 0 4.963495"]] log
} -returnCodes error -match glob -result "log, line 3: garbled channel line*"

test plots-calibration-end "a log without its end line fails" -body {
    calibration_chart::parse [model_log $channelsOutOfOrder 0] log
} -returnCodes error -result "log has no 'model_tb: end' line, so the testbench did not finish"

test plots-calibration-lost "a corner missing a channel that another holds fails" -body {
    set full [calibration_chart::parse [model_log $channelsOutOfOrder] tt]
    set short [calibration_chart::parse [model_log [lreplace $channelsOutOfOrder 3 3]] ff]
    calibration_chart::check_targets [dict create tt $full ff_1v98_85 $short]
} -returnCodes error -result "ff_1v98_85 lacks the channel at 3.660000 GHz that tt holds"

test plots-calibration-span "channels that stop short of 4.99 GHz fail" -body {
    set channels [calibration_chart::parse [model_log [lreplace $channelsOutOfOrder 0 0]] tt]
    calibration_chart::check_targets [dict create tt $channels]
} -returnCodes error -result "the channels at tt span 3.400000 to 4.130000 GHz, not 3.40 to 4.99"

test plots-ticks "ticks of the target range fall on 0.2 GHz steps" -body {
    lmap value [chart::ticks 3.40 4.99 8] {format %.1f $value}
} -result {3.4 3.6 3.8 4.0 4.2 4.4 4.6 4.8 5.0}

test plots-folders "the run and output folders follow the arguments, and a third is refused" -body {
    list [chart::folders bands.tcl {} /top] [chart::folders bands.tcl {run} /top] \
        [chart::folders bands.tcl {run out} /top] [catch {chart::folders bands.tcl {a b c} /top}]
} -result {{/top/build/signoff/lowtrio/spec /top/doc} {run /top/doc} {run out} 1}

test plots-exit "both scripts exit 1 with a message when the run is missing" -body {
    set results {}
    foreach script {bands.tcl calibration.tcl} {
        set status [catch {exec [info nameofexecutable] [file join $plotsFolder $script] \
                               [file join [temporaryDirectory] no_run] [temporaryDirectory]} message options]
        lappend results [lindex [dict get $options -errorcode] end] [string match "*no_run*" $message]
    }
    set results
} -result {1 1 1 1}

cleanupTests
