# Stimulus bench: the breakpoint-free sources (codes::sources smooth) against the plain 100 ps PWL
# that the whole-macro records take (codes::sources reference), each through the records' kit buffers
# (the x*buf lines of benches/macro_tran.sp) into clk_gen and the 32 sw_ff D and CK loads as
# clofold.spice connects them, with its phase and data wires. Codes 0, 255, 0: every bit changes
# at both launches. Figures, the smooth sources' against the reference:
#   clk_rise_change_pct, clk_fall_change_pct  largest |change| of the 10-90 % time of CLK96 at
#                                             clk_gen's input, in % of the reference's
#   clk_shift_ps                              largest |shift| of CLK96's VDD/2 crossings
#   arrival_change_ps                         largest |change| of the code's arrival before each
#                                             PH edge (D at its pin crossing VDD/2 to PHk rising
#                                             through VDD/2), over every bit, phase and sample
# A measure that finds no event, or another count of events than the reference's, fails the bench.
# About 130 CPU seconds a deck at tt; the two run one after another.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here codes.tcl]

set folder [bench::setting DIR]
cd $folder
set vdd [bench::setting VDD]

# two launches with every bit changing, rising then falling, and the PH3 edge of the last one
set record {0 255 0}
set samples [expr {[llength $record] - 1}]
set stop [codes::stop_time [expr {$samples + 1}]]

# the buffers exactly as the records have them
set buffers [regexp -all -inline -line {^x(?:clk|rst|d)buf\d* .*$} [bench::read [file join $here macro_tran.sp]]]
if {[llength $buffers] != 10} {
    error "benches/macro_tran.sp holds [llength $buffers] stimulus buffers, expected 10"
}

proc deck {kind record stop buffers} {
    set lines [list "* stimulus bench: $kind sources at [bench::setting CORNER]" [bench::preamble {}] \
        "vddd vddd 0 {vdd}" "vstim vstim 0 {vdd}" \
        [codes::sources $record $stop $kind] {*}$buffers \
        "vpd pd 0 0" "xclk vddd 0 clk96 rst_n pd ph0 ph1 ph2 ph3 clk_gen"]
    # sub-DAC p's eight flip-flops on PHp, bit b's four on Db, and their wires (clofold.spice); Q and
    # QB are left open: their switch gates do not reach back to D or CK
    for {set p 0} {$p < 4} {incr p} {
        for {set b 0} {$b < 8} {incr b} {
            lappend lines "xff${p}_$b vddd 0 d$b ph$p q${p}_$b qb${p}_$b sw_ff"
        }
        lappend lines "xcwph$p ph$p 0 cparasitic c=30f"
    }
    for {set b 0} {$b < 8} {incr b} {
        lappend lines "xcwd$b d$b 0 cparasitic c=20f"
    }
    set nets {v(clk96) v(ph0) v(ph1) v(ph2) v(ph3) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)}
    # 20 ps at most a step; crossings are read from the cubic through the nearest four points
    lappend lines ".tran 20p [format %.6e $stop]" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "option numdgt=10" "save [join $nets { }]" "run" "wrdata $kind.txt [join $nets { }]" \
        "rusage" ".endc" ".end"
    bench::write $kind.sp [join $lines \n]
    return $kind.sp
}

