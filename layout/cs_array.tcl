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
#   metal3  eight group tracks a column (bit 7 nearest the drain ends), one metal higher than
#           needed to keep them off the gates (VGB) under them; they carry the group nodes G{p}_{b}
#   metal4  32 group buses across the columns out to their cascodes, VGB headers, the VM line
# Rings: n-well tap ring to VDDA, substrate tap ring to VSSA, round the unit grid.
# Cascodes: a column outside each side's substrate ring, in its own n-well with an n-well tap
# strip (joined to the array's n-well ring by metal2 over the substrate ring): 16 a side in the
# slots of csmap::cascode_place, the tile pitch apart, each drawn from the kit's generator with its
# csmap::cascode fingers (channel along x, fingers side by side). Inside a cascode the diffusion
# stripes alternate from the block edge inward: S, G, S, ... (the drain S always outermost); metal2
# bars join the S stripes above the slot centre and the G stripes below it, the top gate contacts
# are joined in metal1 to the side's VCAS line (metal2), and the two VCAS lines meet in metal5
# along the bottom edge. Each S net is then a short metal4 stub from its cascode to its exit port at
# the block edge, the same for the four sub-DACs of a bit (mirrored on the right side).
# Ports: S{p}_{b} on their stubs at the block edge, VCAS on the metal5 line at the bottom centre;
# VDDA and VSSA on the rings' metal1, VM and VGB on their metal4 lines at the substrate ring's outer
# edge, inside the left cascode column. The group nodes carry labels G{p}_{b}, not ports.
# Units' and cascodes' origins are read back from the layout and must equal the map before
# anything is wired.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here .. tcl array_map.tcl]
set out [expr {[info exists ::env(CS_ARRAY_GDS)] ? $::env(CS_ARRAY_GDS) : [file join $here .. build cs_array.gds]}]

