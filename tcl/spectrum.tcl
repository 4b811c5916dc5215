# Spectrum, power, drift and sample errors of a whole-macro record.

namespace eval spectrum {
    variable termination 1000.0
}

# Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.
# Every row must hold as many finite numbers as the header has names.
proc spectrum::read_columns {path} {
    if {![file exists $path]} {
        error "no simulator output: $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path holds no record"
    }
    set names [lindex $lines 0]
    if {[string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set width [llength $names]
    array set columns {}
    for {set index 0} {$index < $width} {incr index} {
        set columns($index) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path line $number: [llength $line] fields, expected $width"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $number: '$value' is not a finite number"
            }
            lappend columns($index) $value
            incr index
        }
    }
    set result {}
    set index 0
    foreach name $names {
        dict set result [string tolower $name] $columns($index)
        incr index
    }
    return $result
}

proc spectrum::column {record name} {
    set key [string tolower $name]
    if {![dict exists $record $key]} {
        error "the record has no vector $name (it has [join [dict keys $record] {, }])"
    }
    return [dict get $record $key]
}

# Value of a piecewise-linear trace at time t; times must rise.
proc spectrum::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    if {$t1 == $t0} {
        return $y0
    }
    return [expr {$y0 + ([lindex $values $high] - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# count points from start, spaced evenly over one window (the end point is not taken)
proc spectrum::resample {times values start stop count} {
    set step [expr {($stop - $start) / double($count)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [value_at $times $values [expr {$start + $i * $step}]]
    }
    return $result
}

# Amplitude of DFT bin k of a uniform record, rectangular window (a sine of peak A gives A)
proc spectrum::bin {samples k} {
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set w [expr {2.0 * acos(-1) * $k / $count}]
    set i 0
    foreach y $samples {
        set re [expr {$re + $y * cos($w * $i)}]
        set im [expr {$im - $y * sin($w * $i)}]
        incr i
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

proc spectrum::dbc {amplitude carrier} {
    if {$carrier <= 0} {
        error "the carrier is absent"
    }
    if {$amplitude <= 0} {
        return -400.0
    }
    return [expr {20.0 * log10($amplitude / $carrier)}]
}

# Largest bin of first..last other than the carrier: {bin amplitude}
proc spectrum::largest_spur {samples first last carrier_bin} {
    set best_bin -1
    set best -1.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k == $carrier_bin} continue
        set a [bin $samples $k]
        if {$a > $best} {
            set best $a
            set best_bin $k
        }
    }
    return [list $best_bin $best]
}

# Time-weighted mean of a trace between two times
proc spectrum::mean {times values start stop} {
    set total 0.0
    set last_t $start
    set last_y [value_at $times $values $start]
    set i 0
    foreach t $times {
        if {$t > $start && $t < $stop} {
            set y [lindex $values $i]
            set total [expr {$total + 0.5 * ($y + $last_y) * ($t - $last_t)}]
            set last_t $t
            set last_y $y
        }
        incr i
    }
    set y [value_at $times $values $stop]
    set total [expr {$total + 0.5 * ($y + $last_y) * ($stop - $last_t)}]
    return [expr {$total / ($stop - $start)}]
}

# The staircase of the four sub-DACs just before each capture: before sub-DAC p captures code n,
# sub-DACs below p hold code n and the others code n - 1. Result: codes in quarter steps, 0..255.
proc spectrum::staircase {record first count} {
    set steps {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set now [lindex $record $n]
        set before [lindex $record [expr {$n - 1}]]
        if {$now eq "" || $before eq ""} {
            error "the code record is too short for sample $n"
        }
        for {set p 0} {$p < 4} {incr p} {
            lappend steps [expr {($p * $now + (4 - $p) * $before) / 4.0}]
        }
    }
    return $steps
}

# Instants whose differential output is more than one LSB off full_scale * (2 s / 255 - 1),
# with one free offset (the mean difference) and the gain fixed by the measured full scale.
proc spectrum::sample_errors {measured steps full_scale} {
    if {[llength $measured] != [llength $steps] || [llength $steps] == 0} {
        error "sample errors need one measured value a step"
    }
    if {$full_scale <= 0} {
        error "full scale $full_scale is not positive"
    }
    set lsb [expr {2.0 * $full_scale / 255.0}]
    set residual {}
    set total 0.0
    foreach y $measured s $steps {
        set r [expr {$y - $full_scale * (2.0 * $s / 255.0 - 1.0)}]
        lappend residual $r
        set total [expr {$total + $r}]
    }
    set offset [expr {$total / [llength $residual]}]
    set errors 0
    set worst 0.0
    foreach r $residual {
        set off [expr {abs($r - $offset) / $lsb}]
        if {$off > 1.0} {
            incr errors
        }
        if {$off > $worst} {
            set worst $off
        }
    }
    return [list $errors $worst]
}

# Figures of one record. args: -record (codes), -first, -length, -window {start stop},
# -capture (proc giving the capture edge time of n p), -vdd, -carrier, -image, -inband,
# -ripple {spur low high} or {}, -points.
proc spectrum::analyse {data args} {
    set options [dict merge {-points 4096 -ripple {} -settle 0.5e-9} $args]
    dict with options {}
    set times [column $data time]
    set p [column $data v(ioutp)]
    set n [column $data v(ioutn)]
    lassign ${-window} start stop

    set diff {}
    set sum {}
    foreach vp $p vn $n {
        lappend diff [expr {($vp - $vn) / $spectrum::termination}]
        lappend sum [expr {($vp + $vn) / $spectrum::termination}]
    }
    set uniform [resample $times $diff $start $stop ${-points}]
    set carrier [bin $uniform ${-carrier}]
    set figures [dict create]
    dict set figures carrier_ua [expr {$carrier * 1e6}]
    dict set figures image_dbc [dbc [bin $uniform ${-image}] $carrier]
    lassign [largest_spur $uniform [lindex ${-inband} 0] [lindex ${-inband} 1] ${-carrier}] spur_bin spur
    dict set figures sfdr_dbc [expr {-[dbc $spur $carrier]}]
    dict set figures sfdr_bin $spur_bin
    if {[llength ${-ripple}] == 3} {
        lassign ${-ripple} spur_bin low_bin high_bin
        dict set figures spur_dbc [dbc [bin $uniform $spur_bin] $carrier]
        dict set figures sideband_low_dbc [dbc [bin $uniform $low_bin] $carrier]
        dict set figures sideband_high_dbc [dbc [bin $uniform $high_bin] $carrier]
    }

    # supplies: sources deliver current into the macro, so ngspice reads it negative
    set ia [column $data i(vdda)]
    set id [column $data i(vddd)]
    set power [expr {-${-vdd} * ([mean $times $ia $start $stop] + [mean $times $id $start $stop])}]
    dict set figures power_uw [expr {$power * 1e6}]

    set half [expr {0.5 * ($start + $stop)}]
    set first_half [mean $times $sum $start $half]
    set second_half [mean $times $sum $half $stop]
    set full_scale [mean $times $sum $start $stop]
    dict set figures full_scale_ua [expr {$full_scale * 1e6}]
    dict set figures drift_pct [expr {100.0 * abs($second_half - $first_half) / $full_scale}]

    set measured {}
    for {set s ${-first}} {$s < ${-first} + ${-length}} {incr s} {
        for {set phase 0} {$phase < 4} {incr phase} {
            lappend measured [value_at $times $diff [expr {[{*}${-capture} $s $phase] - ${-settle}}]]
        }
    }
    lassign [sample_errors $measured [staircase ${-record} ${-first} ${-length}] $full_scale] errors worst
    dict set figures sample_errors $errors
    dict set figures worst_sample_lsb $worst
    return $figures
}

# The code changes {before now} of samples first..first+count-1, for a record read at one instant
# a quarter-sample capture and one more: `have` instants, named `what` in the message
proc spectrum::code_changes {record first count have what} {
    if {$have != 4 * $count + 1} {
        error "$what need [expr {4 * $count + 1}] instants, got $have"
    }
    set changes {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set before [lindex $record [expr {$n - 1}]]
        set now [lindex $record $n]
        if {$now eq "" || $before eq ""} {
            error "the code record is too short for sample $n"
        }
        lappend changes [list $before $now]
    }
    return $changes
}

# Quarter steps of single cells. measured holds the differential output just before each capture
# of samples first..first+count (four a sample, one more sample at the end); a step is the change
# across one capture. A capture that moves sub-DAC p from code a to code b should step by
# (b - a) units of 2 full_scale / 1020; a step more than `tolerance` of that off counts, and so
# does any step where none is due that is larger than `tolerance` of one unit.
proc spectrum::step_errors {measured record first count full_scale {tolerance 0.25}} {
    set changes [code_changes $record $first $count [llength $measured] "step errors"]
    set unit [expr {2.0 * $full_scale / 1020.0}]
    set errors 0
    set worst 0.0
    set index 0
    foreach change $changes {
        lassign $change before now
        for {set p 0} {$p < 4} {incr p} {
            set step [expr {[lindex $measured [expr {$index + 1}]] - [lindex $measured $index]}]
            set expected [expr {($now - $before) * $unit}]
            set scale [expr {$expected == 0 ? $unit : abs($expected)}]
            set off [expr {abs($step - $expected) / $scale}]
            if {$off > $tolerance} {
                incr errors
            }
            set worst [expr {max($worst, $off)}]
            incr index
        }
    }
    return [list $errors $worst]
}

# Switch pairs that a capture turns on and off when a sub-DAC goes from code `before` to code
# `now`; pairs: the sw_pair segments of each bit's cell, bit 0 first (bench::pairs)
proc spectrum::toggled {before now pairs} {
    if {[llength $pairs] != 8} {
        error "pairs needs a count for each of the 8 bits, got '$pairs'"
    }
    set on 0
    set off 0
    for {set b 0} {$b < 8} {incr b} {
        set was [expr {($before >> $b) & 1}]
        set is [expr {($now >> $b) & 1}]
        if {$is && !$was} {
            incr on [lindex $pairs $b]
        } elseif {$was && !$is} {
            incr off [lindex $pairs $b]
        }
    }
    return [list $on $off]
}

# Glitch area of every quarter step. instants: the times just before each capture (the capture
# at instant + settle) and one more; a step runs from one instant to the next. Its area is the
# integral of the differential current minus the ideal step, which holds the level read at the
# first instant until `edge` after the capture and the level read at the next instant after it.
# Result: one row a step, {n_on n_off dy area} in switch pairs, amperes and coulombs.
proc spectrum::glitch_steps {times diff instants record first count settle edge pairs} {
    set changes [code_changes $record $first $count [llength $instants] "glitch steps"]
    set rows {}
    set index 0
    foreach change $changes {
        lassign $change before now
        lassign [toggled $before $now $pairs] on off
        for {set p 0} {$p < 4} {incr p} {
            set t0 [lindex $instants $index]
            set t1 [lindex $instants [expr {$index + 1}]]
            set step_at [expr {$t0 + $settle + $edge}]
            if {$step_at <= $t0 || $step_at >= $t1} {
                error "the ideal step at [format %.4g $step_at] s lies outside its window"
            }
            set y0 [value_at $times $diff $t0]
            set y1 [value_at $times $diff $t1]
            set area [expr {[mean $times $diff $t0 $t1] * ($t1 - $t0) - $y0 * ($step_at - $t0) - $y1 * ($t1 - $step_at)}]
            # only sub-DAC p moves at this capture
            lappend rows [list $on $off [expr {$y1 - $y0}] $area]
            incr index
        }
    }
    return $rows
}

# Least-squares fit of area = q_on n_on + q_off n_off + tau dy over the steps. tau takes the part
# of the area that follows the step's size, a delay of the whole output against the ideal edge
# (linear, and large for the big bits: 0.1 ns of 25 uA is 2.5 fC); q_on and q_off take the charge
# a switch pair turning on or off adds whatever its bit's weight. Result: {q_on q_off tau}.
proc spectrum::glitch_fit {rows} {
    set a [lrepeat 3 [lrepeat 3 0.0]]
    set r [lrepeat 3 0.0]
    set scale {1.0 1.0 1e6}
    foreach row $rows {
        lassign $row on off dy area
        # dy in uA keeps the three columns alike in size
        set x [list $on $off [expr {$dy * 1e6}]]
        for {set i 0} {$i < 3} {incr i} {
            lset r $i [expr {[lindex $r $i] + [lindex $x $i] * $area}]
            for {set j 0} {$j < 3} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }
    set d [det3 $a]
    set size [expr {[lindex $a 0 0] * [lindex $a 1 1] * [lindex $a 2 2]}]
    if {$size <= 0 || abs($d) < 1e-6 * $size} {
        error "the glitch fit needs steps that turn cells on, steps that turn cells off and steps of several sizes"
    }
    set result {}
    for {set c 0} {$c < 3} {incr c} {
        set m $a
        for {set i 0} {$i < 3} {incr i} {
            lset m $i $c [lindex $r $i]
        }
        lappend result [expr {[det3 $m] / $d * [lindex $scale $c]}]
    }
    return $result
}

proc spectrum::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h k
    return [expr {$a * ($e * $k - $f * $h) - $b * ($d * $k - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Glitch figures of a record: glitch_on_fc and glitch_off_fc (signed charge a toggled pair adds to
# IOUTP - IOUTN), glitch_fc (the larger magnitude), glitch_delay_ns (the output step's delay after
# the capture) and glitch_cell_max_fc (the largest charge of a step that toggles one pair alone,
# with the fitted delay taken out)
proc spectrum::glitch {rows edge} {
    lassign [glitch_fit $rows] q_on q_off tau
    set worst 0.0
    foreach row $rows {
        lassign $row on off dy area
        if {$on + $off == 1} {
            set worst [expr {max($worst, abs($area - $tau * $dy))}]
        }
    }
    return [dict create glitch_on_fc [expr {$q_on * 1e15}] glitch_off_fc [expr {$q_off * 1e15}] \
        glitch_fc [expr {max(abs($q_on), abs($q_off)) * 1e15}] glitch_delay_ns [expr {($edge - $tau) * 1e9}] \
        glitch_cell_max_fc [expr {$worst * 1e15}]]
}

# Figures of a record of single-cell steps: step_errors, worst_step, full_scale_ua and the glitch
# figures, against an ideal step `-edge` after each capture
proc spectrum::analyse_steps {data args} {
    set options [dict merge {-settle 0.5e-9 -edge 0.8e-9} $args]
    if {![dict exists $options -pairs]} {
        error "analyse_steps needs -pairs, the sw_pair segments of each bit's cell"
    }
    dict with options {}
    set times [column $data time]
    set p [column $data v(ioutp)]
    set n [column $data v(ioutn)]
    set diff {}
    set sum {}
    foreach vp $p vn $n {
        lappend diff [expr {($vp - $vn) / $spectrum::termination}]
        lappend sum [expr {($vp + $vn) / $spectrum::termination}]
    }
    set instants {}
    for {set s ${-first}} {$s < ${-first} + ${-length}} {incr s} {
        for {set phase 0} {$phase < 4} {incr phase} {
            lappend instants [expr {[{*}${-capture} $s $phase] - ${-settle}}]
        }
    }
    lappend instants [expr {[{*}${-capture} [expr {${-first} + ${-length}}] 0] - ${-settle}}]
    set measured [lmap t $instants {value_at $times $diff $t}]
    set full_scale [mean $times $sum [lindex $instants 0] [lindex $instants end]]
    lassign [step_errors $measured ${-record} ${-first} ${-length} $full_scale] errors worst
    set rows [glitch_steps $times $diff $instants ${-record} ${-first} ${-length} ${-settle} ${-edge} ${-pairs}]
    return [dict merge [dict create step_errors $errors worst_step $worst full_scale_ua [expr {$full_scale * 1e6}]] \
        [glitch $rows ${-edge}]]
}
