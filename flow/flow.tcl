# clofold_ctrl through ORFS, then its violations and slack at each corner: tclsh flow/flow.tcl [WORK]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow_report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {![file exists $path]} {return ""}
    set in [open $path]
    set text [split [string trimright [read $in]] \n]
    close $in
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

# work folders: WORK, else $SIGNOFF_DIR/flow, else build/flow
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "no ORFS flow at FLOW_HOME"
}
file delete -force $work
file mkdir $work

set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set slow_lib [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set make [list env TERM=dumb TMPDIR=/tmp make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1]

cd $work
foreach target {finish drc} {
    set log [file join $work make_$target.log]
    if {[catch {exec {*}$make $target >& $log}]} {
        puts stderr [tail_of $log 30]
        fail "make $target failed (log $log)"
    }
}

set design clofold_ctrl
set results [file join $work results ihp-sg13g2 $design base]
set reports [file join $work reports ihp-sg13g2 $design base]
set logs [file join $work logs ihp-sg13g2 $design base]
set timing [file join $work timing.rpt]
if {[catch {exec env RESULTS_DIR=$results SDC=[file join $root flow constraint.sdc] \
        SLOW_LIB=$slow_lib FAST_LIB=$fast_lib \
        openroad -no_init -exit [file join $root flow timing.tcl] >& $timing}]} {
    puts stderr [tail_of $timing 30]
    fail "timing script failed (report $timing)"
}

if {[catch {
    set routed [flow::route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set antennas [flow::antenna_violations [file join $logs 5_2_route.log]]
    set deck [flow::klayout_violations [file join $reports 6_drc.lyrdb]]
    set slacks [flow::slacks $timing {slow fast}]
} message]} {
    fail $message
}
lassign [flow::worst $slacks setup] setup setup_corner
lassign [flow::worst $slacks hold] hold hold_corner
puts stderr "flow: routed $routed, antenna $antennas, KLayout deck $deck (density rules left to the chip)"
dict for {check corners} $slacks {
    dict for {corner slack} $corners {
        puts stderr "flow: $check slack at $corner: $slack ns"
    }
}
puts stderr "flow: worst setup at $setup_corner, worst hold at $hold_corner"
puts "violations = [expr {$routed + $antennas + $deck}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
