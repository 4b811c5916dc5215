# Tests of tcl/logic.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl logic.tcl]
set cases [file join $root tests cases]

test bench-failures {two failed checks of 38 read as 2, with their lines} {
    lassign [logic::bench_failures [file join $cases logic_bench_fail.log]] checks failed lines
    list $checks $failed [llength $lines] [lindex $lines 0]
} {38 2 2 {FAIL reset: trim 0, expected 16}}

test bench-crash {a bench that stopped before its summary fails} -body {
    logic::bench_failures [file join $cases logic_bench_crash.log]
} -returnCodes error -match glob -result {logic: *no single summary line}

test bench-miscount {a summary that disagrees with its FAIL lines fails} -body {
    logic::bench_failures [file join $cases logic_bench_miscount.log]
} -returnCodes error -match glob -result {logic: *2 counted, 1 lines marked FAIL}

test bench-missing {no log at all fails} -body {
    logic::bench_failures [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {logic: no log *}

test bench-twice {two summary lines fail} -body {
    set path [makeFile "logic bench: 3 checks, 0 failed\nlogic bench: 3 checks, 0 failed\n" twice.log]
    logic::bench_failures $path
} -returnCodes error -match glob -result {logic: *no single summary line}

test bench-no-checks {a summary of no checks fails} -body {
    set path [makeFile "logic bench: 0 checks, 0 failed\n" none.log]
    logic::bench_failures $path
} -returnCodes error -match glob -result {logic: *no checks ran}

test bench-garbled {a garbled count is no summary} -body {
    set path [makeFile "logic bench: 38 checks, 0x failed\n" garbled.log]
    logic::bench_failures $path
} -returnCodes error -match glob -result {logic: *no single summary line}

test reset-unknown {three unknown output bits read as 3} {
    lrange [logic::unknown_outputs [file join $cases logic_reset_unknown.log]] 0 1
} {13 3}

test reset-not-bench {the bench's summary is not the reset test's} -body {
    logic::unknown_outputs [file join $cases logic_bench_fail.log]
} -returnCodes error -match glob -result {logic: *no single summary line}

cleanupTests
