# cs_array common-centroid map and netlist writer: tclsh tcl/array_map.tcl ?out.spice?
#
# The map is data: a dict keyed "row,col" (ring included) whose value is a site record
#   {U p b}  unit of sub-DAC p, bit b      (drain S{p}_{b}, gate VGB)
#   {M}      master, diode connected       (gate = drain = VM)
#   {D}      dummy                         (gate, drain, source at VDDA)
# The same dict drives the layout generator layout/cs_array.tcl, so netlist and layout cannot drift.
#
# Drawn orientation: a map row is a column of the layout (x), a map column a row of the layout (y);
# every unit lies with its channel along x.

namespace eval csmap {
    # unit device (see the header of the written netlist for the sizing)
    variable W 0.5          ;# um
    variable L 10.0         ;# um
    # drawn site pitch, from the kit's generated cell (11.3 x 1.24 um, channel along x)
    variable PROW 11.3      ;# um from one map row to the next (layout x): cells abut end to end
    variable PCOL 1.42      ;# um from one map column to the next (layout y): 1.24 + 0.18 poly space
    # n-well tap strips between layout columns, before these map rows (LU.a: no p+ more than
    # 20 um from a tie); placed symmetrically, so the centroids stay where the map puts them
    variable TAPS {3 6 9 12 15}
    variable TAPGAP 1.5     ;# um added at each strip
    # grid inside the dummy ring
    variable NROW 16        ;# four rows per sub-DAC, mirrored about the centre
    variable NCOL 65        ;# 64 unit columns + one master column
    variable NSUB 4
    variable NBIT 8
    variable NMAST 16
    # row pattern of the upper half; palindromic, so the lower half is its point image
    variable ROWPAT {0 1 2 3 3 2 1 0}
    # tap rings in the layout: ring centre lines 1.5 um (n-well tap) and 3.8 um (substrate tap)
    # outside the site grid, each 1 um wide
    variable RING_N 1.5
    variable RING_P 3.8
    # one PMOS cascode a group, between its unit drains (node G{p}_{b}) and its S net, gate VCAS:
    # width CAS_W0 * 2^b, so every cascode runs at the same current density; CAS_NF fingers a bit
    # (bit 0 first), few, since Magic extracts a device a finger
    variable CAS_W0 0.30    ;# um, bit 0; bit 7 38.4 um = 8 x 4.8 um (fits one 6.48 um tile pitch), weak inversion at ss_cold
    variable CAS_L 0.5      ;# um: gain about 90 at ss_cold (0.2 um: 60) for 15 mV more V_dsat
    variable CAS_NF {1 1 1 1 1 2 4 8}  ;# 4.8 um fingers from bit 4 up: 19 a sub-DAC, 76 in all
    # Cascode columns, one beside each edge of the array where its S nets leave: sub-DACs 0 and 1
    # on the left, 2 and 3 on the right, 16 a side in tile order, one slot a cascode at the
    # switch-cell tile pitch (103.7 um / 16 tiles), each cascode under its own S exit
    variable TILE_PITCH 6.48 ;# um
}

# Place of the cascode of group (p, b) in tile order: {side slot y}. side is left (sub-DACs 0 and
# 1) or right (2 and 3); slot 0..15 counts from the bottom of its side, bit b in slots 2b and
# 2b + 1 (sub-DAC 0 or 2 in the lower, 1 or 3 in the upper), so the right side is the left's
# mirror and D_b reaches two adjacent tiles a side; y is the slot's centre in um in the drawn
# coordinates of site_xy, the 16 slots centred on the block's height (grid and both tap rings).
proc csmap::cascode_place {p b} {
    variable NSUB; variable NBIT; variable TILE_PITCH; variable RING_P
    if {$p < 0 || $p >= $NSUB || $b < 0 || $b >= $NBIT} { error "no cascode group $p $b" }
    set side [expr {$p < $NSUB / 2 ? "left" : "right"}]
    set slot [expr {2 * $b + $p % 2}]
    lassign [grid_size] gx gy
    set nslot [expr {2 * $NBIT}]
    set height [expr {$gy + 2 * ($RING_P + 0.5)}]
    if {$nslot * $TILE_PITCH > $height + 1e-9} {
        error "map: $nslot slots at $TILE_PITCH um do not fit the block's height of $height um"
    }
    set y [expr {$gy / 2.0 + ($slot + 0.5 - $nslot / 2.0) * $TILE_PITCH}]
    return [list $side $slot $y]
}

