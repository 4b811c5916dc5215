# Tests of the ngspice runs of benches/common.tcl: runs side by side, failures, and stopping
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]

# a divider deck in a fresh folder: 1 V across two resistors, v(b) printed
proc divider {folder name r2} {
    set deck [file join $folder $name.sp]
    bench::write $deck [join [list "* divider $name" "v1 a 0 1" "r1 a b 1k" "r2 b 0 $r2" \
        ".control" "op" "print v(b)" ".endc" ".end"] \n]
    return $deck
}

test side-by-side {two runs started together each give their own value} {
    set folder [makeDirectory bench_pair]
    set one [bench::ngspice_start [divider $folder one 1k]]
    set two [bench::ngspice_start [divider $folder two 3k]]
    set b2 [bench::printed [bench::ngspice_finish $two] v(b)]
    set b1 [bench::printed [bench::ngspice_finish $one] v(b)]
    list [format %.4f $b1] [format %.4f $b2]
} {0.5000 0.7500}

test error-line {a deck that ngspice rejects fails the run} {
    set folder [makeDirectory bench_error]
    set deck [file join $folder bad.sp]
    bench::write $deck [join [list "* unknown element" "v1 a 0 1" "r1 a 0 1k" "xnone a nosuchcell" \
        ".control" "op" ".endc" ".end"] \n]
    set status [catch {bench::ngspice $deck} message]
    list $status [string match "ngspice failed on*" $message]
} {1 1}

test missing-deck {a deck that is not there fails the run} {
    set folder [makeDirectory bench_missing]
    catch {bench::ngspice [file join $folder none.sp]}
} 1

test stop {a run still going is stopped, and no process is left} {
    set folder [makeDirectory bench_stop]
    set deck [file join $folder long.sp]
    bench::write $deck [join [list "* a long transient" "v1 a 0 sin(0 1 1meg)" "r1 a b 1k" "c1 b 0 1n" \
        ".tran 1p 10m" ".control" "run" ".endc" ".end"] \n]
    set job [bench::ngspice_start $deck]
    set pids [pid [lindex $job 1]]
    after 300
    bench::ngspice_stop [list $job]
    after 200
    lmap id $pids {file exists /proc/$id}
} 0

# a log of the t = 0 prints with every Q and QB as the hold puts them, changed by `changes`
proc latch_log {hold vdd {changes {}}} {
    set lines {}
    foreach line [dict get $hold prints] {
        set name [lindex $line 1]
        lappend lines "$name = [expr {[dict exists $changes $name] ? [dict get $changes $name] : 0.0}]"
    }
    return [join $lines \n]
}

test latch-hold {the hold sets each cell's latch to its bit of the code} {
    set hold [bench::latch_hold 0x81 1.2]
    set ic [dict get $hold ic]
    list [llength $ic] [llength [dict get $hold saves]] [llength [dict get $hold prints]] \
        [lindex $ic 0] [lindex $ic 1] [lindex $ic 4] [lindex $ic 28]
} {128 64 64 v(xdut.xcell0_0.xff.m)=1.2 v(xdut.xcell0_0.xff.mb)=0 v(xdut.xcell0_1.xff.m)=0 v(xdut.xcell0_7.xff.m)=1.2}

test latch-body {the placeholders of the transient body are filled} {
    set hold [bench::latch_hold 0 1.2]
    set body [bench::latch_body "save v(ioutp) @latches@\nrun\n@latchprint@" $hold]
    list [regexp {@} $body] [regexp -all {print v\(xdut\.xcell} $body] [lindex [split $body \n] 0 2]
} {0 64 v(xdut.xcell0_0.q)}

# Q high and QB low for every cell, as a decided latch leaves them
proc decided {hold vdd} {
    set values {}
    foreach {q qb} [dict get $hold prints] {
        dict set values [lindex $q 1] $vdd
        dict set values [lindex $qb 1] 0.0
    }
    return $values
}

test latch-check-pass {decided latches pass} {
    set hold [bench::latch_hold 0 1.2]
    bench::latch_check [latch_log $hold 1.2 [decided $hold 1.2]] $hold 1.2
} {}

test latch-check-midrail {a Q at mid-rail fails the run} {
    set hold [bench::latch_hold 0 1.2]
    set values [decided $hold 1.2]
    dict set values {v(xdut.xcell2_5.q)[0]} 0.6
    list [catch {bench::latch_check [latch_log $hold 1.2 $values] $hold 1.2} message] \
        [string match {*xcell2_5.q)*0*= 0.6*} $message]
} {1 1}

