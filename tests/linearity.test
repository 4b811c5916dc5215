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

# two sub-DACs of 3 bits, half a weight each; group 1_2 gives 5 % more into IOUTP
proc known_groups {} {
    set on {}
    set off {}
    foreach p {0 1} {
        foreach b {0 1 2} {
            dict set on ${p}_$b [expr {(1 << $b) / 2.0}]
            dict set off ${p}_$b [expr {(1 << $b) / 2.0}]
        }
    }
    dict set on 1_2 2.1
    return [list $on $off]
}

test groups-known {the transfer of known group currents, IOUTN side taken away} {
    set values [linearity::from_groups {*}[known_groups]]
    list [llength $values] [format %.3f [lindex $values 0]] [format %.3f [lindex $values 3]] \
        [format %.3f [lindex $values 4]] [format %.3f [lindex $values 7]]
} {8 -7.000 -1.000 1.100 7.100}

test groups-dnl {the MSB group's excess shows as DNL at the carry} {
    lassign [linearity::worst [dict get [linearity::transfer [linearity::from_groups {*}[known_groups]]] dnl]] at dnl
    list $at [format %.4f $dnl]
} [list 3 [format %.4f [expr {2.1 / (14.1 / 7) - 1}]]]

test groups-missing {a group with no IOUTN current fails} -body {
    lassign [known_groups] on off
    linearity::from_groups $on [dict remove $off 0_1]
} -returnCodes error -match glob -result {*no current into IOUTN for group 0_1*}

test groups-garbled {a current that is not a number fails} -body {
    lassign [known_groups] on off
    linearity::from_groups [dict replace $on 1_0 nan] $off
} -returnCodes error -match glob -result {*not a finite number*}

test groups-bit-missing {a bit with no group fails} -body {
    linearity::from_groups {0_0 1 0_2 4} {0_0 1 0_2 4}
} -returnCodes error -match glob -result {*no group of bit 1*}

cleanupTests
