# The tester's trim procedure at this corner (27 C, 1.2 V), the trim characteristic, and the
# trimmed part's full scale over temperature with its word kept.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl spectrum.tcl]

set folder [bench::setting DIR]
cd $folder
set header [bench::preamble spice/bias_gen.spice]

# the bias loop's solution at the reset word, the nodeset of every DC deck here
set loop [bench::loop_solution $folder $header $trim::reset_word]
set result [bench::trim_here $folder $header $loop]
set word [dict get $result word]

bench::report fs_error_pct [expr {abs([dict get $result error_pct])}]
bench::report fs_untrimmed_pct [dict get $result untrimmed_pct]
bench::report step_pct [dict get $result step_pct]
bench::report trim_word $word
bench::report measurements [dict size [dict get $result readings]]

# A mismatch sample serves fs_error_trimmed_mismatch, which reads the tester's procedure alone: the
# characteristic and the drift over temperature are taken on the corner's nominal run, where their
# rows are. They were 35 of the 45 s of ngspice a sample took (CI run of a3c48eb, 48 samples).
if {[bench::sample] ne ""} {
    exit 0
}

# The trim characteristic: the master current at every word, whose DNL in steps is that of the
# full scale (the array mirrors it at a fixed ratio). The deck holds the bias chain and filter of
# the DC netlist, in the same order and so with the same mismatch draws, and 16 master units at VM
# in place of the array: a sweep of the whole DC netlist spent 68 to 348 s in gmin stepping at
# the carries, this one 4 s. The sink's gate voltage at word 16 must equal that of the trim
# search's own deck, or the draws differ and the bench fails. The bits move from word to word in
# four sub-steps (the bits that change ramp together), so each DC point starts near the last.
set substeps 4
set trim_bits {}
set whole "floor(v(word) + 1e-6)"
set part "max(v(word) - $whole, 0)"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set here "(floor(($whole) / [expr {1 << $bit}]) - 2 * floor(($whole) / [expr {2 << $bit}]))"
    set next "(floor(($whole + 1) / [expr {1 << $bit}]) - 2 * floor(($whole + 1) / [expr {2 << $bit}]))"
    lappend trim_bits "btrim$bit trim$bit 0 v = {vdd} * ($here + $part * ($next - $here))"
}
set bias [regsub -all -line {^vtrim\d.*\n} [bench::bias_netlist 0] {}]
bench::write words.sp [join [list "* master current against trim word" $header $bias [join $trim_bits \n] \
    "vword word 0 16" [bench::dc_options $loop] \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "op" "let sink_gate_16 = v(xbias.xtr.ns)" "print sink_gate_16" \
    "dc vword 0 31 [expr {1.0 / $substeps}]" "wrdata words.txt v(word) i(vmasters)" "rusage" ".endc" ".end"] \n]
set log [bench::ngspice words.sp]
set gate [bench::printed $log sink_gate_16]
set search_gate [bench::printed [bench::read trim_w16.log] sink_gate]
if {abs($gate - $search_gate) > 1e-5} {
    error "the characteristic's deck draws other devices: sink gate $gate V at word 16, the search's $search_gate V"
}
set sweep [spectrum::read_columns words.txt]
set full_scale [trim::whole_words [spectrum::column $sweep v(word)] [spectrum::column $sweep i(vmasters)] 32]
set worst [trim::dnl_steps $full_scale]

# trimmed full scale from -40 to 105 C
bench::write drift.sp [join [list "* trimmed full scale over temperature" $header [bench::dc_netlist $word] \
    "vcode code 0 255" [bench::dc_options $loop] \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
    "dc temp -40 105 5" "wrdata drift.txt v(ioutp)" "rusage" ".endc" ".end"] \n]
bench::ngspice drift.sp
set over_temperature [spectrum::column [spectrum::read_columns drift.txt] v(ioutp)]
set reference [expr {[dict get [dict get $result readings] $word] * 1000.0}]
set drift 0.0
foreach value $over_temperature {
    set drift [expr {max($drift, abs($value / $reference - 1.0))}]
}

bench::report fs_drift_pct [expr {100.0 * $drift}]
bench::report trim_dnl_step $worst
bench::report range_low_pct [expr {100.0 * ([lindex $full_scale 0] / [lindex $full_scale 16] - 1.0)}]
bench::report range_high_pct [expr {100.0 * ([lindex $full_scale 31] / [lindex $full_scale 16] - 1.0)}]
