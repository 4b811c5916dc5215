# clofold_ctrl around the model in Verilator, then alone in Icarus: tclsh benches/logic.tcl [WORK]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set in [open $log]
        set text [split [string trimright [read $in]] \n]
        close $in
        puts stderr [join [lrange $text end-19 end] \n]
        fail "[lindex $args 3] failed (log $log)"
    }
}

# work folder: WORK, else $SIGNOFF_DIR/logic, else build/logic
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) logic]
} else {
    set work [file join $root build logic]
}
set ctrl [file join $root rtl clofold_ctrl.sv]
set model [file join $root model clofold.sv]
set params [file join $root model nominal.params]
foreach path [list $ctrl $model $params] {
    if {![file exists $path]} {
        fail "no $path"
    }
}
file delete -force $work
file mkdir $work

# self-checking bench around the model
run [file join $work verilator.log] verilator --binary --timing --timescale 1ns/1ps \
    -Wno-fatal --build-jobs 1 --top-module logic_bench --Mdir [file join $work obj] -o logic_bench \
    $ctrl $model [file join $root benches logic_bench.sv]
run [file join $work bench.log] [file join $work obj logic_bench] +clofold_params=$params

# reset test alone
run [file join $work iverilog.log] iverilog -g2012 -o [file join $work reset.vvp] \
    $ctrl [file join $root benches logic_reset.sv]
run [file join $work reset.log] vvp -n [file join $work reset.vvp]

if {[catch {
    lassign [logic::bench_failures [file join $work bench.log]] checks failures failed
    lassign [logic::unknown_outputs [file join $work reset.log]] reset_checks unknowns unknown
} message]} {
    fail $message
}
foreach line [concat $failed $unknown] {
    puts "logic: $line"
}
puts stderr "logic: bench $checks checks, reset test $reset_checks checks"
puts "failures = $failures"
puts "unknown_outputs = $unknowns"
