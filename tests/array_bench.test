# Tests of the measurement code of benches/array.tcl: the transfer from group currents and the
# capacitance from an AC current.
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

cleanupTests
