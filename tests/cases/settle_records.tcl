# Stand-in step records for the settling tests, as the trim_settle bench reads them.

namespace eval steps {}

# A first-order step from initial to final at t0 with time constant tau, one point every dt up
# to stop; floor: where the record stops short of final, as a share of the step (0 for none).
# Returns {times values}.
proc steps::exponential {initial final t0 tau stop dt {floor 0.0}} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $dt))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        set share [expr {$t <= $t0 ? 1.0 : exp(-($t - $t0) / $tau)}]
        set share [expr {max($share, $floor)}]
        lappend times $t
        lappend values [expr {$final - ($final - $initial) * $share}]
    }
    return [list $times $values]
}

# The same with a second, slower pole carrying weight of the step
proc steps::two_poles {initial final t0 tau slow weight stop dt} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $dt))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        set share [expr {$t <= $t0 ? 1.0 : (1.0 - $weight) * exp(-($t - $t0) / $tau) + $weight * exp(-($t - $t0) / $slow)}]
        lappend times $t
        lappend values [expr {$final - ($final - $initial) * $share}]
    }
    return [list $times $values]
}
