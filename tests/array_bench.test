# Tests of the measurement code of benches/array.tcl: the transfer from group currents, the
# capacitance from an AC current, the S nets' spread, and what the bench reads from the extracted
# netlist (the cascodes' device count, the copy with the group nodes as ports).
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nonexistent }
source [file join $root benches array.tcl]

# every group carries its ideal current 2^b units of 1 nA, into either output
proc ideal {{scale 1.0}} {
    set d [dict create]
    foreach g $csbench::groups {
        dict set d $g [expr {$scale * (1 << [lindex [split $g _] 1]) * 1e-9}]
    }
    return $d
}

test transfer-ideal {ideal groups give a straight line from -1020 nA to +1020 nA} {
    set t [csbench::transfer [ideal] [ideal]]
    list [llength $t] [format %.3f [expr {[lindex $t 0] * 1e9}]] [format %.3f [expr {[lindex $t 1] * 1e9}]] \
        [format %.3f [expr {[lindex $t 255] * 1e9}]]
} {256 -1020.000 -1012.000 1020.000}

test transfer-known-dnl {a bit-7 group of sub-DAC 2 at +2 %: DNL at the major carry} {
    set on [ideal]
    dict set on 2_7 [expr {[dict get $on 2_7] * 1.02}]
    set off [ideal]
    dict set off 2_7 [expr {[dict get $off 2_7] * 1.02}]
    set shape [linearity::transfer [csbench::transfer $on $off]]
    # step 127 -> 128: 8 nA + 2 x 2.56 nA; LSB (2040 + 5.12) / 255 nA: 13.12 / 8.020078 - 1 = 0.635894
    list [format %.5f [lindex [dict get $shape dnl] 127]] [format %.5f [lindex [dict get $shape dnl] 126]]
} {0.63589 -0.00250}

test transfer-sides {a group's IOUTP and IOUTN currents land on their own codes} {
    set on [ideal]
    set off [ideal]
    dict set on 0_0 2e-9
    set t [csbench::transfer $on $off]
    # code 0 to 1: 0_0 goes from -1 nA (IOUTN side) to +2 nA (IOUTP side), the three other
    # bit-0 groups from -1 to +1 nA
    list [format %.3f [expr {([lindex $t 1] - [lindex $t 0]) * 1e9}]]
} {9.000}

test transfer-missing {a missing group fails} -body {
    set on [ideal]
    dict unset on 3_5
    csbench::transfer $on [ideal]
} -returnCodes error -result {no current for group 3_5}

test transfer-garbled {a garbled current fails} -body {
    set on [ideal]
    dict set on 1_2 nan
    csbench::transfer $on [ideal]
} -returnCodes error -result {group 1_2 current 'nan' is not a finite number}

test cap-known {1 pF at 1 MHz draws 6.2832 uA, either sign} {
    list [format %.4f [expr {[csbench::cap 6.283185e-6 1e6] * 1e12}]] [format %.4f [expr {[csbench::cap -1.2566370e-5 2e6] * 1e12}]]
} {1.0000 1.0000}

test cap-garbled {a missing reading or frequency fails} -body {
    csbench::cap {} 1e6
} -returnCodes error -match glob -result {capacitance needs a number*}

# every S net 1 fF but the given ones: dict p_b -> F
proc caps {args} {
    set d [dict create]
    foreach g $csbench::groups { dict set d $g 1e-15 }
    foreach {g c} $args { dict set d $g $c }
    return $d
}

test spread-known {the worst spread among a bit's four S nets, (max - min) / min, and its bit} {
    # bit 5: 1.03 against 1 fF, 3 %; bit 3: 1 against 0.98 fF, 2.0408 %
    lassign [csbench::spread [caps 2_5 1.03e-15 0_3 0.98e-15]] pct bit
    list [format %.4f $pct] $bit
} {3.0000 5}

