# Stand-in records for the spectrum tests, written as the macro's outputs would be.

source [file join [file dirname [file normalize [info script]]] .. .. benches codes.tcl]

namespace eval records {
    variable full_scale 100e-6
}

# Output of four sub-DACs holding the given codes (quarter weights), in amperes. gain scales the
# differential swing about mid-scale while IOUTP + IOUTN stays at full scale.
proc records::outputs {codes {gain 1.0}} {
    variable full_scale
    set s [expr {([lindex $codes 0] + [lindex $codes 1] + [lindex $codes 2] + [lindex $codes 3]) / 4.0}]
    set p [expr {$full_scale * (0.5 + $gain * ($s / 255.0 - 0.5))}]
    set n [expr {$full_scale - $p}]
    return [list $p $n]
}

# A record as read from wrdata: time, v(ioutp), v(ioutn), i(vdda), i(vddd). Each sub-DAC takes its
# code at its own capture edge. mode: ideal, inverted, half, stopped, stuck (sub-DAC 2 never moves),
# deadbit (bit 0 of every cell stuck at 0), swapped (sub-DAC 0 has the S nets of bits 0 and 1
# exchanged). stop: end of the record (default: the sine record's).
proc records::taken {code p mode} {
    switch $mode {
        deadbit {
            return [expr {$code & 0xfe}]
        }
        swapped {
            if {$p == 0} {
                return [expr {($code & 0xfc) | (($code & 1) << 1) | (($code >> 1) & 1)}]
            }
        }
    }
    return $code
}

proc records::macro {record mode {stop {}}} {
    set held [lrepeat 4 [lindex $record 0]]
    set columns [dict create time {} v(ioutp) {} v(ioutn) {} i(vdda) {} i(vddd) {}]
    if {$stop eq ""} {
        set stop [codes::stop_time]
    }
    set events {}
    for {set n 0} {$n < [llength $record]} {incr n} {
        for {set p 0} {$p < 4} {incr p} {
            set t [codes::clock_edge [codes::capture_edge $n $p]]
            if {$t < $stop} {
                lappend events [list $t $n $p]
            }
        }
    }
    set points [list [list 0.0 $held]]
    foreach event $events {
        lassign $event t n p
        lappend points [list [expr {$t + 0.2e-9}] $held]
        if {$mode ne "stopped" && !($mode eq "stuck" && $p == 2)} {
            lset held $p [taken [lindex $record $n] $p $mode]
        }
        lappend points [list [expr {$t + 0.3e-9}] $held]
    }
    lappend points [list $stop $held]
    set gain [expr {$mode eq "half" ? 0.5 : 1.0}]
    foreach point $points {
        lassign $point t codes
        lassign [outputs $codes $gain] p n
        if {$mode eq "inverted"} {
            lassign [list $n $p] p n
        }
        dict lappend columns time $t
        dict lappend columns v(ioutp) [expr {$p * 1000.0}]
        dict lappend columns v(ioutn) [expr {$n * 1000.0}]
        dict lappend columns i(vdda) -110e-6
        dict lappend columns i(vddd) -50e-6
    }
    return $columns
}

# A uniform record of sines: {bin amplitude phase} each
proc records::tones {count tones} {
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set y 0.0
        foreach tone $tones {
            lassign $tone k a phase
            set y [expr {$y + $a * sin(2.0 * acos(-1) * $k * $i / $count + $phase)}]
        }
        lappend samples $y
    }
    return $samples
}

proc records::write {path columns} {
    set out [open $path w]
    puts $out [join [dict keys $columns] { }]
    set names [dict keys $columns]
    set length [llength [dict get $columns [lindex $names 0]]]
    for {set i 0} {$i < $length} {incr i} {
        puts $out [join [lmap name $names {lindex [dict get $columns $name] $i}] { }]
    }
    close $out
}
