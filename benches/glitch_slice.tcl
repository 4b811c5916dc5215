# Design aid for the switch cell (no row): one sub-DAC's cells of bits 0, 2, 5 and 7 fed by real
# PMOS units from a 16-unit master mirror through their groups' cascodes (csmap::cascode, VCAS from
# the bias chain's replica at the trimmed master current, as in msb_slice.tcl), each cell (one
# sw_pair) turned on and off alone, and the glitch area
# of IOUTP - IOUTN of each step against an ideal step 0.8 ns after the capture, read as the bits
# bench reads it (window from 0.5 ns before the capture to 0.5 ns before the next quarter-sample
# capture, 10.4 ns) and over a 40 ns window.
#
#   tclsh benches/glitch_slice.tcl CORNER ?FOLDER? ?PAIR?     CORNER: tt, ss_cold or ff_hot
#
# Runs ngspice itself with the corner's kit libraries; the deck and log stay in FOLDER
# (default build/glitch_slice/CORNER). PAIR: another sw_pair netlist to try (default
# spice/sw_pair.spice).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches slice.tcl]
source [file join $root tcl array_map.tcl]
set usage "tclsh benches/glitch_slice.tcl tt|ss_cold|ff_hot|ss_hot|ff_cold|sf|fs|ss_bcs|ff_wcs ?FOLDER? ?PAIR?"
if {[llength $argv] < 1 || [llength $argv] > 3} {
    error "usage: $usage"
}
set corner [lindex $argv 0]
lassign [slice::corner $corner $usage] mos res cap vdd temp
set folder [expr {[llength $argv] > 1 && [lindex $argv 1] ne "" ? [file normalize [lindex $argv 1]] : [file join $root build glitch_slice $corner]}]
set pair [expr {[llength $argv] > 2 ? [file normalize [lindex $argv 2]] : [file join $root spice sw_pair.spice]}]
slice::folder $folder
set kit $slice::kit
set models [slice::models $mos $res $cap]
set word [slice::trim_word $folder $root $models $temp $vdd]

# bits under test and their units in one sub-DAC; wire loads as in cs_array, now on the group
# nodes G (the long tracks) with the cascode between G and the cell's S
set bits {0 1 2 4 5 32 7 128}
# sw_pair copies of each bit's cell: one in every cell (sw_cell)
set pairs {0 1 2 1 5 1 7 1}
set wire {0 1.0f 2 14.0f 5 40.6f 7 43.4f}
set t96 [expr {1000.0 / 96.0}]
set period [expr {4 * $t96}]
set first 10.0
# codes a sample: two of code 0, then each bit on and off
set codes {0 0}
foreach {b units} $bits {
    lappend codes [expr {1 << $b}] 0
}
lappend codes 0
set stop [expr {$first + ([llength $codes] - 0.5) * $period}]

set lines {}
lappend lines "* glitch slice at $corner" {*}$models \
    ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    ".include $root/spice/sw_ff.spice" ".include $pair" ".include $root/spice/sw_cell.spice" \
    ".temp $temp" ".param vdd=$vdd" \
    ".option method=gear reltol=1e-3" \
    "vdda vdda 0 {vdd}" "vddd vddd 0 {vdd}"
# master: 16 units as diode, 16 x 98.04 nA drawn out by the bench
lappend lines "xmaster vgb vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=16" "imaster vgb 0 $slice::master"
lappend lines {*}[slice::bias_lines $root $word]
# clock through a kit buffer, 100 ps source edges, one 24 MHz phase
lappend lines "vclk clksrc 0 [slice::pwl [slice::clock_points $first $period $stop]]" "xckbuf ck clksrc vddd 0 sg13g2_buf_2" "xcwck ck 0 cparasitic c=30f"
set held {}
foreach {b units} $bits {
    lappend lines "vd$b dsrc$b 0 [slice::pwl [slice::data_points $codes $b $first $period]]" "xdbuf$b d$b dsrc$b vddd 0 sg13g2_buf_1"
    lassign [csmap::cascode $b] w l nf
    lappend lines "xu$b g$b vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=$units"
    lappend lines "xcwg$b g$b vdda cparasitic c=[dict get $wire $b]"
    lappend lines "xcas$b s$b vcas g$b vdda sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf"
    lappend lines "xc$b vdda 0 vddd 0 d$b ck s$b ioutp ioutn sw_cell"
    foreach {node level} {m 0 mb 1 s 0 sb 1} {
        lappend held "v(xc$b.xff.$node)=[expr {$level ? $vdd : 0}]"
    }
}
# the rest of the macro: 28 cells' mid-scale current and the bus wire
lappend lines "iothp 0 ioutp 50u" "iothn 0 ioutn 50u" \
    "xcwp ioutp 0 cparasitic c=200f" "xcwn ioutn 0 cparasitic c=200f" \
    "rtermp ioutp 0 1k" "rtermn ioutn 0 1k" "bdiff diff 0 v = v(ioutp) - v(ioutn)"
