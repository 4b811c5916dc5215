# Tests of tcl/array_map.tcl: the map's placement against gradients, at the drawn pitch.
# Nothing in sign-off sees placement (LVS merges parallel units), so these cases hold it.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl array_map.tcl]
source [file join $root tcl linearity.tcl]

# 0.3 % per 100 um, both axes; the quadratic one the same size at the grid's edge
set slope 3e-5
set good [csmap::build]

proc gradient_dnl {map kind} {
    set shape [linearity::transfer [csmap::gradient_transfer $map $kind $::slope]]
    return [expr {abs([lindex [linearity::worst [dict get $shape dnl]] 1])}]
}

# A bad map: every bit-7 unit of each sub-DAC moved to the upper half (map columns above the
# masters), the sub-DAC's other units filling its lower-half sites in their old order.
proc bit7_one_half {map} {
    set out $map
    for {set p 0} {$p < $csmap::NSUB} {incr p} {
        set sites {}
        set others {}
        dict for {rc s} $map {
            if {[lindex $s 0] eq "U" && [lindex $s 1] == $p} {
                lappend sites $rc
                if {[lindex $s 2] != 7} { lappend others $s }
            }
        }
        set sites [lsort -command {apply {{a b} {
            lassign [split $a ,] ra ca; lassign [split $b ,] rb cb
            expr {$cb != $ca ? $cb - $ca : $ra - $rb}
        }}} $sites]
        set k 0
        foreach rc $sites {
            if {$k < 128} {
                dict set out $rc [list U $p 7]
            } else {
                dict set out $rc [lindex $others [expr {$k - 128}]]
            }
            incr k
        }
    }
    return $out
}

test map-counts {every group has its count of units, 16 masters, 170 dummies} {
    set chan [open /dev/null w]
    set bad [csmap::check $good $chan]
    close $chan
    set kinds [dict create]
    dict for {rc s} $good { dict incr kinds [lindex $s 0] }
    list $bad [dict get $kinds U] [dict get $kinds M] [dict get $kinds D]
} {0 1020 16 170}

test drawn-pitch {site centres at the drawn pitch, point-symmetric about the grid centre} {
    lassign [csmap::grid_size] gx gy
    set worst 0.0
    for {set r 0} {$r < $csmap::NROW + 2} {incr r} {
        for {set c 0} {$c < $csmap::NCOL + 2} {incr c} {
            lassign [csmap::site_xy $r $c] x1 y1
            lassign [csmap::site_xy [expr {$csmap::NROW + 1 - $r}] [expr {$csmap::NCOL + 1 - $c}]] x2 y2
            set worst [expr {max($worst, abs($x1 + $x2 - $gx), abs($y1 + $y2 - $gy))}]
        }
    }
    list [lmap v [csmap::site_xy 0 0] {format %.2f $v}] [lmap v [csmap::site_xy 3 1] {format %.2f $v}] \
        [format %.2f $gx] [format %.2f $gy] [expr {$worst < 1e-9}]
} {{5.65 0.71} {41.05 2.13} 210.90 95.14 1}

test group-centroids {every group of two or more units has its centroid at the grid centre} {
    set off {}
    dict for {key pts} [csmap::group_xy $good] {
        if {[llength $pts] < 2} continue
        lassign [csmap::moments $pts] xc yc
        if {abs($xc) > 1e-9 || abs($yc) > 1e-9} { lappend off "$key $xc $yc" }
    }
    set off
} {}

test bit-moments {each bit's centroid and second moment against the array's: weight error at most 0.02 LSB} {
    set bad {}
    puts [format "%4s %5s %9s %9s %10s %10s %10s %10s" bit units xc_um yc_um mxx_um2 myy_um2 lin_lsb quad_lsb]
    dict for {b e} [csmap::bit_errors $good $slope] {
        lassign $e lin quad n xc yc mxx myy
        puts [format "%4d %5d %9.3f %9.3f %10.1f %10.1f %10.5f %10.5f" $b $n $xc $yc $mxx $myy $lin $quad]
        if {abs($lin) > 0.02 || abs($quad) > 0.02} { lappend bad $b }
    }
    set bad
} {}

