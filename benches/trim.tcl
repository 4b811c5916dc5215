# The tester's trim procedure at this corner (27 C, 1.2 V), the trim characteristic, and the
# trimmed part's full scale over temperature with its word kept.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here spectrum.tcl]

set folder [bench::setting DIR]
cd $folder
set header [bench::preamble spice/bias_gen.spice]

set result [bench::trim_here $folder $header]
set word [dict get $result word]

# full scale at every word: the step and its largest deviation
set trim_bits {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend trim_bits "btrim$bit trim$bit 0 v = {vdd} * (floor((v(word) + 0.25) / [expr {1 << $bit}]) - 2 * floor((v(word) + 0.25) / [expr {2 << $bit}]))"
}
set netlist [regsub -all -line {^vtrim\d.*$} [bench::dc_netlist 0] {}]
bench::write words.sp [join [list "* full scale against trim word" $header $netlist [join $trim_bits \n] \
    "vword word 0 0" "vcode code 0 255" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "dc vword 0 31 1" "wrdata words.txt v(ioutp)" "rusage" ".endc" ".end"] \n]
bench::ngspice words.sp
set full_scale [spectrum::column [spectrum::read_columns words.txt] v(ioutp)]
set span [expr {([lindex $full_scale 31] - [lindex $full_scale 0]) / 31.0}]
set worst 0.0
for {set w 1} {$w < 32} {incr w} {
    set gap [expr {([lindex $full_scale $w] - [lindex $full_scale [expr {$w - 1}]]) / $span - 1.0}]
    set worst [expr {max($worst, abs($gap))}]
}

# trimmed full scale from -40 to 105 C
bench::write drift.sp [join [list "* trimmed full scale over temperature" $header [bench::dc_netlist $word] \
    "vcode code 0 255" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "dc temp -40 105 5" "wrdata drift.txt v(ioutp)" "rusage" ".endc" ".end"] \n]
bench::ngspice drift.sp
set over_temperature [spectrum::column [spectrum::read_columns drift.txt] v(ioutp)]
set reference [expr {[dict get [dict get $result readings] $word] * 1000.0}]
set drift 0.0
foreach value $over_temperature {
    set drift [expr {max($drift, abs($value / $reference - 1.0))}]
}

bench::report fs_error_pct [expr {abs([dict get $result error_pct])}]
bench::report fs_untrimmed_pct [dict get $result untrimmed_pct]
bench::report fs_drift_pct [expr {100.0 * $drift}]
bench::report step_pct [dict get $result step_pct]
bench::report trim_word $word
bench::report measurements [dict size [dict get $result readings]]
bench::report trim_dnl_step $worst
bench::report range_low_pct [expr {100.0 * ([lindex $full_scale 0] / [lindex $full_scale 16] - 1.0)}]
bench::report range_high_pct [expr {100.0 * ([lindex $full_scale 31] / [lindex $full_scale 16] - 1.0)}]
