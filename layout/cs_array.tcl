# cs_array layout, drawn in Magic from the map of tcl/array_map.tcl.
#
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       ../../layout/cs_array.tcl        (make layout; writes build/cs_array.gds)
#
# One kit-generated unit (sg13_lv_pmos 0.5/10, channel along x, 11.3 x 1.24 um) placed at every
# site of the map. A map row is a layout column, a map column a layout row. Inside a column:
#   metal1  the source pads joined by one VDDA strip at the column's source end; dummies' drain and
#           gate contacts tied to it
#   metal2  one VGB track a column; each unit's drain stub from a via1 on its drain contact to its
#           track (metal1 there coupled 0.2 fF/um to the gate); under the drain tracks a VSSA shield
#           band, open around each stub
#   metal3  eight drain tracks a column (bit 7 nearest the drain ends), one metal higher than
#           needed to keep them off the gates (VGB) under them
#   metal4  32 S buses across the columns out to a block edge, VGB headers, the VM line
# Rings: n-well tap ring to VDDA, substrate tap ring to VSSA. Units' origins are read back from
# the layout and must equal the map before anything is wired.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl array_map.tcl]
set out [expr {[info exists ::env(CS_ARRAY_GDS)] ? $::env(CS_ARRAY_GDS) : [file join $here .. build cs_array.gds]}]

proc fail {msg} {
    puts stderr "cs_array layout: $msg"
    exit 1
}

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# port label on a metal at a point
proc port_label {name layer x y idx} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make $idx
}

