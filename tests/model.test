# Model fit and model bench reading tests

package require tcltest 2
namespace import ::tcltest::*
set modelRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $modelRoot bench model.tcl]

# Known band: 2.06 nH, 0.60 pF fixed, bits of 18, 36, 72 and 144 fF,
# varactor -30 fF/V and 10 fF/V^2 about 0.9 V
set knownBand {L_NH 2.06 C0_PF 0.60 C1_PF 0.018 C2_PF 0.036 C4_PF 0.072 C8_PF 0.144
               CVAR1_PF_V -0.030 CVAR2_PF_V2 0.010}

# Fit points of a band's parameters
proc fit_points_of {parameters supply} {
    set points [dict create]
    foreach code {0 1 2 4 8} {
        dict set points code${code}_mid [fit::frequency $parameters $code [expr {$supply / 2.0}] $supply]
    }
    dict set points code0_low [fit::frequency $parameters 0 0.2 $supply]
    dict set points code0_high [fit::frequency $parameters 0 [expr {$supply - 0.2}] $supply]
    return $points
}

# Largest relative difference of two parameter sets
proc worst_difference {left right} {
    set worst 0.0
    dict for {name value} $left {
        set other [dict get $right $name]
        set scale [expr {max(abs($value), 1e-6)}]
        set worst [expr {max($worst, abs($other - $value) / $scale)}]
    }
    return $worst
}

test model-1.1 {2.06 nH and 0.60 pF give 4.527 GHz} -body {
    format %.4f [expr {[fit::frequency $knownBand 0 0.9 1.8] / 1e9}]
} -result 4.5270

test model-1.2 {fit returns the parameters that made its points} -body {
    set fitted [fit::band MIDDLE [fit_points_of $knownBand 1.8] 0.2 1.6 1.8]
    expr {[worst_difference $knownBand $fitted] < 1e-9}
} -result 1

test model-1.3 {fit keeps the sign of the varactor slope} -body {
    set rising [dict replace $knownBand CVAR1_PF_V 0.030]
    set fitted [fit::band MIDDLE [fit_points_of $rising 1.8] 0.2 1.6 1.8]
    format %.4f [dict get $fitted CVAR1_PF_V]
} -result 0.0300

test model-1.4 {fit of a band with bits 4 and 8 exchanged keeps them exchanged} -body {
    set slipped [dict replace $knownBand C4_PF 0.144 C8_PF 0.072]
    set fitted [fit::band MIDDLE [fit_points_of $slipped 1.8] 0.2 1.6 1.8]
    list [format %.3f [dict get $fitted C4_PF]] [format %.3f [dict get $fitted C8_PF]]
} -result {0.144 0.072}

test model-1.5 {fit at a lower supply centres the varactor on its half} -body {
    set fitted [fit::band MIDDLE [fit_points_of $knownBand 1.62] 0.2 1.42 1.62]
    expr {[worst_difference $knownBand $fitted] < 1e-9}
} -result 1

test model-1.6 {missing fit point fails} -body {
    fit::band MIDDLE [dict remove [fit_points_of $knownBand 1.8] code4_mid] 0.2 1.6 1.8
} -returnCodes error -result {band MIDDLE has no fit point code4_mid}

test model-1.7 {garbled frequency fails} -body {
    fit::band MIDDLE [dict replace [fit_points_of $knownBand 1.8] code2_mid 4.1e9x] 0.2 1.6 1.8
} -returnCodes error -result {frequency '4.1e9x' is not a positive number}

test model-1.8 {tune points on one side of mid supply fail} -body {
    fit::band MIDDLE [fit_points_of $knownBand 1.8] 1.0 1.6 1.8
} -returnCodes error -result {tune points 1.0 and 1.6 V do not lie either side of 0.9 V}