proc fail {msg} {
    puts stderr "cs_array layout: $msg"
    exit 1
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

# Cascode columns. Along x, u counts from the block's outer edge inward (ux maps it to x on a
# side): the cells' outer edge at CAS_UC, the cells (the widest sets the column), the VCAS line,
# the n-well tap strip, the n-well's inner edge, then 1 um to the substrate ring's outer edge.
set CAS_UC 1.4                     ;# cells' outer edge from the block edge
set CAS_FP 0.88                    ;# stripe pitch of the generated cell
set CAS_DS 0.8                     ;# S bar and S stub above the slot centre
# G bar and G bus below it: the left and right buses cross the array at different heights
set CAS_DG [dict create left -0.8 right -1.6]
set nfmax 1
set wfmax 0.0
for {set b 0} {$b < $csmap::NBIT} {incr b} {
    lassign [csmap::cascode $b] w l nf
    if {![string is integer -strict $nf] || $nf < 1} { fail "cascode of bit $b has '$nf' fingers" }
    set nfmax [expr {max($nfmax, $nf)}]
    set wfmax [expr {max($wfmax, $w / $nf)}]
}
# a slot holds the generated cell (finger + 0.74 um) and 0.83 um for its gate bar and the space to
# the next cell (contacts 0.22 um beyond the finger, 0.16 um of bar, 0.18 um of space, margin);
# tests/array_map.test holds the map's cascodes to the same
if {$wfmax + 0.74 + 0.83 > $csmap::TILE_PITCH + 1e-9} {
    fail "cascode fingers of $wfmax um do not fit the tile pitch of $csmap::TILE_PITCH um"
}
set cas_w [expr {1.8 + $CAS_FP * ($nfmax - 1)}]
set U_VCAS [expr {$CAS_UC + $cas_w + 0.7}]
set U_TAP [expr {$U_VCAS + 0.85}]
set U_NW [expr {$U_VCAS + 1.5}]
set CW [expr {$U_NW + 1.0}]
set xedge_l [expr {-$edge - $CW}]
set xedge_r [expr {$gx + $edge + $CW}]
set ybot [expr {-$edge}]
set ytop [expr {$gy + $edge}]
proc ux {side u} {
    global xedge_l xedge_r
    return [expr {$side eq "left" ? $xedge_l + $u : $xedge_r - $u}]
}
# a rectangle from u1 to u2 (either order) on a side, y1 to y2
proc urect {layer side u1 u2 y1 y2} {
    set xa [ux $side $u1]; set xb [ux $side $u2]
    rect $layer [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
}

# one generated cell a bit, placed at its four groups' slots
set cas_at [dict create]
for {set b 0} {$b < $csmap::NBIT} {incr b} {
    lassign [csmap::cascode $b] w l nf
    set wf [expr {$w / $nf}]
    set wc [expr {1.8 + $CAS_FP * ($nf - 1)}]
    set hc [expr {$wf + 0.74}]
    box values [um [expr {$xedge_l - 50}]] 0um [um [expr {$xedge_l - 50}]] 0um
    magic::gencell sg13g2::sg13_lv_pmos cas$b w [format %.3f $wf] l [format %.3f $l] nf $nf viasrc 0 viadrn 0 viagate 0
    select cell cas$b
    lassign [box values] x1 y1 x2 y2
    if {abs(($x2 - $x1) - $wc) > 1e-3 || abs(($y2 - $y1) - $hc) > 1e-3} {
        fail "generated cascode of bit $b is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, expected $wc x $hc"
    }
    set ccell [instance list celldef cas$b]
    delete
    select clear
    for {set p 0} {$p < $csmap::NSUB} {incr p} {
        lassign [csmap::cascode_place $p $b] side slot yc
        set xc [ux $side [expr {$CAS_UC + $wc / 2.0}]]
        box position [um [expr {$xc - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]]
        getcell $ccell
        identify xc_${p}_$b
        select clear
    }
}
# read the cascodes' places back and compare with the map's slots
set nslots [dict create]
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [csmap::cascode $b] w l nf
        lassign [csmap::cascode_place $p $b] side slot yc
        select cell xc_${p}_$b
        lassign [box values] x1 y1 x2 y2
        select clear
        set xm [expr {($x1 + $x2) / 2.0}]; set ym [expr {($y1 + $y2) / 2.0}]
        set xs [ux $side [expr {$CAS_UC + (1.8 + $CAS_FP * ($nf - 1)) / 2.0}]]
        if {abs($xm - $xs) > 1e-3 || abs($ym - $yc) > 1e-3} {
            fail "cascode xc_${p}_$b sits at $xm $ym, its slot $side $slot is at $xs $yc"
        }
        if {[dict exists $nslots $side,$slot]} { fail "slot $side $slot holds two cascodes" }
        dict set nslots $side,$slot ${p}_$b
    }
}
puts "cs_array layout: [dict size $nslots] cascodes in their slots, $csmap::TILE_PITCH um apart"

# wiring of each cascode: stripes j = 0..nf from the outer edge, S on even j, G on odd j;
# a via1 on every stripe at the slot centre (one finger: beside its two stripes, outward for S and
# inward and 0.1 um lower for G, since a 0.3 um finger's stripe holds no via and its gate bar runs
# inward over it), metal2 up to the S bar or down to the G bar; the S bar's via stack at the
# outermost stripe to the S stub, the G bar's at the innermost G stripe to the G bus; the top gate
# contacts joined to the VCAS line, the bottom ones joined to each other
set bus_y [dict create]
set cas_g [dict create]
set port_s [dict create]
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [csmap::cascode $b] w l nf
        lassign [csmap::cascode_place $p $b] side slot yc
        set wf [expr {$w / $nf}]
        if {$nf > 1 && $wf < 0.6 - 1e-9} { fail "cascode of bit $b: fingers of $wf um hold no via1 between two gates" }
        set uc [expr {$CAS_UC + (1.8 + $CAS_FP * ($nf - 1)) / 2.0}]
        set ys [expr {$yc + $CAS_DS}]
        set yg [expr {$yc + [dict get $CAS_DG $side]}]
        set us {}; set ug {}
        for {set j 0} {$j <= $nf} {incr j} {
            set u [expr {$uc + ($j - $nf / 2.0) * $CAS_FP}]
            set uv $u; set yv1 $yc
            if {$nf == 1} {
                set uv [expr {$j == 0 ? $u - 0.35 : $u + 0.35}]
                if {$j == 1} { set yv1 [expr {$yc - 0.1}] }
                set ua [expr {$j == 0 ? $uv - 0.15 : $u + 0.13}]
                set ub [expr {$j == 0 ? $u - 0.13 : $uv + 0.15}]
                urect metal1 $side $ua $ub [expr {min($yv1 - 0.15, $yc - 0.08)}] [expr {max($yv1 + 0.15, $yc + 0.08)}]
            }
            urect via1 $side [expr {$uv - 0.1}] [expr {$uv + 0.1}] [expr {$yv1 - 0.1}] [expr {$yv1 + 0.1}]
            if {$j % 2 == 0} {
                lappend us $uv
                urect metal2 $side [expr {$uv - 0.13}] [expr {$uv + 0.13}] [expr {$yv1 - 0.15}] [expr {$ys + 0.15}]
            } else {
                lappend ug $uv
                urect metal2 $side [expr {$uv - 0.13}] [expr {$uv + 0.13}] [expr {$yg - 0.15}] [expr {$yv1 + 0.15}]
            }
        }
        set us0 [lindex $us 0]
        set ug1 [lindex $ug end]
        urect metal2 $side [expr {$us0 - 0.13}] [expr {[lindex $us end] + 0.13}] [expr {$ys - 0.15}] [expr {$ys + 0.15}]
        urect metal2 $side [expr {[lindex $ug 0] - 0.13}] [expr {$ug1 + 0.13}] [expr {$yg - 0.15}] [expr {$yg + 0.15}]
        # S: via2 on the outermost stripe, via3 0.44 um outward, metal4 stub to the block edge
        urect via2 $side [expr {$us0 - 0.1}] [expr {$us0 + 0.1}] [expr {$ys - 0.1}] [expr {$ys + 0.1}]
        urect metal3 $side [expr {$us0 - 0.585}] [expr {$us0 + 0.145}] [expr {$ys - 0.1}] [expr {$ys + 0.1}]
        urect via3 $side [expr {$us0 - 0.54}] [expr {$us0 - 0.34}] [expr {$ys - 0.1}] [expr {$ys + 0.1}]
        urect metal4 $side 0 [expr {$us0 - 0.29}] [expr {$ys - 0.1}] [expr {$ys + 0.1}]
        dict set port_s S${p}_$b [list [ux $side 0.3] $ys]
        # G: via2 on the innermost G stripe, via3 0.44 um inward; the bus starts there
        urect via2 $side [expr {$ug1 - 0.1}] [expr {$ug1 + 0.1}] [expr {$yg - 0.1}] [expr {$yg + 0.1}]
        urect metal3 $side [expr {$ug1 - 0.145}] [expr {$ug1 + 0.585}] [expr {$yg - 0.1}] [expr {$yg + 0.1}]
        urect via3 $side [expr {$ug1 + 0.34}] [expr {$ug1 + 0.54}] [expr {$yg - 0.1}] [expr {$yg + 0.1}]
        dict set bus_y $p,$b $yg
        dict set cas_g $p,$b [list $side [ux $side [expr {$ug1 + 0.29}]]]
        # gate: the top contacts joined in metal1, out to a via1 on the VCAS line; the bottom ones
        # joined (each alone is under Metal1's least area)
        set yp [expr {$yc + $wf / 2.0 + 0.22}]
        set ypb [expr {$yc - $wf / 2.0 - 0.22}]
        set ug0 [expr {$uc + (0.5 - $nf / 2.0) * $CAS_FP}]
        set ugn [expr {$uc + ($nf - 0.5 - $nf / 2.0) * $CAS_FP}]
        urect metal1 $side [expr {$ug0 - 0.23}] [expr {$U_VCAS + 0.15}] [expr {$yp - 0.08}] [expr {$yp + 0.08}]
        urect metal1 $side [expr {$U_VCAS - 0.15}] [expr {$U_VCAS + 0.15}] [expr {$yp - 0.15}] [expr {$yp + 0.15}]
        urect via1 $side [expr {$U_VCAS - 0.1}] [expr {$U_VCAS + 0.1}] [expr {$yp - 0.1}] [expr {$yp + 0.1}]
        urect metal1 $side [expr {$ug0 - 0.3}] [expr {$ugn + 0.3}] [expr {$ypb - 0.08}] [expr {$ypb + 0.08}]
    }
}
# each side's VCAS line, n-well and n-well tap strip; metal2 from the strip over the substrate
# ring to the n-well ring at four slot boundaries; the VCAS lines meet in metal5 along the bottom,
# under the lowest cascodes' G buses
set y_vcas [expr {$ybot + 0.6}]
foreach side {left right} {
    urect metal2 $side [expr {$U_VCAS - 0.15}] [expr {$U_VCAS + 0.15}] [expr {$y_vcas - 0.15}] [expr {$ytop - 0.4}]
    urect via2 $side [expr {$U_VCAS - 0.1}] [expr {$U_VCAS + 0.1}] [expr {$y_vcas - 0.1}] [expr {$y_vcas + 0.1}]
    urect metal3 $side [expr {$U_VCAS - 0.145}] [expr {$U_VCAS + 0.585}] [expr {$y_vcas - 0.1}] [expr {$y_vcas + 0.1}]
    urect via3 $side [expr {$U_VCAS + 0.34}] [expr {$U_VCAS + 0.54}] [expr {$y_vcas - 0.1}] [expr {$y_vcas + 0.1}]
    urect metal4 $side [expr {$U_VCAS + 0.295}] [expr {$U_VCAS + 1.025}] [expr {$y_vcas - 0.1}] [expr {$y_vcas + 0.1}]
    urect via4 $side [expr {$U_VCAS + 0.78}] [expr {$U_VCAS + 0.98}] [expr {$y_vcas - 0.1}] [expr {$y_vcas + 0.1}]
    urect nwell $side $CAS_UC $U_NW [expr {$ybot + 0.3}] [expr {$ytop - 0.3}]
    urect ntap $side [expr {$U_TAP - 0.25}] [expr {$U_TAP + 0.25}] [expr {$ybot + 0.6}] [expr {$ytop - 0.6}]
    urect ntapc $side [expr {$U_TAP - 0.15}] [expr {$U_TAP + 0.15}] [expr {$ybot + 0.7}] [expr {$ytop - 0.7}]
    urect metal1 $side [expr {$U_TAP - 0.3}] [expr {$U_TAP + 0.3}] [expr {$ybot + 0.6}] [expr {$ytop - 0.6}]
    set uring [expr {$CW + $edge - $rn}]
    foreach k {2 6 10 14} {
        set yj [expr {$gy / 2.0 + ($k - 8) * $csmap::TILE_PITCH}]
        urect metal2 $side [expr {$U_TAP - 0.25}] [expr {$uring + 0.25}] [expr {$yj - 0.2}] [expr {$yj + 0.2}]
        foreach u [list $U_TAP $uring] {
            urect via1 $side [expr {$u - 0.1}] [expr {$u + 0.1}] [expr {$yj - 0.1}] [expr {$yj + 0.1}]
        }
    }
}
rect metal5 [ux left [expr {$U_VCAS + 0.73}]] [expr {$y_vcas - 0.1}] [ux right [expr {$U_VCAS + 0.73}]] [expr {$y_vcas + 0.1}]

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

# metal4: each group's bus at its cascode's G height (above); VGB headers at the lower slot of the
# two ring rows, where no group track runs under them; the VM line at the master row's upper slot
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
# group buses: from the cascode (sub-DACs 0 and 1 on the left, 2 and 3 on the right) to the
# group's farthest track, labelled G{p}_{b} over the VCAS line
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        if {![dict exists $cols $p,$b]} { fail "group G${p}_$b has no track" }
        set xs [dict get $cols $p,$b]
        set yb [dict get $bus_y $p,$b]
        lassign [dict get $cas_g $p,$b] side xg
        if {$side eq "left"} {
            set xa $xg; set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        } else {
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]; set xb $xg
        }
        rect metal4 $xa [expr {$yb - 0.1}] $xb [expr {$yb + 0.1}]
        set xl [ux $side $U_VCAS]
        box values [um $xl] [um $yb] [um $xl] [um $yb]
        label G${p}_$b center metal4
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
port_label VCAS metal5 [expr {$gx / 2.0}] $y_vcas 5
set idx 6
for {set p 0} {$p < $csmap::NSUB} {incr p} {
    for {set b 0} {$b < $csmap::NBIT} {incr b} {
        lassign [dict get $port_s S${p}_$b] xl yl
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