if {[catch {
set map [csmap::build]
if {[csmap::check $map [open /dev/null w]]} { fail "map check failed" }
set NR [expr {$csmap::NROW + 2}]    ;# layout columns
set NC [expr {$csmap::NCOL + 2}]    ;# layout rows
set HX 5.65                        ;# half cell width
set HY 0.62                        ;# half cell height

# track offsets from the cell centre (um)
set DRAIN_PAD {-5.32 -5.06}        ;# metal1 of the drain contact (x), +-0.18 in y
set GATE_Y {0.39 0.55}             ;# metal1 of the top gate contact; bottom one mirrored
set GATE_X 4.98
set SRC_STRIP {5.30 5.50}          ;# VDDA strip over the source pads
set XTRACK0 -4.60                  ;# bit 7 track; bit b at XTRACK0 + 0.42 * (7 - b)
set XVGB 4.40                      ;# VGB track
set XVM 2.00                       ;# master via1; via2 0.4 um and via3 0.84 um to the right
set SLOT 0.47                      ;# metal4 lines sit at a row's centre +- SLOT
set XDV1 -5.19                     ;# drain via1 on the drain contact; a metal2 stub to the track
set SHIELD {-5.385 -0.95}          ;# VSSA band under the drain tracks (x)

proc cx {r} { return [lindex [csmap::site_xy $r 0] 0] }
proc cy {c} { return [lindex [csmap::site_xy 0 $c] 1] }
proc xtrack {r b} { global XTRACK0; return [expr {[cx $r] + $XTRACK0 + 0.42 * (7 - $b)}] }

drc off
load cs_array
box values 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_pmos unit0 w 0.5 l 10 nf 1 viasrc 0 viadrn 0 viagate 0
set cell [lindex [cellname list children cs_array] 0]
select cell unit0
lassign [box values] x1 y1 x2 y2
if {abs(($x2 - $x1) - 2 * $HX) > 1e-3 || abs(($y2 - $y1) - 2 * $HY) > 1e-3} {
    fail "generated cell is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, expected 11.3 x 1.24"
}
delete
select clear

# place one copy a site
dict for {rc s} $map {
    lassign [split $rc ,] r c
    set name [format "x%s_r%02d_c%02d" [string tolower [lindex $s 0]] $r $c]
    box position [um [expr {[cx $r] - $HX}]] [um [expr {[cy $c] - $HY}]]
    getcell $cell
    identify $name
    select clear
}

# read the placed origins back and compare with the map
set placed [dict create]
foreach name [cellname list instances $cell] {
    if {![regexp {^x([umd])_r(\d\d)_c(\d\d)$} $name -> kind r c]} {
        if {[string match "Topmost*" $name]} continue
        fail "unexpected instance $name"
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]; set ym [expr {($y1 + $y2) / 2.0}]
    set rr [scan $r %d]; set cc [scan $c %d]
    lassign [csmap::site_xy $rr $cc] xs ys
    if {abs($xm - $xs) > 1e-3 || abs($ym - $ys) > 1e-3} { fail "$name sits at $xm $ym, its site $rr,$cc is at $xs $ys" }
    dict set placed $rr,$cc [string toupper $kind]
}
select clear
if {[dict size $placed] != [dict size $map]} {
    fail "[dict size $placed] units placed, the map has [dict size $map] sites"
}
dict for {rc s} $map {
    if {![dict exists $placed $rc] || [dict get $placed $rc] ne [lindex $s 0]} {
        fail "site $rc holds [expr {[dict exists $placed $rc] ? [dict get $placed $rc] : {nothing}}], the map says $s"
    }
}
puts "cs_array layout: [dict size $placed] placed origins equal the map"

# grid and ring extents
lassign [csmap::grid_size] gx gy
set rn $csmap::RING_N
set rp $csmap::RING_P
set edge [expr {$rp + 0.5}]

# wiring inside the columns; tracks collect their row span here
set span [dict create]
set pads [dict create]
set vm_x {}
dict for {rc s} $map {
    lassign [split $rc ,] r c
    set x [cx $r]; set y [cy $c]
    lassign $GATE_Y g1 g2
    switch -- [lindex $s 0] {
        U {
            lassign $s - p b
            set xt [xtrack $r $b]
            dict lappend pads $xt [list $x $y]
            dict lappend span d$r,$p,$b $y
            # gate to the column's VGB track
            set xg [expr {$x + $XVGB}]
            rect metal1 [expr {$xg - 0.15}] [expr {$y + 0.365}] [expr {$xg + 0.15}] [expr {$y + 0.575}]
            rect via1 [expr {$xg - 0.1}] [expr {$y + 0.37}] [expr {$xg + 0.1}] [expr {$y + 0.57}]
            dict lappend span g$r [expr {$y + $SLOT}]
        }
        M {
            # diode: drain pad to the top gate contact, then up to the VM line in metal4
            rect metal1 [expr {$x + [lindex $DRAIN_PAD 0]}] [expr {$y - 0.18}] [expr {$x - 4.90}] [expr {$y + $g2}]
            set xm [expr {$x + $XVM}]
            rect metal1 [expr {$xm - 0.15}] [expr {$y + 0.365}] [expr {$xm + 0.15}] [expr {$y + 0.575}]
            rect via1 [expr {$xm - 0.1}] [expr {$y + 0.37}] [expr {$xm + 0.1}] [expr {$y + 0.57}]
            rect metal2 [expr {$xm - 0.145}] [expr {$y + 0.325}] [expr {$xm + 0.545}] [expr {$y + 0.615}]
            rect via2 [expr {$xm + 0.3}] [expr {$y + 0.37}] [expr {$xm + 0.5}] [expr {$y + 0.57}]
            rect metal3 [expr {$xm + 0.255}] [expr {$y + 0.37}] [expr {$xm + 0.985}] [expr {$y + 0.57}]
            rect via3 [expr {$xm + 0.74}] [expr {$y + 0.37}] [expr {$xm + 0.94}] [expr {$y + 0.57}]
            lappend vm_x [expr {$xm + 0.94}]
            set vm_y [expr {$y + $SLOT}]
        }
        D {
            # drain to source over the channel, both gate contacts to the VDDA strip
            rect metal1 [expr {$x + [lindex $DRAIN_PAD 0]}] [expr {$y - 0.105}] [expr {$x + [lindex $SRC_STRIP 0]}] [expr {$y + 0.105}]
            rect metal1 [expr {$x + $GATE_X - 0.1}] [expr {$y + $g1}] [expr {$x + [lindex $SRC_STRIP 1]}] [expr {$y + $g2}]
            rect metal1 [expr {$x + $GATE_X - 0.1}] [expr {$y - $g2}] [expr {$x + [lindex $SRC_STRIP 1]}] [expr {$y - $g1}]
        }
    }
}

# VSSA shield bands from the bottom to the top substrate tap ring, holes around the drain pads,
# then the pads (via1 to via2) themselves
for {set r 1} {$r < $NR - 1} {incr r} {
    set x [cx $r]
    set xa [expr {$x + [lindex $SHIELD 0]}]; set xb [expr {$x + [lindex $SHIELD 1]}]
    rect metal2 $xa [expr {-$rp - 0.4}] $xb [expr {$gy + $rp + 0.4}]
    foreach yv [list [expr {-$rp}] [expr {$gy + $rp}]] {
        for {set xv [expr {$xa + 0.3}]} {$xv < $xb - 0.3} {set xv [expr {$xv + 0.6}]} {
            rect via1 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
        }
    }
}
dict for {xt sites} $pads {
    foreach site $sites {
        lassign $site x y
        set xv [expr {$x + $XDV1}]
        box values [um [expr {$xv - 0.145 - 0.24}]] [um [expr {$y - 0.34}]] [um [expr {$xt + 0.145 + 0.24}]] [um [expr {$y + 0.34}]]
        erase metal2
        rect metal2 [expr {$xv - 0.145}] [expr {$y - 0.1}] [expr {$xt + 0.145}] [expr {$y + 0.1}]
        rect via1 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
        rect via2 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    }
}

# VDDA strips, one a column, from the bottom to the top n-well tap ring
for {set r 0} {$r < $NR} {incr r} {
    set x [cx $r]
    rect metal1 [expr {$x + [lindex $SRC_STRIP 0]}] [expr {-$rn}] [expr {$x + [lindex $SRC_STRIP 1]}] [expr {$gy + $rn}]
}

# metal4 slots: S buses at the lower slot of rows 34 to 65; VGB headers at the lower slot of the
# two ring rows, where no drain track runs under them; the VM line at the master row's upper slot
set nbus 0
set bus_y [dict create]
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        set y [expr {[cy [expr {34 + $nbus}]] - $SLOT}]
        dict set bus_y $p,$b $y
        incr nbus
    }
}
set headers [lmap row [list 0 [expr {$NC - 1}]] {expr {[cy $row] - $SLOT}}]

# the rows of each sub-DAC (layout columns) and the drain tracks of each group
set cols [dict create]
dict for {key ys} $span {
    if {![string match d* $key]} continue
    lassign [split [string range $key 1 end] ,] r p b
    set yb [dict get $bus_y $p,$b]
    set lo [expr {min([tcl::mathfunc::min {*}$ys], $yb) - 0.15}]
    set hi [expr {max([tcl::mathfunc::max {*}$ys], $yb) + 0.15}]
    set xt [xtrack $r $b]
    rect metal3 [expr {$xt - 0.1}] $lo [expr {$xt + 0.1}] $hi
    rect via3 [expr {$xt - 0.1}] [expr {$yb - 0.1}] [expr {$xt + 0.1}] [expr {$yb + 0.1}]
    dict lappend cols $p,$b $xt
}
# S buses: sub-DACs 0 and 1 leave at the left edge, 2 and 3 at the right
set idx 5
set bus_end [dict create]
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        if {![dict exists $cols $p,$b]} { fail "group S${p}_$b has no track" }
        set xs [dict get $cols $p,$b]
        set yb [dict get $bus_y $p,$b]
        if {$p < 2} {
            set xa [expr {-$edge}]; set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]; set xl [expr {$xa + 0.3}]
        } else {
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]; set xb [expr {$gx + $edge}]; set xl [expr {$xb - 0.3}]
        }
        rect metal4 $xa [expr {$yb - 0.1}] $xb [expr {$yb + 0.1}]
        dict set bus_end S${p}_$b [list $xl $yb]
    }
}

