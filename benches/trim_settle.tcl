# A TRIM write from the reset word to word 24 through kit buffers, on the DC netlist at code 255:
# the time the full scale takes to settle within 0.1 % of its step, the step and its time constant.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl spectrum.tcl]
source [file join $bench::root tcl settle.tcl]

set folder [bench::setting DIR]
cd $folder
set header [bench::preamble spice/bias_gen.spice]

set from $trim::reset_word
set to [expr {$from + $trim::probe_distance}]
set t0 5e-6
# 12 us at tt: 200 us is over 10 time constants up to 20 us
set span 200e-6
set band 1e-3

# The final value is the DC operating point at word `to` of the same netlist, solved in the same
# run before the transient. The transient stops short of it: its tail freezes 0.06 to 0.23 % of
# the step away (ss_cold to ff_hot; the same at reltol 1e-6 and with trap). In a deck of VGB alone
# the freeze grows with the separate gates on the node (0.8 uV with 255 units, 17 uV with 1020
# from either side, 190 uV with 4080), while one unit with m = 1020 follows the DC point to 3 nV.
# So the record is read directly down to 2 % of the step, and the rest of the way to the band
# follows the time constant fitted over 30 % to 2 %, whose two halves must agree.
set resolved 0.02
# largest distance of the record's end from the DC point, in shares of the step
set floor 0.005
set netlist [regsub -all -line {^vtrim\d.*\n} [bench::dc_netlist $from] {}]
bench::write settle.sp [join [list "* TRIM write $from to $to at code 255" $header $netlist \
    "vcode code 0 255" "vstim vstim 0 {vdd}" [bench::trim_write $from $to $t0] \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10 noinit" \
    "save v(ioutp)" "op" "let ifs_final = v(ioutp) / 1000" "print ifs_final" \
    "tran 0.1u [format %.6e [expr {$t0 + $span}]] 0 0.1u" "wrdata settle.txt v(ioutp)" "rusage" ".endc" ".end"] \n]
file delete -force settle.txt
set log [bench::ngspice settle.sp]
set final [bench::printed $log ifs_final]
set cpu [bench::rusage $log]

set data [spectrum::read_columns settle.txt]
set times [spectrum::column $data time]
set current [lmap v [spectrum::column $data v(ioutp)] {expr {$v / 1000.0}}]
if {[lindex $times end] < $t0 + 0.999 * $span} {
    error "the record stops at [lindex $times end] s, before [expr {$t0 + $span}] s"
}

lassign [settle::before $times $current $t0] initial wander
set step [expr {$final - $initial}]
set step_pct [expr {100.0 * $step / ($to - $from) / $trim::target}]
lassign $trim::step_range low high
if {$step_pct < $low || $step_pct > $high} {
    error "step [format %.4f $step_pct] % a word from word $from to $to lies outside $low to $high %"
}
if {$wander > $band * abs($step)} {
    error "the record moves [format %.3g [expr {1e9 * $wander}]] nA before the write: word $from was not settled at t = 0"
}

set result [settle::extended $times $current $t0 $final $step $band $resolved]
set tau [dict get $result tau]
# the record must end and stay within the floor for two time constants
set floored [settle::time $times $current $t0 $final $step $floor]
set held [expr {[lindex $times end] - $t0 - $floored}]
if {$held < 2.0 * $tau} {
    error "the record holds [format %.1f [expr {1e6 * $held}]] us within [expr {100 * $floor}] % of the step, under two time constants ([format %.1f [expr {2e6 * $tau}]] us)"
}

bench::report settle_us [expr {1e6 * [dict get $result settle]}]
bench::report step_pct $step_pct
bench::report tau_us [expr {1e6 * $tau}]
bench::report settle_2pct_us [expr {1e6 * [dict get $result direct]}]
bench::report tau_early_us [expr {1e6 * [dict get $result early]}]
bench::report tau_late_us [expr {1e6 * [dict get $result late]}]
bench::report initial_ua [expr {1e6 * $initial}]
bench::report final_ua [expr {1e6 * $final}]
bench::report end_offset_pct [expr {100.0 * ([lindex $current end] - $final) / $step}]
bench::report cpu_s $cpu
