# Tests of tcl/settle.tcl and the TRIM write of benches/common.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root tcl settle.tcl]
source [file join $root tests cases settle_records.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 98 uA to 109 uA at 5 us with tau 12 us, 200 us after it: 0.1 % is 12 ln(1000) = 82.89 us away
set rise [steps::exponential 98e-6 109e-6 5e-6 12e-6 205e-6 1e-7]
set fall [steps::exponential 109e-6 98e-6 5e-6 12e-6 205e-6 1e-7]

test time-rising {a rising step settles to 0.1 % in 12 ln(1000) us, not half or twice that} {
    lassign $rise times values
    near [settle::time $times $values 5e-6 109e-6 11e-6 1e-3] 82.89e-6 0.05e-6
} 1

test time-falling {a falling step settles in the same time} {
    lassign $fall times values
    near [settle::time $times $values 5e-6 98e-6 -11e-6 1e-3] 82.89e-6 0.05e-6
} 1

test time-wrong-final {a final value on the wrong side of the step is never reached} -body {
    lassign $rise times values
    settle::time $times $values 5e-6 120e-6 22e-6 1e-3
} -returnCodes error -match glob -result {*outside the band*}

test time-short-record {a record that ends 5 time constants after the write fails} -body {
    lassign [steps::exponential 98e-6 109e-6 5e-6 12e-6 65e-6 1e-7] times values
    settle::time $times $values 5e-6 109e-6 11e-6 1e-3
} -returnCodes error -match glob -result {*record ends*outside the band*}

test time-never-out {a record that never leaves the band takes 0 us} {
    lassign [steps::exponential 109e-6 109e-6 5e-6 12e-6 50e-6 1e-7] times values
    settle::time $times $values 5e-6 109e-6 11e-6 1e-3
} 0.0

test tau-known {the fitted time constant of a 12 us step is 12 us} {
    lassign $rise times values
    near [settle::tau $times $values 5e-6 109e-6 11e-6] 12e-6 0.01e-6
} 1

test tau-falling {and 12 us for the falling step} {
    lassign $fall times values
    near [settle::tau $times $values 5e-6 98e-6 -11e-6] 12e-6 0.01e-6
} 1

test tau-swapped-sign {a step of the wrong sign leaves no point to fit} -body {
    lassign $rise times values
    settle::tau $times $values 5e-6 109e-6 -11e-6
} -returnCodes error -match glob -result {*expected 5 or more*}

test extended-stalled {a tail stalled 0.155 % short of the final value still gives 82.9 us} {
    lassign [steps::exponential 98e-6 109e-6 5e-6 12e-6 205e-6 1e-7 0.00155] times values
    set result [settle::extended $times $values 5e-6 109e-6 11e-6 1e-3 0.02]
    list [near [dict get $result settle] 82.89e-6 0.05e-6] [near [dict get $result tau] 12e-6 0.01e-6] \
        [near [dict get $result direct] [expr {12e-6 * log(50)}] 0.05e-6]
} {1 1 1}

test extended-direct-fails {read directly, that stalled tail never reaches 0.1 %} -body {
    lassign [steps::exponential 98e-6 109e-6 5e-6 12e-6 205e-6 1e-7 0.00155] times values
    settle::time $times $values 5e-6 109e-6 11e-6 1e-3
} -returnCodes error -match glob -result {*outside the band*}

test extended-second-pole {5 % of the step on a 60 us pole is no single pole} -body {
    lassign [steps::two_poles 98e-6 109e-6 5e-6 12e-6 60e-6 0.05 405e-6 1e-7] times values
    settle::extended $times $values 5e-6 109e-6 11e-6 1e-3 0.02
} -returnCodes error -match glob -result {*more than one pole*}

test extended-bands {a band wider than the resolved share fails} -body {
    lassign $rise times values
    settle::extended $times $values 5e-6 109e-6 11e-6 0.05 0.02
} -returnCodes error -match glob -result {*expected 0 < band*}

test before-flat {the level before the write and its wander} {
    lassign $rise times values
    lassign [settle::before $times $values 5e-6] first wander
    list [format %.3e $first] $wander
} {9.800e-05 0.0}

test garbled-point {an unparsed value fails} -body {
    settle::time {0 1e-6 2e-6 3e-6} {1.0 1.0 x 2.0} 1.5e-6 2.0 1.0 1e-3
} -returnCodes error -match glob -result {*unparsed point*}

test unequal-lists {times and values of unequal length fail} -body {
    settle::time {0 1e-6 2e-6} {1.0 2.0} 0.5e-6 2.0 1.0 1e-3
} -returnCodes error -match glob -result {*times against*}

test falling-time {time that falls fails} -body {
    settle::time {0 2e-6 1e-6 3e-6} {1.0 1.0 2.0 2.0} 0.5e-6 2.0 1.0 1e-3
} -returnCodes error -match glob -result {*time falls*}

test step-outside-record {a write outside the record fails} -body {
    lassign $rise times values
    settle::time $times $values 300e-6 109e-6 11e-6 1e-3
} -returnCodes error -match glob -result {*does not hold the step*}

# the TRIM write: word 16 to 24 moves bit 3 alone, through its buffer
test trim-write {16 to 24: bit 3 steps at t0 with a 100 ps edge, DC value at word 24} {
    set lines [split [bench::trim_write 16 24 5e-6] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} [list 10 "vtrimsrc4 trimsrc4 0 {vdd}" \
    "vtrimsrc3 trimsrc3 0 dc {vdd} pwl(0 0 5.000000e-06 0 5.000100e-06 {vdd})" \
    "xtrimbuf3 trim3 trimsrc3 vstim 0 sg13g2_buf_1" "vtrimsrc2 trimsrc2 0 0"]

test trim-write-down {24 to 16: bit 3 falls} {
    lindex [split [bench::trim_write 24 16 5e-6] \n] 2
} "vtrimsrc3 trimsrc3 0 dc 0 pwl(0 {vdd} 5.000000e-06 {vdd} 5.000100e-06 0)"

cleanupTests
