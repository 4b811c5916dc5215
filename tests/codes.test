# Tests of benches/codes.tcl: the records' breakpoint-free sources against the 100 ps PWL reference
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches codes.tcl]

# ngspice's B sources clip exp's argument at 227.9559242
proc tcl::mathfunc::spice_exp {x} {
    expr {exp(min($x, 227.9559242))}
}

# value of a B source line at a time, VDD = 1.2 V, as ngspice evaluates it (its ln is Tcl's log)
proc value {line t} {
    if {![regexp {^b\S+ \S+ 0 v=(.*)$} $line -> body]} {
        error "not a B source: $line"
    }
    expr [string map [list \{vdd\} 1.2 time [format %.12e $t] ln( log( exp( spice_exp(] $body]
}

# value of the reference PWL at a time
proc pwl_value {line t} {
    regexp {pwl\((.*)\)} $line -> points
    set points [string map {\{vdd\} 1.2} $points]
    set t0 0.0
    set v0 [lindex $points 1]
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test no-breakpoints {the smooth sources are B sources of time, no PWL corner} {
    set lines [split [codes::sources [codes::bits_record] [codes::stop_time 20] smooth] \n]
    list [llength $lines] [llength [lsearch -all -regexp $lines {^b}]] [llength [lsearch -all -regexp $lines {pwl}]]
} {10 10 0}

test clock-mid {CLK96 crosses VDD/2 at each reference edge, rising then falling half a cycle later} {
    set clock [codes::smooth_clock]
    set worst 0.0
    foreach k {0 1 100 270} {
        set rise [codes::clock_edge $k]
        set fall [expr {$rise + 0.5 * $codes::t96}]
        set worst [expr {max($worst, abs([value $clock $rise] - 0.6), abs([value $clock $fall] - 0.6))}]
        lappend signs [expr {[value $clock [expr {$rise + 10e-12}]] > 0.6}] [expr {[value $clock [expr {$fall + 10e-12}]] < 0.6}]
    }
    list [expr {$worst < 1e-6}] [lsort -unique $signs]
} {1 1}

test clock-shape {CLK96 follows the 100 ps PWL within 1 % of VDD over the edge, rails elsewhere} {
    set stop [codes::stop_time]
    set clock [codes::smooth_clock]
    set reference [codes::reference_clock $stop]
    set worst 0.0
    foreach k {0 3 200} {
        for {set i -100} {$i <= 100} {incr i} {
            set t [expr {[codes::clock_edge $k] + $i * 1e-12}]
            set worst [expr {max($worst, abs([value $clock $t] - [pwl_value $reference $t]))}]
            set t [expr {$t + 0.5 * $codes::t96}]
            set worst [expr {max($worst, abs([value $clock $t] - [pwl_value $reference $t]))}]
        }
    }
    # the high and low halves, through the record
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 0.37e-9}]} {
        set worst [expr {max($worst, abs([value $clock $t] - [pwl_value $reference $t]))}]
    }
    expr {$worst < 0.01 * 1.2}
} 1

test bits-follow-reference {every bit's source matches the reference PWL at and between launches} {
    set record [codes::sine_record 67]
    set bits [split [codes::bit_sources $record vdd] \n]
    set reference [split [codes::reference_bits $record vdd] \n]
    set worst 0.0
    foreach line $bits ref $reference {
        foreach n {1 2 17 40 66} {
            foreach dt {-2e-9 -50e-12 -20e-12 0 20e-12 50e-12 2e-9} {
                set t [expr {[codes::launch $n] + $dt}]
                set worst [expr {max($worst, abs([value $line $t] - [pwl_value $ref $t]))}]
            }
        }
        for {set t 0.0} {$t < 2.8e-6} {set t [expr {$t + 1.13e-9}]} {
            set worst [expr {max($worst, abs([value $line $t] - [pwl_value $ref $t]))}]
        }
    }
    expr {$worst < 0.01 * 1.2}
} 1

test reset-release {RST_N is low at t = 0 and high from a cycle after its release} {
    set reset [codes::smooth_reset]
    set release [codes::clock_edge $codes::release_edge]
    list [expr {[value $reset 0] < 1e-9}] [near [value $reset $release] 0.6 1e-6] [expr {abs([value $reset 3e-6] - 1.2) < 1e-9}]
} {1 1 1}

test clock-source {the clock and reset sources are the records' (the model bench's clk_gen run)} {
    set stop [codes::stop_time]
    list [expr {[codes::clock_source $stop] eq [codes::reference_clock $stop]}] [expr {[codes::reset_source] eq [codes::reference_reset]}]
} {1 1}

test reference-kind {codes::sources reference is the plain PWL of 100 ps edges} {
    set lines [split [codes::sources {0 255 0} [codes::stop_time 3] reference] \n]
    list [llength [lsearch -all -regexp $lines {^v\S+ \S+ 0 pwl\(}]] [catch {codes::sources {0} 1e-6 other}]
} {10 1}

test committed-includes {the committed includes are what the generator writes} {
    set stale {}
    foreach {name record stop} [list sine [codes::sine_record [expr {$codes::record_first + $codes::record_length + 1}]] [codes::stop_time] \
            sine_2mhz [codes::sine_2mhz_record 63] [codes::stop_time 62] \
            bits [codes::bits_record] [codes::stop_time [expr {[llength [codes::bits_record]] + 1}]]] {
        set in [open [file join $root benches codes_$name.inc]]
        set text [read $in]
        close $in
        if {[string first [codes::sources $record $stop $codes::record_kind] $text] < 0} {
            lappend stale $name
        }
    }
    set stale
} {}

cleanupTests