test latch-check-equal {a Q equal to its QB fails the run} {
    set hold [bench::latch_hold 0 1.2]
    set values [decided $hold 1.2]
    dict set values {v(xdut.xcell3_7.qb)[0]} 1.2
    list [catch {bench::latch_check [latch_log $hold 1.2 $values] $hold 1.2} message] \
        [string match {*not complementary*} $message]
} {1 1}

test latch-check-missing {a log without the prints fails the run} {
    set hold [bench::latch_hold 0 1.2]
    catch {bench::latch_check "no prints here" $hold 1.2}
} 1

# ngspice sessions (pipe mode): the DC benches' trim search and DC points

# a divider deck for a session: 1 V across r1 = 1k and r2, nothing run on load
proc divider_session {folder name r2} {
    set deck [file join $folder $name.sp]
    bench::write $deck [join [list "* divider $name in a session" "v1 a 0 1" "r1 a b 1k" "r2 b 0 $r2" \
        ".control" "set noaskquit" ".endc" ".end"] \n]
    return $deck
}

test session-equals-run {a session's operating points equal one run's, in any order} {
    set folder [makeDirectory session_equal]
    set run [bench::printed [bench::ngspice [divider $folder fresh 3k]] v(b)]
    set session [bench::session_open [divider_session $folder held 1k]]
    set first [bench::printed [bench::session_ask $session {"alter r2 3k" "destroy all" op "print v(b)"}] v(b)]
    bench::session_ask $session {"alter r2 1k" "destroy all" op}
    set again [bench::printed [bench::session_ask $session {"alter r2 3k" "destroy all" op "print v(b)"}] v(b)]
    bench::session_close $session
    list [expr {$first == $run}] [expr {$again == $run}] [format %.4f $run]
} {1 1 0.7500}

test session-transcript {the whole transcript goes to the deck's log} {
    set folder [makeDirectory session_log]
    set session [bench::session_open [divider_session $folder logged 1k]]
    bench::session_ask $session {op "print v(b)"}
    bench::session_close $session
    set text [bench::read [file join $folder logged.log]]
    list [regexp -line {^v\(b\)\s*=\s*5\.0+e-01} $text] [regexp {clofold session mark 2} $text]
} {1 1}

test session-dies {a session whose ngspice exits fails with a clear message} -body {
    set folder [makeDirectory session_dies]
    set session [bench::session_open [divider_session $folder dies 1k]]
    bench::session_ask $session {op quit "print v(b)"}
} -returnCodes error -match glob -result {ngspice session on *dies.sp ended before its output was complete*}

test session-killed {a session whose ngspice is killed fails with a clear message} -body {
    set folder [makeDirectory session_killed]
    set session [bench::session_open [divider_session $folder killed 1k]]
    exec kill -9 {*}[pid $session]
    after 200
    bench::session_ask $session {op "print v(b)"}
} -returnCodes error -match glob -result {ngspice session on *killed.sp ended before its output was complete*}

test session-error-line {an error line in a session's output fails the bench} -body {
    set folder [makeDirectory session_error]
    set session [bench::session_open [divider_session $folder wrong 1k]]
    try {
        bench::ngspice_check [bench::session_ask $session {op "let x = v(nosuchnode) / 1000"}] wrong.sp
    } finally {
        bench::session_stop $session
    }
} -returnCodes error -match glob -result {ngspice failed on wrong.sp: *}

