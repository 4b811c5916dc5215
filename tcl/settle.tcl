# Settling of a step record: time into a band about the final value, and the tail's time constant.

namespace eval settle {}

# Rising times and finite values of equal count, at least 3, with points on both sides of t0
proc settle::check {times values t0} {
    if {[llength $times] != [llength $values]} {
        error "settle: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "settle: a record needs 3 points or more, not [llength $times]"
    }
    set last -1e300
    foreach t $times value $values {
        foreach x [list $t $value] {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "settle: unparsed point '$t' '$value'"
            }
        }
        if {$t <= $last} {
            error "settle: time falls or repeats at $t"
        }
        set last $t
    }
    if {[lindex $times 0] >= $t0 || $last <= $t0} {
        error "settle: the record from [lindex $times 0] to $last does not hold the step at $t0"
    }
}

# First value, and the largest distance from it before t0
proc settle::before {times values t0} {
    check $times $values $t0
    set first [lindex $values 0]
    set worst 0.0
    foreach t $times value $values {
        if {$t >= $t0} {
            break
        }
        set worst [expr {max($worst, abs($value - $first))}]
    }
    return [list $first $worst]
}

# Time from t0 until the values stay within band * |step| of final, the last exit from the band
# interpolated; 0 if they never leave it. A record that ends outside the band fails.
proc settle::time {times values t0 final step band} {
    check $times $values $t0
    if {$step == 0 || $band <= 0} {
        error "settle: step $step and band $band must be non-zero"
    }
    set limit [expr {$band * abs($step)}]
    if {abs([lindex $values end] - $final) > $limit} {
        error "settle: the record ends [format %.4g [expr {100.0 * ([lindex $values end] - $final) / $step}]] % of the step from its final value, outside the band"
    }
    set outside -1
    set index 0
    foreach t $times value $values {
        if {$t >= $t0 && abs($value - $final) > $limit} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    set ta [lindex $times $outside]
    set tb [lindex $times $outside+1]
    set da [expr {abs([lindex $values $outside] - $final)}]
    set db [expr {abs([lindex $values $outside+1] - $final)}]
    set cross [expr {$da == $db ? $tb : $ta + ($tb - $ta) * ($da - $limit) / ($da - $db)}]
    return [expr {min(max($cross, $ta), $tb) - $t0}]
}

# Time constant of the approach: least-squares line through ln((final - value) / step) over the
# points after t0 where that share lies between low and high. Fewer than 5 such points, or a
# share that does not fall with time, fail.
proc settle::tau {times values t0 final step {high 0.3} {low 0.003}} {
    check $times $values $t0
    if {$step == 0} {
        error "settle: a step of 0 has no time constant"
    }
    set xs {}
    set ys {}
    foreach t $times value $values {
        set share [expr {($final - $value) / $step}]
        if {$t > $t0 && $share >= $low && $share <= $high} {
            lappend xs $t
            lappend ys [expr {log($share)}]
        }
    }
    set count [llength $xs]
    if {$count < 5} {
        error "settle: $count points between $low and $high of the step, expected 5 or more"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxx > 0 ? $sxy / $sxx : 0.0}]
    if {$slope >= 0} {
        error "settle: the distance to the final value does not fall with time"
    }
    return [expr {-1.0 / $slope}]
}

# Time from t0 to within band of final, read from the record down to `resolved` of the step and
# extended from there by the time constant fitted over 30 % to `resolved`. The fits from 30 % to
# `split` and from `split` to `resolved` must agree within `agreement`, or the tail has more than
# one pole and the extension fails. Returns a dict: settle tau direct early late.
proc settle::extended {times values t0 final step band resolved {split 0.08} {agreement 0.1}} {
    if {!($band > 0 && $band < $resolved && $resolved < $split && $split < 0.3)} {
        error "settle: expected 0 < band < resolved < split < 0.3, not $band $resolved $split"
    }
    set tau [tau $times $values $t0 $final $step 0.3 $resolved]
    set early [tau $times $values $t0 $final $step 0.3 $split]
    set late [tau $times $values $t0 $final $step $split $resolved]
    if {abs($early / $late - 1.0) > $agreement} {
        error "settle: time constant [format %.4g $early] s from 30 % to [expr {100 * $split}] % of the step, [format %.4g $late] s from there to [expr {100 * $resolved}] %: more than one pole"
    }
    set direct [time $times $values $t0 $final $step $resolved]
    return [dict create settle [expr {$direct + $tau * log($resolved / $band)}] tau $tau direct $direct early $early late $late]
}
