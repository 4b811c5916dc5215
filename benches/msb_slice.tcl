# Design aid for the cascoded groups and the switch cell (no row): the systematic DNL at the carries
# of one sub-DAC with nominal devices. Its eight groups are real PMOS units (2^b of them for bit b)
# from a 16-unit master mirror at the trimmed master current, each through its cascode
# (csmap::cascode, tcl/array_map.tcl) to its cell's switch pairs, every switch held on towards
# IOUTP, both outputs held at VOUT. VCAS comes from the bias chain itself (bias_gen, its replica in
# bias_trim) at the trim word that brings its master current nearest the trimmed one. The operating
# point gives each bit's current, V(S) and V(G); the carry from code 2^k - 1 to 2^k steps by
# I_k - sum(I_0 .. I_k-1), against the mean LSB sum(I_b) / 255. V(S) grows with the current a
# switch pair carries; the cascode holds V(G), so the unit's output conductance sees little of it.
# Printed beside: each group's headroom, V_SD - V_dsat (PSP's vdss) of unit and cascode, in mV.
#
#   tclsh benches/msb_slice.tcl CORNER ?FOLDER? ?PAIR? ?VOUT? ?PAIRS?
#
# CORNER: tt, ss_cold, ff_hot or one of the crossings of crossings/clofold.toml (ss_hot, ff_cold,
# sf, fs, ss_bcs, ff_wcs) at their own supply and temperature. Runs ngspice itself; the decks and
# logs stay in FOLDER (default build/msb_slice/CORNER). PAIR: another sw_pair netlist to try
# (default spice/sw_pair.spice). VOUT: the outputs' level (default 0.05 V, mid-scale into the
# 1 kOhm terminations). PAIRS: another list of pairs a bit to try, bit 0 first (default: the
# circuit's, one a cell).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches slice.tcl]
source [file join $root benches common.tcl]
source [file join $root tcl array_map.tcl]
set usage "tclsh benches/msb_slice.tcl tt|ss_cold|ff_hot|ss_hot|ff_cold|sf|fs|ss_bcs|ff_wcs ?FOLDER? ?PAIR? ?VOUT? ?PAIRS?"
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
set models [slice::models $mos $res $cap]
set word [slice::trim_word $folder $root $models $temp $vdd]

set lines {}
lappend lines "* systematic carries at $corner" {*}$models \
    ".include $pair" ".temp $temp" ".param vdd=$vdd" ".option reltol=1e-6" \
    "vdda vdda 0 {vdd}" "vout outp 0 $vout" "voutn outn 0 $vout" "von on 0 0" "voff off 0 {vdd}"
# master: 16 units as diode, 16 x 98.04 nA drawn out by the bench
lappend lines "xmaster vgb vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=16" "imaster vgb 0 $slice::master"
lappend lines {*}[slice::bias_lines $root $word]
set prints {}
for {set b 0} {$b < 8} {incr b} {
    lassign [csmap::cascode $b] w l nf
    lappend lines "xu$b g$b vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=[expr {1 << $b}]" \
        "xc$b d$b vcas g$b vdda sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf" \
        "vam$b d$b s$b 0"
    for {set k 0} {$k < [lindex $pairs $b]} {incr k} {
        lappend lines "xsw${b}_$k vdda 0 s$b on off outp outn sw_pair"
    }
    lappend prints "print i(vam$b) v(s$b) v(g$b) @n.xu$b.nsg13_lv_pmos\[vdss\] @n.xc$b.nsg13_lv_pmos\[vdss\]"
}
lappend lines ".control" "set num_threads=1" "op" "print v(vcas) i(vam_bias)" {*}$prints ".endc" ".end"
set log [slice::run $folder msb $lines]
proc m {name} {
    slice::value $::log $name
}
set total 0.0
for {set b 0} {$b < 8} {incr b} {
    set i($b) [m i(vam$b)]
    set vs($b) [m v(s$b)]
    set vg($b) [m v(g$b)]
    set vdss($b) [m @n.xu$b.nsg13_lv_pmos\[vdss\]]
    set mu($b) [expr {$vdd - $vg($b) - $vdss($b)}]
    set mc($b) [expr {$vg($b) - $vs($b) - [m @n.xc$b.nsg13_lv_pmos\[vdss\]]}]
    set total [expr {$total + $i($b)}]
}
set lsb [expr {$total / 255.0}]
puts [format "%-8s vout %.3f V, pairs %s, LSB %.4f nA (of one sub-DAC)" $corner $vout [join $pairs /] [expr {$lsb * 1e9}]]
puts [format "VCAS %.4f V (VDDA - VCAS %.4f V), bias chain at trim word %d: master %.4f uA" [m v(vcas)] \
    [expr {$vdd - [m v(vcas)]}] $word [expr {abs([m i(vam_bias)]) * 1e6}]]