test session-bad-deck {a deck that ngspice rejects fails the session's start} -body {
    set folder [makeDirectory session_bad]
    set deck [file join $folder bad.sp]
    bench::write $deck [join [list "* unknown element" "v1 a 0 1" "r1 a 0 1k" "xnone a nosuchcell" ".end"] \n]
    bench::session_open $deck
} -returnCodes error -match glob -result {ngspice failed on *bad.sp: *}

test session-stop {a session stopped mid-analysis leaves no process} {
    set folder [makeDirectory session_stop]
    set deck [file join $folder long.sp]
    bench::write $deck [join [list "* a long transient" "v1 a 0 sin(0 1 1meg)" "r1 a b 1k" "c1 b 0 1n" \
        ".control" "set noaskquit" ".endc" ".end"] \n]
    set session [bench::session_open $deck]
    set pids [pid $session]
    puts $session "tran 1p 10m"
    flush $session
    after 300
    bench::session_stop $session
    after 200
    lmap id $pids {file exists /proc/$id}
} 0

test session-trim-wrong-source {a trim word on a netlist without its sources fails at that word} -body {
    set folder [makeDirectory session_trim_wrong]
    set session [bench::session_open [divider_session $folder nosources 1k]]
    try {
        trim::session_measure $folder [list bench::trim_solve $session] 16 $trim::settle_us
    } finally {
        bench::session_stop $session
    }
} -returnCodes error -match glob -result {trim: ngspice failed at word 16: ngspice failed on nosources.sp, trim word 16, code 255: Error: no such device*}

# the trim meter on a session: a known resistor current, and a session that ends mid-search
proc resistor_solve {session word} {
    return [bench::session_ask $session {"destroy all" op "let ifs = v(ioutp) / 1000" "print ifs"}]
}

test session-trim-reading {the trim meter reads a known resistor current from a session, and keeps its log} {
    set folder [makeDirectory session_trim]
    set deck [file join $folder resistor.sp]
    bench::write $deck [join [list "* known resistor" "v1 a 0 1.0" "r1 a ioutp 9k" "rtermp ioutp 0 1k" \
        ".control" "set noaskquit" ".endc" ".end"] \n]
    set session [bench::session_open $deck]
    set value [trim::session_measure $folder [list resistor_solve $session] 16 $trim::settle_us]
    bench::session_close $session
    list [expr {abs($value / 100e-6 - 1.0) < 1e-4}] [file exists [file join $folder trim_w16.log]]
} {1 1}

test session-trim-dead-reading {the trim meter on a dead session fails with the word} -body {
    set folder [makeDirectory session_trim_dead]
    set session [bench::session_open [divider_session $folder trimdead 1k]]
    exec kill -9 {*}[pid $session]
    after 200
    trim::session_measure $folder [list resistor_solve $session] 24 $trim::settle_us
} -returnCodes error -match glob -result {trim: ngspice failed at word 24: ngspice session on *trimdead.sp ended*}

# An operating point that fell back to a transient op: ngspice's own note, in a session's output
# for one point and in a batch run's log with its points marked (tests/cases: the transcript of
# linearity ss_cold sample 20260007 at code 255, and of its converged point at code 0)
proc case {name} {
    return [bench::read [file join $::root tests cases $name]]
}

test op-fallback-fails {a point whose operating point fell back to a transient op fails, named, with the steppings that failed} -body {
    bench::ngspice_check [case op_transient_fallback.log] "points.sp, trim word 16, code 255"
} -returnCodes error -result {ngspice on points.sp, trim word 16, code 255: no DC operating point: ngspice fell back to a transient op after Dynamic gmin stepping failed; singular matrix:  check node xbias.xoa.z; True gmin stepping failed; source stepping failed, which does not settle the bias filter}

test op-converged-passes {a point that converged in gmin stepping passes} {
    bench::ngspice_check [case op_converged.log] "points.sp, trim word 16, code 0"
} {}

