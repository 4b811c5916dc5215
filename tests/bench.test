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

cleanupTests