test gradient-dnl {DNL of the map under a 0.3 %/100 um linear and an edge-equal quadratic gradient, at most 0.1 LSB} {
    set lin [gradient_dnl $good linear]
    set quad [gradient_dnl $good quadratic]
    puts [format "gradient DNL: linear %.5f LSB, quadratic %.5f LSB" $lin $quad]
    list [expr {$lin <= 0.1}] [expr {$quad <= 0.1}]
} {1 1}

# expected output of the units of the given bits, summed here from their own sites
proc linear_sum {map slope bits} {
    lassign [csmap::grid_size] gx gy
    set want 0.0
    dict for {rc s} $map {
        if {[lindex $s 0] eq "U" && [lindex $s 2] in $bits} {
            lassign [split $rc ,] r c
            lassign [csmap::site_xy $r $c] x y
            set want [expr {$want + 1.0 + $slope * ($x - $gx / 2.0 + $y - $gy / 2.0)}]
        }
    }
    return $want
}

test gradient-known {code 1 and code 255 under the linear gradient, from the bit-0 units' sites} {
    set t [csmap::gradient_transfer $good linear $slope]
    list [format %.9f [lindex $t 1]] [format %.6f [lindex $t 255]] [format %.6f [lindex [csmap::gradient_transfer $good linear 0] 255]]
} [list [format %.9f [linear_sum $good $slope 0]] [format %.6f [linear_sum $good $slope {0 1 2 3 4 5 6 7}]] 1020.000000]

test gradient-sign {units left of or below the centre lose under a positive slope, in proportion} {
    set t [csmap::gradient_transfer $good linear $slope]
    set t2 [csmap::gradient_transfer $good linear [expr {2 * $slope}]]
    # bit 0's four units sit left of the centre (x -23.7 um), so code 1 falls below 4 units,
    # twice as far at twice the slope
    set d1 [expr {[lindex $t 1] - 4.0}]
    set d2 [expr {[lindex $t2 1] - 4.0}]
    list [expr {$d1 < 0}] [format %.6f [expr {$d2 / $d1}]] [format %.6f [expr {$d1 / (4 * $slope)}]]
} {1 2.000000 -25.145000}

test bad-map-caught {bit 7 all in one half: the moment check and the gradient DNL both fail} {
    set bad [bit7_one_half $good]
    set chan [open /dev/null w]
    set counts [csmap::check $bad $chan]
    close $chan
    set e [csmap::bit_errors $bad $slope]
    set lin7 [lindex [dict get $e 7] 0]
    set dnl [gradient_dnl $bad linear]
    puts [format "bit 7 in one half: bit-7 weight error %.4f LSB, linear-gradient DNL %.4f LSB" $lin7 $dnl]
    list $counts [expr {abs($lin7) > 0.02}] [expr {$dnl > 0.1}]
} {0 1 1}

test garbled-kind {an unknown gradient kind fails} -body {
    csmap::gradient_transfer $good cubic $slope
} -returnCodes error -match glob -result {*neither linear nor quadratic*}

test empty-moments {moments of no points fail} -body {
    csmap::moments {}
} -returnCodes error -result {moments of no points}

test missing-bit {a map with a bit missing fails the bit check} -body {
    set m [dict create]
    dict for {rc s} $good { if {[lindex $s 0] ne "U" || [lindex $s 2] != 3} { dict set m $rc $s } }
    csmap::bit_errors $m $slope
} -returnCodes error -result {bit 3 has no units}