puts [format "%3s %9s %8s %8s %10s %9s %9s" bit I_uA V(S) V(G) carry_LSB unit_mV cas_mV]
set below 0.0
for {set b 0} {$b < 8} {incr b} {
    set carry [expr {$b == 0 ? 0.0 : ($i($b) - $below) / $lsb - 1.0}]
    puts [format "%3d %9.4f %8.4f %8.4f %10.4f %9.1f %9.1f" $b [expr {$i($b) * 1e6}] $vs($b) $vg($b) $carry \
        [expr {1000 * $mu($b)}] [expr {1000 * $mc($b)}]]
    set below [expr {$below + $i($b)}]
}
puts [format "bit 7: unit V_dsat %.4f V, unit V_SD %.4f V" $vdss(7) [expr {$vdd - $vg(7)}]]

# The cascode's output resistance: bit 7's group (128 units and its cascode, VCAS as above) with
# its S held by a source swept from 0.45 to 0.80 V in 5 mV steps, the span of V(S) over the bits
# and corners; printed is how far the group's current moves over the sweep, in % of its largest.
lassign [csmap::cascode 7] w l nf
set lines [list "* bit 7 group current against V(S) at $corner" {*}$models ".temp $temp" ".param vdd=$vdd" \
    ".option reltol=1e-7 abstol=1e-15" "vdda vdda 0 {vdd}" \
    "xmaster vgb vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=16" "imaster vgb 0 $slice::master" \
    {*}[slice::bias_lines $root $word] \
    "xu7 g7 vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=128" \
    "xc7 s7 vcas g7 vdda sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf" "vs7 s7 0 0.6" \
    ".control" "set num_threads=1" "dc vs7 0.45 0.8 0.005" "let i7 = abs(i(vs7))" \
    "let top = vecmax(i7)" "let bottom = vecmin(i7)" "let spread_pct = 100 * (top - bottom) / top" \
    "let g_low = v(g7)\[0\]" "let g_high = v(g7)\[length(v(g7)) - 1\]" "print spread_pct g_low g_high" ".endc" ".end"]
set log [slice::run $folder rout $lines]
puts [format "bit 7 group current over V(S) 0.45 to 0.80 V: moves %.4f %%, V(G) %.4f to %.4f V" \
    [m spread_pct] [m g_low] [m g_high]]

# VCAS against VDDA ripple at 5.25 MHz: the bias chain as above with its whole load, the array's
# schematic (spice/cs_array.spice: its 16 masters on the bench's master current, 1020 units, 32
# cascodes on VCAS), every S net held at 0.6 V; 1 V of AC on VDDA. Printed: |V(VCAS)| and
# |V(G0_7)| against VDDA's, in dB (0 dB: the node follows VDDA).
set lines [list "* VCAS against VDDA ripple at $corner" {*}$models ".include $root/spice/cs_array.spice" \
    ".temp $temp" ".param vdd=$vdd" "vdda vdda 0 {vdd} ac 1" "imaster vgb 0 $slice::master" \
    {*}[slice::bias_lines $root $word] "vs s 0 0.6" \
    "xarray vdda 0 vgb vgb vcas [lrepeat 32 s] cs_array" \
    ".control" "set num_threads=1" "ac lin 1 5.25meg 5.25meg" "let vcas_db = db(v(vcas))" \
    "let g07_db = db(v(xarray.g0_7))" "print vcas_db g07_db" ".endc" ".end"]
set log [slice::run $folder ripple $lines]
puts [format "VDDA ripple at 5.25 MHz: VCAS %.1f dB, G0_7 %.1f dB against VDDA" [m vcas_db] [m g07_db]]