# Cascode of bit b: {w l nf} in um
proc csmap::cascode {b} {
    variable CAS_W0; variable CAS_L; variable CAS_NF
    return [list [expr {$CAS_W0 * (1 << $b)}] $CAS_L [lindex $CAS_NF $b]]
}

# trailing zeros of n > 0
proc csmap::tz {n} {
    set t 0
    while {($n & 1) == 0} { set n [expr {$n >> 1}]; incr t }
    return $t
}

# Build the map. Inner site (i,j) sits at grid (i+1, j+1); the ring is row 0,
# row NROW+1, column 0 and column NCOL+1.
proc csmap::build {} {
    variable NROW; variable NCOL; variable NSUB; variable NBIT; variable NMAST; variable ROWPAT
    if {$NROW != 2 * [llength $ROWPAT] || $NMAST != $NROW || $NCOL % 2 != 1} {
        error "map: geometry does not match the row pattern"
    }
    set map [dict create]
    # ring and every site start as dummies
    for {set r 0} {$r <= $NROW + 1} {incr r} {
        for {set c 0} {$c <= $NCOL + 1} {incr c} { dict set map $r,$c {D} }
    }
    set jc [expr {($NCOL - 1) / 2}]           ;# master column (inner index)
    for {set i 0} {$i < $NROW} {incr i} { dict set map [expr {$i + 1}],[expr {$jc + 1}] {M} }
    # unit columns in sequence order: right of the masters, then left, so that
    # the sequence ends beside the master column
    set cols {}
    for {set j [expr {$jc + 1}]} {$j < $NCOL} {incr j} { lappend cols $j }
    for {set j 0} {$j < $jc} {incr j} { lappend cols $j }
    set npair [expr {(1 << ($NBIT - 1))}]     ;# 128 mirrored pairs a sub-DAC
    for {set p 0} {$p < $NSUB} {incr p} {
        # upper-half rows of sub-DAC p, in sequence order
        set rows {}
        for {set i 0} {$i < $NROW / 2} {incr i} {
            if {[lindex $ROWPAT $i] == $p} { lappend rows $i }
        }
        set k 0
        foreach i $rows {
            foreach j $cols {
                if {$k >= $npair} { error "map: more sites than pairs in sub-DAC $p" }
                set t [tz [expr {$k + 1}]]
                set iu $i; set ju $j
                set il [expr {$NROW - 1 - $i}]; set jl [expr {$NCOL - 1 - $j}]
                if {$t < $NBIT - 1} {
                    # ruler sequence: k+1 odd -> MSB, then every 2nd, 4th ... -> next bits
                    set b [expr {$NBIT - 1 - $t}]
                    dict set map [expr {$iu + 1}],[expr {$ju + 1}] [list U $p $b]
                    dict set map [expr {$il + 1}],[expr {$jl + 1}] [list U $p $b]
                } else {
                    # last pair: bit 0 beside the centre, its image stays a dummy
                    dict set map [expr {$iu + 1}],[expr {$ju + 1}] [list U $p 0]
                }
                incr k
            }
        }
        if {$k != $npair} { error "map: sub-DAC $p has $k pairs, expected $npair" }
    }
    return $map
}

# Drawn centre of site (r,c) in um, lower left site grid corner at 0,0: {x y}
proc csmap::site_xy {r c} {
    variable PROW; variable PCOL; variable TAPS; variable TAPGAP
    set n 0
    foreach t $TAPS { if {$r >= $t} { incr n } }
    return [list [expr {($r + 0.5) * $PROW + $n * $TAPGAP}] [expr {($c + 0.5) * $PCOL}]]
}

