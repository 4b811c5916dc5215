# Tests of tcl/trim.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tests cases trim_parts.tcl]

proc copy_deck {source path word} {
    file copy -force $source $path
}

# a settling part's search with the wait set to wait_us, on a fresh power-up
proc search_waiting {wait_us part} {
    set stated $trim::settle_us
    set trim::settle_us $wait_us
    parts::power_up [lindex $part 1]
    try {
        return [trim::search $part]
    } finally {
        set trim::settle_us $stated
    }
}

test known-resistor {a known resistor current reads back within 0.01 %} {
    set folder [makeDirectory trim_known]
    set value [trim::ngspice_measure $folder [list copy_deck [file join $root tests cases known_resistor.sp]] 16 $trim::settle_us]
    expr {abs($value / 100e-6 - 1.0) < 1e-4}
} 1

test missing-output {a deck that prints no reading fails} -body {
    set folder [makeDirectory trim_silent]
    trim::ngspice_measure $folder [list copy_deck [file join $root tests cases silent.sp]] 16 $trim::settle_us
} -returnCodes error -match glob -result {trim:*}

test missing-log {no simulator output at all fails} -body {
    trim::read_current [file join [temporaryDirectory] no_such.log] 16
} -returnCodes error -match glob -result {trim: no simulator output*}

test error-line-log {an error line in the output fails, whatever follows it} -body {
    set path [makeFile "Error: no such vector ioutp\nifs = 1.0e-04\n" errorline.log]
    trim::read_current $path 16
} -returnCodes error -match glob -result {trim: ngspice at word 16: Error: no such vector ioutp}

test aborted-log {an aborted analysis fails} -body {
    set path [makeFile "op simulation(s) aborted\nifs = 1.0e-04\n" aborted.log]
    trim::read_current $path 16
} -returnCodes error -match glob -result {trim: ngspice at word 16: op simulation(s) aborted}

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

# TRIM writes that settle with 12 us and 12.8 us (ss_cold, the slowest corner of trim_settle):
# the stated wait finds the settled part's best word and its step; 10 us reads little more than
# half the step
foreach tau {12 12.8} {
    foreach {step untrimmed} {0.0135 0.05 0.0135 -0.05 0.012 0.14 0.018 -0.14} {
        set part [list parts::linear $untrimmed $step]
        set best [parts::best $part]
        test settling-$tau-$step-$untrimmed "tau $tau us, step $step at $untrimmed, stated wait" {
            set result [search_waiting $trim::settle_us [list parts::settling part $tau $part]]
            list [dict get $result word] [format %.3f [dict get $result step_pct]]
        } [list $best [format %.3f [expr {100.0 * $step}]]]
    }
    foreach step {0.0131 0.0119} {
        test settling-$tau-$step-wait10 "tau $tau us, step $step, 10 us wait" -body {
            search_waiting 10 [list parts::settling part $tau [list parts::linear 0.05 $step]]
        } -returnCodes error -match glob -result {*measured step*}
    }
}

test settling-reading {10 us after a write of 16 to 24, a 12 us part reads 0.565 of the step} {
    parts::power_up part
    set part [list parts::settling part 12 [list parts::linear 0.0 0.0135]]
    {*}$part 16 150
    format %.3f [expr {([{*}$part 24 10] - 100e-6) / (8 * 0.0135 * 100e-6)}]
} 0.565

test settling-wait-is-row {the stated wait is the trim_settling row's limit} {
    set text [trim::read_file [file join $root signoff clofold.toml]]
    regexp {name = "trim_settling"\s+figure = "trim_settle.settle_us"\s+max = ([0-9.]+)} $text -> limit
    expr {$limit == $trim::settle_us}
} 1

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

# the trim characteristic: readings at whole words out of a sub-stepped sweep, and its DNL
test whole-words {the reading at each whole word of a sweep with four sub-steps} {
    set sweep {}
    set values {}
    for {set i 0} {$i <= 8} {incr i} {
        lappend sweep [expr {$i * 0.25 + ($i % 4 == 0 ? 1e-9 : 0.0)}]
        lappend values [expr {10.0 * $i}]
    }
    trim::whole_words $sweep $values 3
} {0.0 40.0 80.0}

test whole-words-missing {a sweep that stops short of the last word fails} -body {
    trim::whole_words {0 0.5 1 1.5} {1 2 3 4} 3
} -returnCodes error -match glob -result {*no reading at word 2*}

test whole-words-unequal {sweep and readings of unequal length fail} -body {
    trim::whole_words {0 1 2} {1 2} 3
} -returnCodes error -match glob -result {*sweep points against*}

test dnl-wide-first {a step 1.3 wide, then one 0.8 wide: 0.3 step} {
    format %.4f [trim::dnl_steps {0.0 1.3e-6 2.3e-6 3.1e-6 4.0e-6}]
} 0.3000

test dnl-wide-last {the same steps in the other order: 0.3 step} {
    format %.4f [trim::dnl_steps {0.0 0.9e-6 1.7e-6 2.7e-6 4.0e-6}]
} 0.3000

test dnl-narrow-worst {a step 0.4 wide beside one 1.2 wide: 0.6 step} {
    format %.4f [trim::dnl_steps {0.0 1.2 1.6 3.0 4.0}]
} 0.6000

test dnl-falling {a characteristic that falls with the word fails} -body {
    trim::dnl_steps {4.0 3.0 2.0 1.0}
} -returnCodes error -match glob -result {*does not rise*}

test dnl-garbled {an unparsed reading fails} -body {
    trim::dnl_steps {0.0 1.0 x 3.0}
} -returnCodes error -match glob -result {*unparsed reading*}

test dnl-short {two words are no characteristic} -body {
    trim::dnl_steps {0.0 1.0}
} -returnCodes error -match glob -result {*3 words or more*}

cleanupTests
