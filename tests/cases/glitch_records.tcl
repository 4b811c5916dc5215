# Stand-in records of single-cell steps with a known glitch charge, written as the macro's
# outputs would be. Each sub-DAC takes its code 0.2 to 0.3 ns after its capture edge; a switch
# pair turning on adds q_on (coulombs) to IOUTP - IOUTN, a pair turning off q_off, each as a triangle
# from 0.3 to 1.3 ns after the edge. The ideal step of the measurement sits 0.8 ns after the
# edge, so the record's own step reads as a delay of 0.25 ns. pairs: the switch pairs of each
# bit's cell, bit 0 first.

source [file join [file dirname [file normalize [info script]]] records.tcl]

proc records::glitched {record q_on q_off pairs {stop {}}} {
    if {$stop eq ""} {
        set stop [codes::stop_time [expr {[llength $record] + 1}]]
    }
    set held [lrepeat 4 [lindex $record 0]]
    set points [list [list 0.0 $held 0.0]]
    for {set n 0} {$n < [llength $record]} {incr n} {
        for {set p 0} {$p < 4} {incr p} {
            set t [codes::clock_edge [codes::capture_edge $n $p]]
            if {$t + 1.3e-9 >= $stop} continue
            set before [lindex $held $p]
            set now [lindex $record $n]
            set on 0
            set off 0
            for {set b 0} {$b < 8} {incr b} {
                set was [expr {($before >> $b) & 1}]
                set is [expr {($now >> $b) & 1}]
                incr on [expr {($is && !$was) * [lindex $pairs $b]}]
                incr off [expr {($was && !$is) * [lindex $pairs $b]}]
            }
            # triangle of 1 ns base: peak current = 2 q / 1 ns
            set peak [expr {2.0 * ($on * $q_on + $off * $q_off) / 1e-9}]
            lappend points [list [expr {$t + 0.2e-9}] $held 0.0]
            lset held $p $now
            lappend points [list [expr {$t + 0.3e-9}] $held 0.0] [list [expr {$t + 0.8e-9}] $held $peak] \
                [list [expr {$t + 1.3e-9}] $held 0.0]
        }
    }
    lappend points [list $stop $held 0.0]
    set columns [dict create time {} v(ioutp) {} v(ioutn) {} i(vdda) {} i(vddd) {}]
    foreach point $points {
        lassign $point t codes extra
        lassign [outputs $codes] p n
        dict lappend columns time $t
        dict lappend columns v(ioutp) [expr {($p + $extra) * 1000.0}]
        dict lappend columns v(ioutn) [expr {$n * 1000.0}]
        dict lappend columns i(vdda) -110e-6
        dict lappend columns i(vddd) -50e-6
    }
    return $columns
}
