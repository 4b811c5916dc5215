# Tests of tcl/trim.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tests cases trim_parts.tcl]

proc copy_deck {source path word} {
    file copy -force $source $path
}

test known-resistor {a known resistor current reads back within 0.01 %} {
    set folder [makeDirectory trim_known]
    set value [trim::ngspice_measure $folder [list copy_deck [file join $root tests cases known_resistor.sp]] 16]
    expr {abs($value / 100e-6 - 1.0) < 1e-4}
} 1

test missing-output {a deck that prints no reading fails} -body {
    set folder [makeDirectory trim_silent]
    trim::ngspice_measure $folder [list copy_deck [file join $root tests cases silent.sp]] 16
} -returnCodes error -match glob -result {trim:*}

test missing-log {no simulator output at all fails} -body {
    trim::read_current [file join [temporaryDirectory] no_such.log] 16
} -returnCodes error -match glob -result {trim: no simulator output*}

test garbled-log {an unparsed reading fails} -body {
    set path [makeFile "ifs = 1.0e-04x\n" garbled.log]
    trim::read_current $path 16
} -returnCodes error -match glob -result {trim: unparsed reading*}

# four parts, each from the estimate and started one word off on either side
foreach step {0.012 0.018} {
    foreach untrimmed {-0.14 0.14} {
        set part [list parts::linear $untrimmed $step]
        set best [parts::best $part]
        test linear-$step-$untrimmed-estimate "step $step at $untrimmed from the estimate" {
            dict get [trim::search $part] word
        } $best
        foreach offset {-1 1} {
            test linear-$step-$untrimmed-start$offset "step $step at $untrimmed started at best $offset" {
                dict get [trim::search $part -start [expr {$best + $offset}]] word
            } $best
        }
    }
}

set kinked [list parts::kinked 0.0 0.014]
set kinked_best [parts::best $kinked]
foreach offset {-1 1} {
    test kinked-start$offset "non-monotonic step at 15/16, started at best $offset" {
        dict get [trim::search $kinked -start [expr {$kinked_best + $offset}]] word
    } $kinked_best
}

test result-figures {the search reports the untrimmed error and the measured step} {
    set result [trim::search [list parts::linear 0.05 0.0135]]
    list [format %.2f [dict get $result untrimmed_pct]] [format %.2f [dict get $result step_pct]] \
        [expr {abs([dict get $result error_pct]) <= 1.0}]
} {5.00 1.35 1}

test zero-reading {a reading of 0 fails} -body {
    trim::search {parts::constant 0.0}
} -returnCodes error -match glob -result {*not positive*}

test negative-reading {a reading of -100 uA fails} -body {
    trim::search {parts::constant -100e-6}
} -returnCodes error -match glob -result {*not positive*}

test thousandfold-reading {a meter 1000 times off fails} -body {
    trim::search [list parts::scaled 1000.0 [list parts::linear 0.0 0.0135]]
} -returnCodes error -match glob -result {*outside 50 to 200 uA*}

test out-of-range-part {a part needing -30 % fails} -body {
    trim::search [list parts::linear 0.30 0.0135]
} -returnCodes error -match glob -result {trim:*}

test step-too-small {a measured step under 1 % fails} -body {
    trim::search [list parts::linear 0.05 0.005]
} -returnCodes error -match glob -result {*measured step*}

test step-too-large {a measured step over 2 % fails} -body {
    trim::search [list parts::linear 0.05 0.025]
} -returnCodes error -match glob -result {*measured step*}

test non-finite-reading {a non-finite reading fails} -body {
    trim::check_reading 16 nan
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