test spread-order {the larger of two unequal spreads wins in either order of the bits} {
    lassign [csbench::spread [caps 1_0 1.05e-15 3_7 1.02e-15]] p1 b1
    lassign [csbench::spread [caps 1_0 1.02e-15 3_7 1.05e-15]] p2 b2
    list [format %.2f $p1] $b1 [format %.2f $p2] $b2
} {5.00 0 5.00 7}

test spread-low-side {one net below its three counterparts counts against the lowest} {
    lassign [csbench::spread [caps 0_6 0.95e-15]] pct bit
    list [format %.4f $pct] $bit
} {5.2632 6}

test spread-missing {a missing S net fails} -body {
    set d [caps]
    dict unset d 2_4
    csbench::spread $d
} -returnCodes error -result {no capacitance for S2_4}

test spread-garbled {a garbled or zero capacitance fails} -body {
    csbench::spread [caps 3_1 nan]
} -returnCodes error -result {S3_1 capacitance 'nan' is not a number above 0}

test spread-zero {a zero capacitance fails} -body {
    csbench::spread [caps 0_0 0]
} -returnCodes error -result {S0_0 capacitance '0' is not a number above 0}

# A short netlist as Magic and signoff write it: another subcircuit first, then cs_array with two
# fingers of one cascode, one cascode alone, a unit, a dummy and a capacitor, a port line continued
proc netlist_text {} {
    set lines [list "* test netlist" ".subckt other A B" "X9 A VCAS B B sg13_lv_pmos w=1u l=1u" ".ends" \
        ".subckt cs_array VDDA VSSA VM VGB VCAS" "+ S0_0 S0_1"]
    lappend lines "X1 S0_7 VCAS g0_7 VDDA sg13_lv_pmos w=4.8u l=0.5u" "X2 g0_7 vcas S0_7 VDDA sg13_lv_pmos w=4.8u l=0.5u" \
        "X3 S1_0 VCAS g1_0 VDDA sg13_lv_pmos w=0.3u l=0.5u" "X4 g1_0 VGB VDDA VDDA sg13_lv_pmos w=0.5u l=10u" \
        "X5 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.5u l=10u" "C1 VCAS VSSA 1f"
    foreach g $csbench::groups { lappend lines "C$g g$g VSSA 1f" }
    lappend lines ".ends" ".end"
    return [join $lines \n]
}

test devices-known {the devices of cs_array with their gate on VCAS, either case, other subcircuits left out} {
    csbench::cascode_devices [netlist_text]
} 3

test devices-none {a cs_array with no device on VCAS fails} -body {
    csbench::cascode_devices [string map {VCAS VX vcas vx} [netlist_text]]
} -returnCodes error -result {the netlist's cs_array holds no device with its gate on VCAS}

test devices-missing {a netlist without cs_array fails} -body {
    csbench::cascode_devices [string map {"subckt cs_array " "subckt cs_other "} [netlist_text]]
} -returnCodes error -result {the netlist holds no subcircuit cs_array}

test probe-known {the copy is cs_array_g with the 32 group nodes appended to its ports, continuation joined} {
    set text [csbench::probe_subckt [netlist_text]]
    set head [lindex [split $text \n] 0]
    list [lrange $head 0 9] [llength $head] [lindex $head end] [lindex [split $text \n] end] \
        [regexp -nocase {other} $text]
} {{.subckt cs_array_g VDDA VSSA VM VGB VCAS S0_0 S0_1 G0_0} 41 G3_7 .ends 0}

test probe-missing-node {a cs_array without a group node fails} -body {
    csbench::probe_subckt [string map {"Cg2_5 " "Cx " " g2_5 " " x2_5 "} [netlist_text]]
} -returnCodes error -result {the netlist's cs_array has no group node G2_5}

test probe-no-ends {a cs_array without .ends fails} -body {
    csbench::probe_subckt [join [lrange [split [netlist_text] \n] 0 end-2] \n]
} -returnCodes error -result {the netlist's cs_array has no .ends}

cleanupTests