# Model testbench output for two check points, two channels and three searches
set checkPoints {
    exp_code3_mid {2 3 0.9 4.0e9}
    exp_code5_low {2 5 0.2 3.9e9}
}
set benchText {check 2 3 0.9000 4.040000000
check 2 5 0.2000 3.880500000
settle 1 9.5000
settle 2 8.2000
settle 3 7.1000
channel 3.400000 1 15 0 3.410200 0.3000
channel 4.000000 2 6 0 3.980000 -0.5000
search 1 3.5800 1
search 2 4.1300 2
search 3 4.7800 3
model_tb: end
}

test model-2.1 {worst check error and its point} -body {
    set result [model::read_bench $benchText $checkPoints]
    list [format %.3f [dict get $result freq_error_pct]] [dict get $result freq_error_at]
} -result {1.000 exp_code3_mid}

test model-2.2 {worst check error with the points in the other order} -body {
    set text [string map {4.040000000 4.020000000 3.880500000 3.939000000} $benchText]
    set result [model::read_bench $text $checkPoints]
    list [format %.3f [dict get $result freq_error_pct]] [dict get $result freq_error_at]
} -result {1.000 exp_code5_low}

test model-2.3 {worst residual is the largest magnitude, either sign} -body {
    set result [model::read_bench $benchText $checkPoints]
    list [format %.3f [dict get $result cal_error_pct]] [dict get $result cal_error_at]
} -result {0.500 4.000000}

test model-2.4 {worst residual with the channels in the other order} -body {
    set text [string map {"0 3.410200 0.3000" "0 3.410200 -0.7000"} $benchText]
    set result [model::read_bench $text $checkPoints]
    list [format %.3f [dict get $result cal_error_pct]] [dict get $result cal_error_at]
} -result {0.700 3.400000}

test model-2.5 {a search that picks the wrong band counts} -body {
    set text [string map {"search 3 4.7800 3" "search 3 4.7800 2"} $benchText]
    dict get [model::read_bench $text $checkPoints] search_wrong_modes
} -result 1

test model-2.6 {an unfinished channel fails} -body {
    set text [string map {"channel 4.000000 2 6 0 3.980000 -0.5000" "channel 4.000000 unfinished"} $benchText]
    model::read_bench $text $checkPoints
} -returnCodes error -result {channel 4.000000 gave no result: 'channel 4.000000 unfinished'}

test model-2.7 {output without its end fails} -body {
    model::read_bench [string map {"model_tb: end" ""} $benchText] $checkPoints
} -returnCodes error -result {the model testbench did not reach its end}

test model-2.8 {a missing check point fails} -body {
    model::read_bench [string map {"check 2 5 0.2000 3.880500000\n" ""} $benchText] $checkPoints
} -returnCodes error -result {the model printed no frequency for exp_code5_low}

test model-2.9 {a missing search fails} -body {
    model::read_bench [string map {"search 2 4.1300 2\n" ""} $benchText] $checkPoints
} -returnCodes error -result {the model testbench ran 2 band-centre searches, not 3}

# Targets
test model-3.1 {grid and channel list} -body {
    set path [makeFile "# band MHz multiple\n2400 2440.000 2\n433 433.920 8" channels.txt]
    set targets [model::targets $path]
    removeFile channels.txt
    list [llength $targets] [lindex $targets 0] [lindex $targets 318] [lrange $targets end-1 end]
} -result {321 3.4000 4.9900 {4.880000 3.471360}}

test model-3.2 {garbled channel line fails} -body {
    set path [makeFile "2400 2440.0x 2" channels.txt]
    model::targets $path
} -cleanup {
    removeFile channels.txt
} -returnCodes error -match glob -result {*line 1: '2400 2440.0x 2' is not band, MHz and multiple}

test model-3.3 {schedule reads code 0 before its first change and code 15 before the step} -body {
    set reads [model::schedule $model::timing]
    set first [lindex $reads 0]
    set fifteen [lsearch -index 0 -inline $reads code15_mid]
    lassign [model::step_segment $model::timing] step
    list [lindex $first 0] [expr {[lindex $first 4] < 102.01e-9}] [expr {[lindex $fifteen 4] < $step}] \
        [llength $reads] [format %.2f [expr {[model::stop_time $model::timing] * 1e9}]]
} -result {code0_mid 1 1 14 397.96}

cleanupTests
