# cs_array common-centroid map and netlist writer: tclsh tcl/array_map.tcl ?out.spice?
#
# The map is data: a dict keyed "row,col" (ring included) whose value is a site record
#   {U p b}  unit of sub-DAC p, bit b      (drain S{p}_{b}, gate VGB)
#   {M}      master, diode connected       (gate = drain = VM)
#   {D}      dummy                         (gate, drain, source at VDDA)
# The same dict is meant to drive the layout generator later.

namespace eval csmap {
    # unit device (see the header of the written netlist for the sizing)
    variable W 0.5          ;# um
    variable L 10.0         ;# um
    # site pitch assumed for the wire estimate: L runs along y
    variable PX 1.6         ;# um, diffusion 0.5 + contacts and spacing
    variable PY 11.6        ;# um, gate 10 + two contacted ends
    # grid inside the dummy ring
    variable NROW 16        ;# four rows per sub-DAC, mirrored about the centre
    variable NCOL 65        ;# 64 unit columns + one master column
    variable NSUB 4
    variable NBIT 8
    variable NMAST 16
    # row pattern of the upper half; palindromic, so the lower half is its point image
    variable ROWPAT {0 1 2 3 3 2 1 0}
    # wire load: metal2 over n-well, 0.2 um wide, kit extraction data
    # 18.18 aF/um2 area, 34.80 aF/um fringe each edge -> 0.073 fF/um
    variable CWIRE 0.073e-15 ;# F/um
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

# Wire estimate of every S net: along each of its rows from the first to the
# last unit, plus one vertical strap over the rows it uses. Returns dict net -> um.
proc csmap::wires {map} {
    variable PX; variable PY
    set span [dict create]
    dict for {rc s} $map {
        if {[lindex $s 0] ne "U"} continue
        lassign [split $rc ,] r c
        set net "S[lindex $s 1]_[lindex $s 2]"
        dict lappend span $net [list $r $c]
    }
    set len [dict create]
    dict for {net pts} $span {
        set rows [dict create]
        foreach pt $pts { dict lappend rows [lindex $pt 0] [lindex $pt 1] }
        set l 0.0
        dict for {r cs} $rows {
            set cs [lsort -integer $cs]
            set l [expr {$l + ([lindex $cs end] - [lindex $cs 0] + 1) * $PX}]
        }
        set rs [lsort -integer [dict keys $rows]]
        set l [expr {$l + ([lindex $rs end] - [lindex $rs 0] + 1) * $PY}]
        dict set len $net $l
    }
    return $len
}

proc csmap::fmtc {c} { return [format "%.1ff" [expr {$c * 1e15}]] }

# Write the netlist. cmd is the command line recorded in the header.
proc csmap::write {map fname cmd} {
    variable W; variable L; variable PX; variable PY; variable NROW; variable NCOL
    variable NSUB; variable NBIT; variable CWIRE
    set ports {VDDA VSSA VM VGB}
    for {set p 0} {$p < $NSUB} {incr p} {
        for {set b 0} {$b < $NBIT} {incr b} { lappend ports "S${p}_$b" }
    }
    set len [wires $map]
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
    puts $f "* Grid [expr {$NROW + 2}] x [expr {$NCOL + 2}] sites, pitch $PX x $PY um (L along y), instance names"
    puts $f "* x<kind>_r<row>_c<col>, row 0 / col 0 at the lower left ring corner."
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
                    puts $f "xu_$pos S${p}_$b VGB VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ unit S${p}_$b"
                }
                M { puts $f "xm_$pos VM VM VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ master, 16 = bias sink / unit" }
                D { puts $f "xd_$pos VDDA VDDA VDDA nw sg13_lv_pmos w=${W}u l=${L}u \$ dummy" }
            }
        }
    }
    # tap rings: one instance a side; the n-well of all units is net nw
    set wx [format %.1f [expr {($NCOL + 2) * $PX}]]
    set wy [format %.1f [expr {($NROW + 2) * $PY}]]
    puts $f "* n-well tap ring to VDDA, one instance a side; R is the kit value for the strip"
    foreach side {s n} { puts $f "xnt_$side nw VDDA ntap1 R=[format %.2f [expr {262.8 * 0.78 / $wx}]] w=0.78u l=${wx}u \$ ring side $side" }
    foreach side {w e} { puts $f "xnt_$side nw VDDA ntap1 R=[format %.2f [expr {262.8 * 0.78 / $wy}]] w=0.78u l=${wy}u \$ ring side $side" }
    puts $f "* substrate tap ring to VSSA, outside the n-well"
    foreach side {s n} { puts $f "xpt_$side sub VSSA ptap1 R=[format %.2f [expr {262.8 * 0.78 / $wx}]] w=0.78u l=${wx}u \$ ring side $side" }
    foreach side {w e} { puts $f "xpt_$side sub VSSA ptap1 R=[format %.2f [expr {262.8 * 0.78 / $wy}]] w=0.78u l=${wy}u \$ ring side $side" }
    puts $f "* Wire loads, metal2 over the n-well at [format %.3f [expr {$CWIRE * 1e15}]] fF/um (kit extraction data: 18.18 aF/um2"
    puts $f "* area, 34.80 aF/um fringe each edge, 0.2 um line). S net: each row run from its first"
    puts $f "* to its last unit plus one vertical strap over its rows. The wire lies over the n-well,"
    puts $f "* so the load goes to VDDA."
    set tot 0.0
    for {set p 0} {$p < $NSUB} {incr p} {
        for {set b 0} {$b < $NBIT} {incr b} {
            set net "S${p}_$b"; set l [dict get $len $net]; set c [expr {$l * $CWIRE}]
            set tot [expr {$tot + $c}]
            puts $f "xcw_$net $net VDDA cparasitic c=[fmtc $c] \$ [format %.0f $l] um"
        }
    }
    # VGB: one metal2 line a row over the whole width plus a spine
    set lg [expr {($NROW + 2) * ($NCOL + 2) * $PX + ($NROW + 2) * $PY}]
    puts $f "* VGB: one metal2 line a row over the width plus a spine, [format %.0f $lg] um, over the n-well"
    puts $f "* to VDDA (a VGB load to VDDA follows the supply and keeps V_SG)."
    puts $f "xcw_VGB VGB VDDA cparasitic c=[fmtc [expr {$lg * $CWIRE}]]"
    puts $f "* S wire load in all: [fmtc $tot]"
    puts $f ".ends cs_array"
    close $f
    return $tot
}

proc csmap::main {argv} {
    set here [file dirname [file normalize [info script]]]
    set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here .. spice cs_array.spice]}]
    set map [build]
    set bad [check $map]
    set cmd "tclsh tcl/array_map.tcl"
    if {[llength $argv] > 0} { append cmd " [join $argv { }]" }
    set tot [write $map $out $cmd]
    set n [dict size $map]
    puts "sites $n, S wire load in all [fmtc $tot], written [file normalize $out]"
    if {$bad} { puts stderr "map check failed: $bad groups"; exit 1 }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    csmap::main $argv
}