# Drawn size of the site grid, rings excluded: {width height} in um
proc csmap::grid_size {} {
    variable PROW; variable PCOL; variable TAPS; variable TAPGAP; variable NROW; variable NCOL
    return [list [expr {($NROW + 2) * $PROW + [llength $TAPS] * $TAPGAP}] [expr {($NCOL + 2) * $PCOL}]]
}

# Drawn unit centres of every group, relative to the centre of the site grid:
# dict {p b} -> list of {x y} in um
proc csmap::group_xy {map} {
    lassign [grid_size] gx gy
    set out [dict create]
    dict for {rc s} $map {
        if {[lindex $s 0] ne "U"} continue
        lassign [split $rc ,] r c
        lassign [site_xy $r $c] x y
        dict lappend out [lrange $s 1 2] [list [expr {$x - $gx / 2.0}] [expr {$y - $gy / 2.0}]]
    }
    return $out
}

# Centroid and second moment of a list of {x y}: {xc yc mxx myy}, the moments about the grid centre
proc csmap::moments {pts} {
    set n [llength $pts]
    if {$n == 0} { error "moments of no points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set syy 0.0
    foreach pt $pts {
        lassign $pt x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set syy [expr {$syy + $y * $y}]
    }
    return [list [expr {$sx / $n}] [expr {$sy / $n}] [expr {$sxx / $n}] [expr {$syy / $n}]]
}

# The DC transfer (256 codes) of the whole DAC when each unit carries 1 + g(x, y): every code
# sets the same bits in all four sub-DACs. kind linear: g = k (x + y); quadratic: g = k (x^2 / ex +
# y^2 / ey), the same size at the grid's edge (ex, ey: half width and half height); k = slope
# (fraction per um). Returns the list of 256 outputs in units.
proc csmap::gradient_transfer {map kind slope} {
    variable NBIT
    lassign [grid_size] gx gy
    set ex [expr {$gx / 2.0}]; set ey [expr {$gy / 2.0}]
    set weight [lrepeat $NBIT 0.0]
    dict for {key pts} [group_xy $map] {
        lassign $key p b
        set sum 0.0
        foreach pt $pts {
            lassign $pt x y
            switch -- $kind {
                linear { set g [expr {$slope * ($x + $y)}] }
                quadratic { set g [expr {$slope * ($x * $x / $ex + $y * $y / $ey)}] }
                default { error "gradient kind '$kind' is neither linear nor quadratic" }
            }
            set sum [expr {$sum + 1.0 + $g}]
        }
        lset weight $b [expr {[lindex $weight $b] + $sum}]
    }
    set values {}
    for {set code 0} {$code < (1 << $NBIT)} {incr code} {
        set v 0.0
        for {set b 0} {$b < $NBIT} {incr b} {
            if {($code >> $b) & 1} { set v [expr {$v + [lindex $weight $b]}] }
        }
        lappend values $v
    }
    return $values
}

# Weight error of every bit (all four sub-DACs together, as the DAC sums them) under the linear and
# the quadratic gradient of gradient_transfer at the given slope, in LSB (4 units): from the
# bit's centroid and second moment against those of all units. dict b -> {lin quad n xc yc mxx myy}
proc csmap::bit_errors {map slope} {
    variable NBIT
    lassign [grid_size] gx gy
    set ex [expr {$gx / 2.0}]; set ey [expr {$gy / 2.0}]
    set bits [dict create]
    set all {}
    dict for {key pts} [group_xy $map] {
        dict lappend bits [lindex $key 1] {*}$pts
        lappend all {*}$pts
    }
    lassign [moments $all] ax ay axx ayy
    set out [dict create]
    for {set b 0} {$b < $NBIT} {incr b} {
        if {![dict exists $bits $b]} { error "bit $b has no units" }
        set pts [dict get $bits $b]
        set n [llength $pts]
        lassign [moments $pts] xc yc mxx myy
        set lin [expr {$n * $slope * (($xc - $ax) + ($yc - $ay)) / 4.0}]
        set quad [expr {$n * $slope * (($mxx - $axx) / $ex + ($myy - $ayy) / $ey) / 4.0}]
        dict set out $b [list $lin $quad $n $xc $yc $mxx $myy]
    }
    return $out
}

# Count the sites of every group and report each group's centroid offset from
# the array centre, in site pitches. Returns the number of groups whose count is wrong.
proc csmap::check {map {chan stdout}} {
    variable NROW; variable NCOL; variable NSUB; variable NBIT; variable NMAST
    set r0 [expr {($NROW + 1) / 2.0}]; set c0 [expr {($NCOL + 1) / 2.0}]
    set acc [dict create]
    dict for {rc s} $map {
        lassign [split $rc ,] r c
        set key [lrange $s 0 2]
        dict lappend acc $key [list $r $c]
    }
    set bad 0
    puts $chan [format "%-8s %5s %9s %9s" group count drow dcol]
    set keys {}
    for {set p 0} {$p < $NSUB} {incr p} {
        for {set b [expr {$NBIT - 1}]} {$b >= 0} {incr b -1} { lappend keys [list U $p $b] }
    }
    lappend keys M D
    foreach key $keys {
        set pts [expr {[dict exists $acc $key] ? [dict get $acc $key] : {}}]
        set n [llength $pts]; set sr 0.0; set sc 0.0
        foreach pt $pts { set sr [expr {$sr + [lindex $pt 0]}]; set sc [expr {$sc + [lindex $pt 1]}] }
        if {$n > 0} { set dr [expr {$sr / $n - $r0}]; set dc [expr {$sc / $n - $c0}] } else { set dr 0; set dc 0 }
        if {[lindex $key 0] eq "U"} {
            set want [expr {1 << [lindex $key 2]}]; set name "S[lindex $key 1]_[lindex $key 2]"
        } elseif {$key eq "M"} { set want $NMAST; set name master } else { set want $n; set name dummy }
        if {$n != $want} { incr bad; puts $chan "ERROR $name has $n sites, expected $want" }
        puts $chan [format "%-8s %5d %9.3f %9.3f" $name $n $dr $dc]
    }
    return $bad
}

# Write the netlist. cmd is the command line recorded in the header.
proc csmap::write {map fname cmd} {
    variable W; variable L; variable PROW; variable PCOL; variable NROW; variable NCOL; variable TILE_PITCH
    variable NSUB; variable NBIT; variable RING_N; variable RING_P
    set ports {VDDA VSSA VM VGB VCAS}
    for {set p 0} {$p < $NSUB} {incr p} {
        for {set b 0} {$b < $NBIT} {incr b} { lappend ports "S${p}_$b" }
    }
    set f [open $fname w]
    puts $f "* cs_array: 1020 unit PMOS current sources, 16 masters, dummy ring, tap rings"
    puts $f "* Generated by tcl/array_map.tcl, do not edit; command: $cmd"
    puts $f "*"
    puts $f "* Unit sg13_lv_pmos W/L = $W/$L um at 98.04 nA (quarter LSB of 100 uA / 255):"
    puts $f "*   long L for V_A and for a low gm/I (about 9.3 /V tt, 10.7 /V ss_cold), so VT"
    puts $f "*   mismatch 2.2 mV/sqrt(5 um2) x gm/I, W error 4 nm / 0.5 um and beta 0.33 %/sqrt(5)"
    puts $f "*   add to sigma(I)/I = 1.2 % tt, 1.3 % ss_cold (budget 1.5 %)."
    puts $f "*   V_dsat about 0.20 V tt, 0.17 V ss_cold. Gate leakage is about 6 pA a unit, 6 nA"
    puts $f "*   out of VGB for the array at tt (13 nA ff_hot): a VGB filter resistor R shifts the"
    puts $f "*   full scale by about -0.06 % per 10 kOhm of R at tt."
    puts $f "* Each unit is its own instance so that the kit draws its own mismatch."
    puts $f "* Grid [expr {$NROW + 2}] rows x [expr {$NCOL + 2}] columns of sites, instance names x<kind>_r<row>_c<col>."
    puts $f "* Drawn by layout/cs_array.tcl from the same map: a map row is a layout column ($PROW um"
    puts $f "* pitch along x, the channel direction, with n-well tap strips between some columns), a map"
    puts $f "* column a layout row ($PCOL um along y)."
    puts $f "* Sub-DAC rows (inner rows 0..15): 0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 0; masters in the"
    puts $f "* centre column; bits placed in point-mirrored pairs, so every group's centroid"
    puts $f "* is the array centre (bit 0, a single unit, sits beside it)."
    puts $f "* Dummies: gate, drain and source at VDDA, they carry nothing."
    puts $f ".subckt cs_array [join $ports { }]"
    for {set r [expr {$NROW + 1}]} {$r >= 0} {incr r -1} {
        puts $f "* row $r"
        for {set c 0} {$c <= $NCOL + 1} {incr c} {
            set s [dict get $map $r,$c]
            set pos [format "r%02d_c%02d" $r $c]
            switch -- [lindex $s 0] {
                U {
                    lassign $s - p b
                    puts $f "xu_$pos G${p}_$b VGB VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ unit of group ${p}_$b"
                }
                M { puts $f "xm_$pos VM VM VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ master, 16 = bias sink / unit" }
                D { puts $f "xd_$pos VDDA VDDA VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ dummy" }
            }
        }
    }
    puts $f "* cascodes, one a group: unit drains G{p}_{b} to S{p}_{b}, gate VCAS, width scaled with 2^b, so"
    puts $f "* every cascode runs at the same current density; few fingers, since the extraction keeps a"
    puts $f "* device a finger. Drawn in a column beside each edge (sub-DACs 0 and 1 left, 2 and 3 right),"
    puts $f "* $TILE_PITCH um apart in tile order: bit b in slots 2b and 2b + 1 from the bottom, so each S net"
    puts $f "* is a short stub to its exit at the block edge and the group node carries the long track."
    for {set p 0} {$p < $NSUB} {incr p} {
        for {set b 0} {$b < $NBIT} {incr b} {
            lassign [cascode $b] w l nf
            puts $f "xc_${p}_$b S${p}_$b VCAS G${p}_$b nw sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf \$ cascode S${p}_$b"
        }
    }
    # tap rings: one instance a side; the n-well of all units is net nw
    # drawn ring sides, 1 um wide: along layout x (map rows) and along layout y (map columns)
    lassign [grid_size] gx gy
    puts $f "* n-well tap ring to VDDA, one instance a side; R is the kit value for the strip"
    foreach side {s n} { set l [format %.1f [expr {$gx + 2 * $RING_N}]]; puts $f "xnt_$side nw VDDA ntap1 R=[format %.2f [expr {262.8 / $l}]] w=1u l=${l}u \$ ring side $side" }
    foreach side {w e} { set l [format %.1f [expr {$gy + 2 * $RING_N}]]; puts $f "xnt_$side nw VDDA ntap1 R=[format %.2f [expr {262.8 / $l}]] w=1u l=${l}u \$ ring side $side" }
    puts $f "* substrate tap ring to VSSA, outside the n-well"
    foreach side {s n} { set l [format %.1f [expr {$gx + 2 * $RING_P}]]; puts $f "xpt_$side sub VSSA ptap1 R=[format %.2f [expr {262.8 / $l}]] w=1u l=${l}u \$ ring side $side" }
    foreach side {w e} { set l [format %.1f [expr {$gy + 2 * $RING_P}]]; puts $f "xpt_$side sub VSSA ptap1 R=[format %.2f [expr {262.8 / $l}]] w=1u l=${l}u \$ ring side $side" }
    puts $f "* No wire loads here: the drawn array is extracted (signoff/cs_array.toml)."
    puts $f ".ends cs_array"
    close $f
}

proc csmap::main {argv} {
    set here [file dirname [file normalize [info script]]]
    set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here .. spice cs_array.spice]}]
    set map [build]
    set bad [check $map]
    set cmd "tclsh tcl/array_map.tcl"
    if {[llength $argv] > 0} { append cmd " [join $argv { }]" }
    write $map $out $cmd
    set n [dict size $map]
    puts "sites $n, written [file normalize $out]"
    if {$bad} { puts stderr "map check failed: $bad groups"; exit 1 }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    csmap::main $argv
}