lappend lines ".ic [join $held { }]"
set steps {}
set meas {}
for {set n 2} {$n < [llength $codes] - 1} {incr n} {
    set tc [expr {$first + $n * $period}]
    set b [expr {int(log(max(1, [lindex $codes $n] | [lindex $codes [expr {$n - 1}]])) / log(2) + 0.5)}]
    set dir [expr {[lindex $codes $n] > [lindex $codes [expr {$n - 1}]] ? "on" : "off"}]
    lappend steps [list $n $b $dir $tc]
    set t0 [expr {$tc - 0.5}]
    set t1 [expr {$tc + $t96 - 0.5}]
    set t2 [expr {$tc + 40.0}]
    lappend meas "meas tran yb$n find v(diff) at=[format %.4fn $t0]" \
        "meas tran ya$n find v(diff) at=[format %.4fn $t1]" \
        "meas tran yl$n find v(diff) at=[format %.4fn $t2]" \
        "meas tran ia$n integ v(diff) from=[format %.4fn $t0] to=[format %.4fn $t1]" \
        "meas tran il$n integ v(diff) from=[format %.4fn $t0] to=[format %.4fn $t2]" \
        "meas tran xpon$n find v(xc$b.xsw.xp) at=[format %.4fn [expr {$tc - 1}]]" \
        "meas tran xnon$n find v(xc$b.xsw.xn) at=[format %.4fn [expr {$tc - 1}]]" \
        "meas tran vs$n find v(s$b) at=[format %.4fn [expr {$tc - 1}]]" \
        "let mid = 0.5 * (yb$n + ya$n)" \
        "meas tran cross$n when v(diff)=\$&mid cross=1 from=[format %.4fn $tc] to=[format %.4fn $t1]"
}
# switch gates of the bit-5 cell at its turn-on (sample 6): crossing level and the skew of the two
# mid-rail crossings
set tc [expr {$first + 6 * $period}]
lappend meas "let gd = v(xc5.q) - v(xc5.qb)" \
    "meas tran tx when gd=0 cross=1 from=[format %.4fn $tc] to=[format %.4fn [expr {$tc + 3}]]" \
    "meas tran gate_cross find v(xc5.q) at=tx" \
    "meas tran tq when v(xc5.q)=[expr {$vdd / 2}] cross=1 from=[format %.4fn $tc] to=[format %.4fn [expr {$tc + 3}]]" \
    "meas tran tqb when v(xc5.qb)=[expr {$vdd / 2}] cross=1 from=[format %.4fn $tc] to=[format %.4fn [expr {$tc + 3}]]"
lappend lines ".tran 0.02n [format %.4fn $stop]" \
    ".control" "set num_threads=1" "run" {*}$meas "rusage" ".endc" ".end"
set log [slice::run $folder slice $lines]
proc m {name} {
    slice::value $::log $name
}
set unit [expr {1.5686e-6 / 16}]
# least squares of area = q_on n_on + q_off n_off + tau dy over the eight steps: tau takes the part
# that follows the step's size (a delay against the ideal edge), q the part that does not
proc fit {rows} {
    # normal equations of three unknowns by Cramer's rule
    set a [lrepeat 3 [lrepeat 3 0.0]]
    set r [lrepeat 3 0.0]
    foreach row $rows {
        lassign $row x0 x1 x2 y
        set x [list $x0 $x1 $x2]
        for {set i 0} {$i < 3} {incr i} {
            lset r $i [expr {[lindex $r $i] + [lindex $x $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }
    proc det3 {m} {
        lassign $m r0 r1 r2
        lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h k
        expr {$a * ($e * $k - $f * $h) - $b * ($d * $k - $f * $g) + $c * ($d * $h - $e * $g)}
    }
    set d [det3 $a]
    set result {}
    for {set c 0} {$c < 3} {incr c} {
        set m $a
        for {set i 0} {$i < 3} {incr i} {
            lset m $i $c [lindex $r $i]
        }
        lappend result [expr {[det3 $m] / $d}]
    }
    return $result
}
puts [format "%-8s %3s %4s %9s %9s %8s %8s %8s %8s" corner bit dir q10_fC q40_fC settle10 vxp vxn vs]
set rows10 {}
set rows40 {}
foreach step $steps {
    lassign $step n b dir tc
    set yb [m yb$n]
    set ya [m ya$n]
    set yl [m yl$n]
    # ideal: yb until tc + 0.8 ns, then the settled level
    set q10 [expr {([m ia$n] - $yb * 1.3e-9 - $ya * ($t96 - 1.3) * 1e-9) / 1000.0}]
    set q40 [expr {([m il$n] - $yb * 1.3e-9 - $yl * 39.2e-9) / 1000.0}]
    set expected [expr {($dir eq "on" ? 2 : -2) * [dict get $bits $b] * $unit * 1000.0}]
    set on [expr {$dir eq "on" ? [dict get $pairs $b] : 0}]
    set off [expr {$dir eq "on" ? 0 : [dict get $pairs $b]}]
    lappend rows10 [list $on $off [expr {($ya - $yb) / 1000.0}] $q10]
    lappend rows40 [list $on $off [expr {($yl - $yb) / 1000.0}] $q40]
    puts [format "%-8s %3d %4s %9.3f %9.3f %8.3f %8.3f %8.3f %8.3f" $corner $b $dir [expr {$q10 * 1e15}] \
        [expr {$q40 * 1e15}] [expr {($ya - $yb) / $expected}] [m xpon$n] [m xnon$n] [m vs$n]]
}
foreach window {10 40} {
    lassign [fit [set rows$window]] qon qoff tau
    puts [format "fit %2d ns: q_on %.3f fC, q_off %.3f fC, delay %.3f ns" $window [expr {$qon * 1e15}] \
        [expr {$qoff * 1e15}] [expr {0.8 - $tau * 1e9}]]
}
puts [format "switch gates of bit 5 at turn-on: crossing %.3f V (VDDD/2 = %.3f V), skew %.1f ps" \
    [m gate_cross] [expr {$vdd / 2}] [expr {([m tq] - [m tqb]) * 1e12}]]
regexp {Total analysis time \(seconds\) = (\S+)} $log -> cpu
puts "cpu_s = $cpu"