test op-fallback-marked {in a batch log with marked points, the point that fell back is the one named} -body {
    set log [join [list "clofold point: trim word 16 code 255" [case op_converged.log] \
        "clofold point: trim word 24 code 255" [case op_transient_fallback.log] \
        "clofold point: trim word 16 code 0" [case op_converged.log]] \n]
    bench::ngspice_check $log dc.sp
} -returnCodes error -match glob -result {ngspice on dc.sp, trim word 24 code 255: no DC operating point: *}

test op-marked-converged {a batch log whose marked points all converged passes} {
    bench::ngspice_check [join [list "clofold point: code 0" [case op_converged.log] \
        "clofold point: code 255" [case op_converged.log]] \n] dc.sp
} {}

test point-mark {the mark a deck echoes before a point is the line ngspice_check reads} {
    bench::point_mark "trim word 16 code 255"
} {echo clofold point: trim word 16 code 255}

# ngspice itself: an operating point with no DC solution (a current source into a capacitor) falls
# back to a transient op, and the run and the session point fail with its note
proc singular {folder name control} {
    set deck [file join $folder $name.sp]
    bench::write $deck [join [list "* no DC solution: a current source into a capacitor" "i1 0 a 1u" "c1 a 0 1n" \
        ".control" {*}$control ".endc" ".end"] \n]
    return $deck
}

test op-fallback-run {ngspice's transient-op fallback in a run fails the run, at its marked point} -body {
    set folder [makeDirectory op_fallback_run]
    bench::ngspice [singular $folder run [list [bench::point_mark "the capacitor"] op "print v(a)"]]
} -returnCodes error -match glob -result {ngspice on *run.sp, the capacitor: no DC operating point: ngspice fell back to a transient op after *source stepping failed, which does not settle the bias filter}

test op-fallback-session {ngspice's transient-op fallback in a session fails that point, named} -body {
    set folder [makeDirectory op_fallback_session]
    set session [bench::session_open [singular $folder held {"set noaskquit"}]]
    try {
        bench::session_point $session {"destroy all" op "print v(a)"} "held.sp, the capacitor"
    } finally {
        bench::session_stop $session
    }
} -returnCodes error -match glob -result {ngspice on held.sp, the capacitor: no DC operating point: *}

test op-session-converged {a session point that converges passes and returns its output} {
    set folder [makeDirectory op_session_converged]
    set session [bench::session_open [divider_session $folder fine 1k]]
    set text [bench::session_point $session {"destroy all" op "print v(b)"} "fine.sp, the divider"]
    bench::session_close $session
    format %.4f [bench::printed $text v(b)]
} 0.5000

test dc-options-nodeset {the DC decks' options hold the bias loop's nodeset when given one} {
    list [bench::dc_options] [bench::dc_options {xbias.vg 0.57 vm 0.5}]
} [list ".option noopiter" ".option noopiter\n.nodeset v(xbias.vg)=0.57 v(vm)=0.5"]

test trim-alters {a trim word sets each vtrim source at vdda's level or at 0} {
    bench::trim_alters 18
} {{alter vtrim4 dc = @vdda[dc]} {alter vtrim3 dc = 0} {alter vtrim2 dc = 0} {alter vtrim1 dc = @vdda[dc]} {alter vtrim0 dc = 0}}

# The clock bench's phase-line load stands in for eight switch cells' CK inputs: its first four
# devices are sw_ff's clock inverters, node for node and size for size, m = 8 aside.
proc device_lines {path names} {
    set found [dict create]
    foreach line [split [bench::read $path] \n] {
        set words [split [regsub -all {\s+} [string trim [lindex [split $line \$] 0]] " "] " "]
        set name [lindex $words 0]
        if {$name in $names} {
            dict set found $name [lsearch -all -inline -not -glob [lrange $words 1 end] m=*]
        }
    }
    return $found
}

test ck-load-copies-sw-ff {ck_load's clock inverters are sw_ff's} {
    set names {xc1n xc1p xc2n xc2p}
    set load [device_lines [file join $root benches ck_load.spice] $names]
    set cell [device_lines [file join $root spice sw_ff.spice] $names]
    list [dict size $load] [expr {$load eq $cell}]
} {4 1}

cleanupTests