# The cascodes, one a group: width against weight, fingers within the limits, places in tile order.
test cascode-weights {every bit's cascode is 2^b times bit 0's width, at one length} {
    lassign [csmap::cascode 0] w0 l0
    set bad {}
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [csmap::cascode $b] w l nf
        if {abs($w / $w0 - (1 << $b)) > 1e-9 || abs($l - $l0) > 1e-12} { lappend bad "$b: $w/$l" }
    }
    list [expr {$w0 > 0}] $bad
} {1 {}}

# Fingers: a whole number, at most 160 extracted devices in the 32 groups (a device a finger, R34),
# no finger under 0.3 um (the kit's PCells draw no contacts on a narrower one that is no multiple
# of 10 nm), a finger of two or more at least 0.6 um (a via1 on a stripe between two gates), and
# each finger short enough that the generated cell (finger + 0.74 um) and 0.83 um for its gate bar
# and the space to the next cell fit the tile pitch, as layout/cs_array.tcl requires
test cascode-fingers {fingers within the limits} {
    set devices 0
    set bad {}
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [csmap::cascode $b] w l nf
        if {![string is integer -strict $nf] || $nf < 1} { lappend bad "$b: nf $nf"; continue }
        set wf [expr {$w / $nf}]
        incr devices [expr {$csmap::NSUB * $nf}]
        if {$wf < 0.3 - 1e-9} { lappend bad "$b: finger $wf um" }
        if {$nf > 1 && $wf < 0.6 - 1e-9} { lappend bad "$b: $nf fingers of $wf um" }
        if {$wf + 0.74 + 0.83 > $csmap::TILE_PITCH + 1e-9} { lappend bad "$b: finger $wf um over the pitch" }
    }
    list [expr {$devices <= 160}] $bad
} {1 {}}

test cascode-places {one slot each, 16 a side, in tile order at the tile pitch, the right side the left's mirror} {
    lassign [csmap::grid_size] gx gy
    set slots [dict create]
    set bad {}
    for {set p 0} {$p < $csmap::NSUB} {incr p} {
        for {set b 0} {$b < $csmap::NBIT} {incr b} {
            lassign [csmap::cascode_place $p $b] side slot y
            if {[dict exists $slots $side,$slot]} { lappend bad "$side $slot twice" }
            dict set slots $side,$slot $y
            if {$side ne [expr {$p < 2 ? "left" : "right"}]} { lappend bad "$p $b on the $side" }
            if {$slot != 2 * $b + $p % 2} { lappend bad "$p $b in slot $slot" }
            # the mirror group of the other side stands at the same height
            lassign [csmap::cascode_place [expr {($p + 2) % 4}] $b] - slot2 y2
            if {$slot2 != $slot || abs($y2 - $y) > 1e-9} { lappend bad "$p $b not mirrored" }
        }
    }
    # the pitch, and the 16 slots centred on the block (site grid and both tap rings)
    set worst 0.0
    foreach side {left right} {
        for {set k 0} {$k < 16} {incr k} {
            set want [expr {$gy / 2.0 + ($k - 7.5) * $csmap::TILE_PITCH}]
            set worst [expr {max($worst, abs([dict get $slots $side,$k] - $want))}]
        }
    }
    set bottom [expr {[dict get $slots left,0] - $csmap::TILE_PITCH / 2 + $csmap::RING_P + 0.5}]
    list [dict size $slots] $bad [expr {$worst < 1e-9}] [format %.2f $csmap::TILE_PITCH] [format %.3f $bottom] \
        [format %.2f [dict get $slots right,15]]
} {32 {} 1 6.48 0.030 96.17}

test cascode-place-bad {a group that does not exist fails} -body {
    csmap::cascode_place 4 0
} -returnCodes error -result {no cascode group 4 0}

test cascode-pitch-too-large {16 slots that do not fit the block's height fail} -body {
    set keep $csmap::TILE_PITCH
    set csmap::TILE_PITCH 6.6
    try { csmap::cascode_place 0 0 } finally { set csmap::TILE_PITCH $keep }
} -returnCodes error -match glob -result {map: 16 slots at 6.6 um do not fit the block's height*}

cleanupTests