# VGB: one metal2 track a unit column, joined by the metal4 headers
set vgb_x {}
dict for {key ys} $span {
    if {![string match g* $key]} continue
    set r [string range $key 1 end]
    set xg [expr {[cx $r] + $XVGB}]
    set all [concat $ys $headers]
    rect metal2 [expr {$xg - 0.1}] [expr {[tcl::mathfunc::min {*}$all] - 0.15}] [expr {$xg + 0.1}] [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
    foreach yh $headers {
        rect via2 [expr {$xg - 0.1}] [expr {$yh - 0.1}] [expr {$xg + 0.1}] [expr {$yh + 0.1}]
        rect metal3 [expr {$xg - 0.145}] [expr {$yh - 0.1}] [expr {$xg + 0.585}] [expr {$yh + 0.1}]
        rect via3 [expr {$xg + 0.34}] [expr {$yh - 0.1}] [expr {$xg + 0.54}] [expr {$yh + 0.1}]
    }
    lappend vgb_x [expr {$xg + 0.54}]
}
foreach yh $headers {
    rect metal4 [expr {-$edge}] [expr {$yh - 0.1}] [expr {[tcl::mathfunc::max {*}$vgb_x] + 0.05}] [expr {$yh + 0.1}]
}
# VM line
rect metal4 [expr {-$edge}] [expr {$vm_y - 0.1}] [expr {[tcl::mathfunc::max {*}$vm_x] + 0.05}] [expr {$vm_y + 0.1}]

# n-well over the grid and the n-well tap ring; the rings, 1 um wide with a contact strip
set nw [expr {$rn + 1.0}]
rect nwell [expr {-$nw}] [expr {-$nw}] [expr {$gx + $nw}] [expr {$gy + $nw}]
proc ring {d diff cont} {
    global gx gy
    set a [expr {$d + 0.5}]; set i [expr {$d - 0.5}]
    foreach {x1 y1 x2 y2} [list -$a -$a [expr {$gx + $a}] -$i  -$a [expr {$gy + $i}] [expr {$gx + $a}] [expr {$gy + $a}] \
                               -$a -$a -$i [expr {$gy + $a}]  [expr {$gx + $i}] -$a [expr {$gx + $a}] [expr {$gy + $a}]] {
        rect $diff $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    set a [expr {$d + 0.25}]; set i [expr {$d - 0.25}]
    foreach {x1 y1 x2 y2} [list -$a -$a [expr {$gx + $a}] -$i  -$a [expr {$gy + $i}] [expr {$gx + $a}] [expr {$gy + $a}] \
                               -$a -$a -$i [expr {$gy + $a}]  [expr {$gx + $i}] -$a [expr {$gx + $a}] [expr {$gy + $a}]] {
        rect $cont $x1 $y1 $x2 $y2
    }
}
ring $rn ntap ntapc
# n-well tap strips between columns, joined to the VDDA strip on their left
foreach t $csmap::TAPS {
    set xl [expr {[cx [expr {$t - 1}]] + $HX}]
    rect ntap [expr {$xl + 0.25}] [expr {-$rn}] [expr {$xl + 0.75}] [expr {$gy + $rn}]
    rect ntapc [expr {$xl + 0.35}] [expr {-$rn}] [expr {$xl + 0.65}] [expr {$gy + $rn}]
    rect metal1 [expr {$xl - 0.35}] [expr {-$rn}] [expr {$xl + 0.8}] [expr {$gy + $rn}]
}
ring $rp ptap ptapc

# ports, in the netlist's order
set mid [expr {$gy / 2.0}]
port_label VDDA metal1 [expr {-$rn - 0.4}] $mid 1
port_label VSSA metal1 [expr {-$rp - 0.4}] $mid 2
port_label VM metal4 [expr {-$edge + 0.3}] $vm_y 3
port_label VGB metal4 [expr {-$edge + 0.3}] [lindex $headers 0] 4
set idx 5
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [dict get $bus_end S${p}_$b] xl yl
        port_label S${p}_$b metal4 $xl $yl $idx
        incr idx
    }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cs_array layout: %.2f x %.2f um, %.5f mm2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]
file mkdir [file dirname $out]
gds write $out
puts "cs_array layout: written [file normalize $out]"
} message]} {
    puts stderr "cs_array layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