# columns of a wrdata file by vector name
proc columns {path} {
    set rows [split [string trim [bench::read $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    foreach row [lrange $rows 1 end] {
        foreach name $names value [regexp -all -inline {\S+} $row] {
            dict lappend data $name $value
        }
    }
    return $data
}

# times where the wave crosses level, rising (dir 1) or falling (dir -1): the cubic through the
# two points either side of the crossing, solved by bisection between the middle two
proc crossings {times wave level dir} {
    set found {}
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set v0 [lindex $wave $i]
        set v1 [lindex $wave [expr {$i + 1}]]
        if {!(($dir > 0 && $v0 < $level && $v1 >= $level) || ($dir < 0 && $v0 > $level && $v1 <= $level))} {
            continue
        }
        set first [expr {max(0, min($i - 1, $last - 3))}]
        set ts [lrange $times $first [expr {$first + 3}]]
        set vs [lrange $wave $first [expr {$first + 3}]]
        set lo [lindex $times $i]
        set hi [lindex $times [expr {$i + 1}]]
        set f_lo [expr {$v0 - $level}]
        for {set k 0} {$k < 40} {incr k} {
            set mid [expr {0.5 * ($lo + $hi)}]
            set f_mid [expr {[cubic $ts $vs $mid] - $level}]
            if {($f_mid < 0) == ($f_lo < 0)} {
                set lo $mid
                set f_lo $f_mid
            } else {
                set hi $mid
            }
        }
        lappend found [expr {0.5 * ($lo + $hi)}]
    }
    return $found
}

# the Lagrange polynomial through points (ts, vs) at t
proc cubic {ts vs t} {
    set sum 0.0
    foreach tj $ts vj $vs {
        set term $vj
        foreach tm $ts {
            if {$tm != $tj} {
                set term [expr {$term * ($t - $tm) / ($tj - $tm)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# the VDD/2 crossings of CLK96 in one direction and each one's 10-90 % time
proc clock_edges {data vdd dir what} {
    set times [dict get $data time]
    set wave [dict get $data v(clk96)]
    set mids [crossings $times $wave [expr {0.5 * $vdd}] $dir]
    set lows [crossings $times $wave [expr {0.1 * $vdd}] $dir]
    set highs [crossings $times $wave [expr {0.9 * $vdd}] $dir]
    if {[llength $mids] == 0} {
        error "$what: CLK96 never crosses VDD/2 [expr {$dir > 0 ? "rising" : "falling"}]"
    }
    set edges {}
    foreach mid $mids {
        # rising: the last 10 % crossing before the mid-point and the first 90 % one after it
        set before [expr {$dir > 0 ? $lows : $highs}]
        set after [expr {$dir > 0 ? $highs : $lows}]
        set start [lindex [lmap t $before {expr {$t < $mid ? $t : [continue]}}] end]
        set end [lindex [lmap t $after {expr {$t > $mid ? $t : [continue]}}] 0]
        if {$start eq "" || $end eq ""} {
            error "$what: the CLK96 edge at [format %.4f [expr {$mid * 1e9}]] ns has no 10 % or 90 % crossing"
        }
        lappend edges [list $mid [expr {$end - $start}]]
    }
    return $edges
}

# arrival of every bit before every phase edge of samples 1 .. samples: key {n p b}
proc arrivals {data vdd samples what} {
    set times [dict get $data time]
    set half [expr {0.5 * $vdd}]
    for {set b 0} {$b < 8} {incr b} {
        set wave [dict get $data v(d$b)]
        set d_edges($b) [lsort -real [concat [crossings $times $wave $half 1] [crossings $times $wave $half -1]]]
    }
    for {set p 0} {$p < 4} {incr p} {
        set ph_edges($p) [crossings $times [dict get $data v(ph$p)] $half 1]
    }
    set arrival [dict create]
    for {set n 1} {$n <= $samples} {incr n} {
        set launch [codes::launch $n]
        for {set b 0} {$b < 8} {incr b} {
            set window [lmap t $d_edges($b) {
                expr {$t > $launch - 1e-9 && $t < $launch + 0.5 * $codes::t96 ? $t : [continue]}
            }]
            if {[llength $window] != 1} {
                error "$what: D$b crosses VDD/2 [llength $window] times after launch $n, expected once"
            }
            set d($b) [lindex $window 0]
        }
        for {set p 0} {$p < 4} {incr p} {
            set edge [codes::clock_edge [codes::capture_edge $n $p]]
            set rises [lmap t $ph_edges($p) {
                expr {$t > $edge && $t < $edge + $codes::t96 ? $t : [continue]}
            }]
            if {[llength $rises] != 1} {
                error "$what: PH$p rises [llength $rises] times in the cycle after CLK96 edge [codes::capture_edge $n $p], expected once"
            }
            for {set b 0} {$b < 8} {incr b} {
                dict set arrival [list $n $p $b] [expr {[lindex $rises 0] - $d($b)}]
            }
        }
    }
    return $arrival
}

# the two decks one after another, so the bench takes one core
set cpu 0.0
foreach kind {reference smooth} {
    set cpu [expr {$cpu + [bench::rusage [bench::ngspice [deck $kind $record $stop $buffers]]]}]
}

foreach kind {reference smooth} {
    set data [columns $kind.txt]
    dict set edges $kind rise [clock_edges $data $vdd 1 $kind]
    dict set edges $kind fall [clock_edges $data $vdd -1 $kind]
    set arrival($kind) [arrivals $data $vdd $samples $kind]
}

set shift 0.0
foreach dir {rise fall} {
    set ref_edges [dict get $edges reference $dir]
    set new_edges [dict get $edges smooth $dir]
    if {[llength $ref_edges] != [llength $new_edges]} {
        error "CLK96 has [llength $new_edges] ${dir}s with the smooth sources, [llength $ref_edges] with the reference"
    }
    set change($dir) 0.0
    foreach ref $ref_edges new $new_edges {
        lassign $ref ref_mid ref_time
        lassign $new new_mid new_time
        set change($dir) [expr {max($change($dir), abs($new_time / $ref_time - 1.0) * 100.0)}]
        set shift [expr {max($shift, abs($new_mid - $ref_mid) * 1e12)}]
    }
}
set arrival_change 0.0
dict for {key ref} $arrival(reference) {
    set arrival_change [expr {max($arrival_change, abs([dict get $arrival(smooth) $key] - $ref) * 1e12)}]
}

bench::report clk_rise_change_pct $change(rise)
bench::report clk_fall_change_pct $change(fall)
bench::report clk_shift_ps $shift
bench::report arrival_change_ps $arrival_change
bench::report cpu_s $cpu
