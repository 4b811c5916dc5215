# Tests of tcl/flow_report.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow_report.tcl]
set cases [file join $root tests cases]

test route-last {the router's last count and its report's three entries read 3} {
    flow::route_violations [file join $cases flow_route.log] [file join $cases flow_route_drc.rpt]
} 3

test route-report {a report that lists more than the log's count wins} {
    set log [makeFile "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n" clean.log]
    flow::route_violations $log [file join $cases flow_route_drc.rpt]
} 3

test route-clean {an empty report and a last count of 0 read 0} {
    set log [makeFile "\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n" zero.log]
    flow::route_violations $log [makeFile "" empty.rpt]
} 0

test route-unfinished {routing that did not complete fails} -body {
    set log [makeFile "\[INFO DRT-0199\]   Number of violations = 0.\n" unfinished.log]
    flow::route_violations $log [makeFile "" empty2.rpt]
} -returnCodes error -match glob -result {flow: *did not complete}

test route-no-report {a missing DRC report fails} -body {
    flow::route_violations [file join $cases flow_route.log] [file join [temporaryDirectory] no.rpt]
} -returnCodes error -match glob -result {flow: no report *}

test route-garbled {an unparsed report line fails} -body {
    flow::route_violations [file join $cases flow_route.log] [makeFile "violations: 2\n" garbled.rpt]
} -returnCodes error -match glob -result {flow: *unparsed line*}

test antenna-last {the final antenna check counts, 2 pins on 1 net read 2} {
    flow::antenna_violations [file join $cases flow_route.log]
} 2

test antenna-missing {a log without the antenna check fails} -body {
    flow::antenna_violations [makeFile "\[INFO DRT-0198\] Complete detail routing.\n" noant.log]
} -returnCodes error -match glob -result {flow: *no antenna check}

test klayout-rules {two width markers count, the density markers do not} {
    flow::klayout_violations [file join $cases flow_drc.lyrdb]
} 2

test klayout-garbled {a file that is no report database fails} -body {
    flow::klayout_violations [makeFile "<items>\n" bad.lyrdb]
} -returnCodes error -match glob -result {flow: *not a report database}

test slack-corners {each check's worst group at each corner} {
    flow::slacks [file join $cases flow_timing.rpt] {slow fast}
} {setup {slow 2.6047 fast 2.9044} hold {slow -0.0312 fast 0.0961}}

test slack-worst {the worst corner keeps its sign: hold -0.0312 ns at slow} {
    set slacks [flow::slacks [file join $cases flow_timing.rpt] {slow fast}]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} {{2.6047 slow} {-0.0312 slow}}

test slack-missing-corner {a corner with no table fails} -body {
    flow::slacks [file join $cases flow_timing.rpt] {slow fast typ}
} -returnCodes error -match glob -result {flow: *no setup slack at typ}

test slack-unconstrained {a warning of check_setup fails} -body {
    flow::slacks [file join $cases flow_timing_unconstrained.rpt] {slow fast}
} -returnCodes error -match glob -result {flow: *constraints incomplete*}

test slack-garbled {an unparsed slack fails} -body {
    flow::slacks [file join $cases flow_timing_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {flow: *unparsed line*}

test slack-no-report {a missing report fails} -body {
    flow::slacks [file join [temporaryDirectory] none.rpt] {slow fast}
} -returnCodes error -match glob -result {flow: no report *}

cleanupTests
