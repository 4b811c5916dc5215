# Design aid for the switch cell (no row): the systematic DNL at the carries of one sub-DAC with
# nominal devices. Its eight cells are fed by real PMOS units (2^b of them for bit b) from a
# 16-unit master mirror, every switch held on towards IOUTP, both outputs held at VOUT. The
# operating point gives each bit's current and V(S); the carry from code 2^k - 1 to 2^k steps by
# I_k - sum(I_0 .. I_k-1), against the mean LSB sum(I_b) / 255. What sets it is V(S): it grows
# with the current a switch pair carries, and the unit's output conductance turns that into a
# current error. Each bit's cell holds the switch pairs that spice/clofold.spice gives it.
#
#   tclsh benches/msb_slice.tcl CORNER ?FOLDER? ?PAIR? ?VOUT? ?PAIRS?
#
# CORNER: tt, ss_cold, ff_hot, sf or fs (the crossings at their own supply and temperature, as in
# crossings/clofold.toml). Runs ngspice itself; the deck and log stay in FOLDER (default
# build/msb_slice/CORNER). PAIR: another sw_pair netlist to try (default spice/sw_pair.spice).
# VOUT: the outputs' level (default 0.05 V, mid-scale into the 1 kOhm terminations). PAIRS:
# another list of pairs a bit to try, bit 0 first (default: the circuit's).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches slice.tcl]
source [file join $root benches common.tcl]
set usage "tclsh benches/msb_slice.tcl tt|ss_cold|ff_hot|sf|fs ?FOLDER? ?PAIR? ?VOUT? ?PAIRS?"
if {[llength $argv] < 1 || [llength $argv] > 5} {
    error "usage: $usage"
}
set corner [lindex $argv 0]
lassign [slice::corner $corner $usage] mos res cap vdd temp
set folder [expr {[llength $argv] > 1 && [lindex $argv 1] ne "" ? [file normalize [lindex $argv 1]] : [file join $root build msb_slice $corner]}]
set pair [expr {[llength $argv] > 2 && [lindex $argv 2] ne "" ? [file normalize [lindex $argv 2]] : [file join $root spice sw_pair.spice]}]
set vout [expr {[llength $argv] > 3 && [lindex $argv 3] ne "" ? [lindex $argv 3] : 0.05}]
set pairs [expr {[llength $argv] > 4 ? [lindex $argv 4] : [bench::pairs]}]
if {[llength $pairs] != 8} {
    error "PAIRS needs a count for each of the 8 bits, got '$pairs'"
}
slice::folder $folder

set lines {}
lappend lines "* systematic carries at $corner" {*}[slice::models $mos $res $cap] \
    ".include $pair" ".temp $temp" ".param vdd=$vdd" ".option reltol=1e-6" \
    "vdda vdda 0 {vdd}" "vout outp 0 $vout" "voutn outn 0 $vout" "von on 0 0" "voff off 0 {vdd}"
# master: 16 units as diode, 16 x 98.04 nA drawn out by the bench
lappend lines "xmaster vgb vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=16" "imaster vgb 0 1.5686u"
set prints {}
for {set b 0} {$b < 8} {incr b} {
    lappend lines "xu$b d$b vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=[expr {1 << $b}]" \
        "vam$b d$b s$b 0"
    for {set k 0} {$k < [lindex $pairs $b]} {incr k} {
        lappend lines "xsw${b}_$k vdda 0 s$b on off outp outn sw_pair"
    }
    lappend prints "print i(vam$b) v(s$b)"
}
lappend lines ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"
set log [slice::run $folder msb $lines]
proc m {name} {
    slice::value $::log $name
}
set total 0.0
for {set b 0} {$b < 8} {incr b} {
    set i($b) [m i(vam$b)]
    set vs($b) [m v(s$b)]
    set total [expr {$total + $i($b)}]
}
set lsb [expr {$total / 255.0}]
puts [format "%-8s vout %.3f V, pairs %s, LSB %.4f nA (of one sub-DAC)" $corner $vout [join $pairs /] [expr {$lsb * 1e9}]]
puts [format "%3s %9s %8s %10s" bit I_uA V(S) carry_LSB]
set below 0.0
for {set b 0} {$b < 8} {incr b} {
    set carry [expr {$b == 0 ? 0.0 : ($i($b) - $below) / $lsb - 1.0}]
    puts [format "%3d %9.4f %8.4f %10.4f" $b [expr {$i($b) * 1e6}] $vs($b) $carry]
    set below [expr {$below + $i($b)}]
}
