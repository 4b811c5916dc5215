# Tests of tcl/linearity.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl linearity.tcl]

# 8 codes, step 3 -> 4 is 1.5 LSB wide and step 5 -> 6 0.6 LSB, with a gain of 2 and an offset
proc known_transfer {} {
    set widths {1 1 1 1.5 1 0.6 1}
    set total [expr {[tcl::mathop::+ {*}$widths]}]
    set scale [expr {7.0 / $total}]
    set values {3.0}
    set y 0.0
    foreach w $widths {
        set y [expr {$y + $w * $scale}]
        lappend values [expr {3.0 + 2.0 * $y}]
    }
    return $values
}

test dnl-known {DNL of a known transfer, end-point LSB} {
    set result [linearity::transfer [known_transfer]]
    lmap d [dict get $result dnl] {format %.4f $d}
} [lmap w {1 1 1 1.5 1 0.6 1} {format %.4f [expr {$w * 7.0 / 7.1 - 1.0}]}]

test inl-known {INL of a known transfer, end points at zero} {
    set inl [dict get [linearity::transfer [known_transfer]] inl]
    list [format %.4f [lindex $inl 0]] [format %.4f [lindex $inl end]] [format %.4f [lindex $inl 4]]
} [list 0.0000 0.0000 [format %.4f [expr {4.5 * 7.0 / 7.1 - 4.0}]]]

test worst-order-a {the larger magnitude is picked, larger first} {
    linearity::worst {0.1 -0.4 0.3}
} {1 -0.4}

test worst-order-b {the larger magnitude is picked, larger last} {
    linearity::worst {0.1 0.3 -0.4}
} {2 -0.4}

test falling-transfer {a falling transfer still has unit steps} {
    lmap d [dict get [linearity::transfer {3 2 1 0}] dnl] {format %.3f $d}
} {0.000 0.000 0.000}

test flat-transfer {a transfer that does not move fails} -body {
    linearity::transfer {1 1 1}
} -returnCodes error -match glob -result {*does not move*}

test garbled-transfer {a value that is not a number fails} -body {
    linearity::transfer {0 1 x 3}
} -returnCodes error -match glob -result {*not a finite number*}

test short-transfer {two codes are not a transfer} -body {
    linearity::transfer {0 1}
} -returnCodes error -match glob -result {*at least three*}

cleanupTests
