# clk_gen layout, drawn in Magic from the device table below (spice/clk_gen.spice, the same devices).
#
#   cd build/layout && CLK_GEN_GDS=../clk_gen.gds magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/clk_gen.tcl
#                                                            (make layout; writes build/clk_gen.gds)
#
# One kit-generated device a table row, channel along y, in two rows: NMOS on the bottom (gate
# contact on top), PMOS in one n-well on top (gate contact underneath), a routing channel between.
# From the bottom: VSSD rail on a substrate tap strip, the NMOS row, the channel, the PMOS row, VDDD
# rail on an n-well tap strip. Sources on a rail go straight to it in metal1. Every other terminal
# goes through a via to its net's horizontal metal3 track in the channel: NMOS terminals on metal2
# stubs, PMOS terminals on metal4 stubs, so stubs of the two rows never meet. A one-finger
# device's drain and source take their vias on metal1 pads 0.46 um beside the gate, so the three
# stubs of a device sit 0.46 um apart. VSSD and VDDD also have a track each (bottom and top of the
# channel), strapped to the rails at both ends, for any gate tied to a rail.
#
# Twin nodes (R9): the cell is mirror-symmetric about its centre line. The left half holds flip-flop
# 1 whole (its Q side, then its /Q side mirrored about the slave's keepers), the PH0 and PH2 chains
# and the en side of the gate latch; the right half holds each device's twin at the mirrored place
# with its drain and source swapped: flip-flop 2, its /Q side the image of flip-flop 1's Q side
# (s2b of s1, s2 of s1b). Each slave node meets its D gate, pre-driver and cross-coupled keeper in
# a few slots, so the four slave nodes are short and alike; the long routes are the D gate outputs
# (flip-flop 1's D gates read flip-flop 2), the clocks and the PH lines. The slave nodes, the
# pre-driver outputs and the PH lines have fixed tracks between VSSD shields; the rest are taken in
# twin pairs: twins whose intervals do not meet share a track, others take two adjacent ones. Clock
# drivers, reset buffer and PD inverter, which have no twins, sit in the middle. PH0 and PH1 leave
# on their tracks at the left edge, PH2 and PH3 at the right edge, all four tracks one length;
# the four buffer chains are identical copies.
#
# The device table names each terminal's net: changing a net there rewires the layout the same way
# as the schematic (tests/faults/*.patch).

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set out [expr {[info exists ::env(CLK_GEN_GDS)] ? $::env(CLK_GEN_GDS) : [file join $here .. build clk_gen.gds]}]

proc fail {msg} {
    puts stderr "clk_gen layout: $msg"
    exit 1
}

# name  kind  w(total, um)  fingers  l(um)  drain  gate  source   (bulk: VSSD for n, VDDD for p)
set DEVICES {
    XNP   n 0.15 1 0.13  pdb   PD     VSSD
    XPP   p 0.15 1 0.13  pdb   PD     VDDD
    XPS1  p 0.5  1 0.13  pa    CLK96  VDDD
    XPS2  p 0.5  1 0.13  en    PD     pa
    XPS3  p 0.5  1 0.13  pb    CLK96  VDDD
    XPS4  p 0.5  1 0.13  enb   pdb    pb
    XNL1  n 0.15 1 1.0   en    enb    VSSD
    XPL1  p 0.15 1 0.13  en    enb    VDDD
    XNL2  n 0.15 1 1.0   enb   en     VSSD
    XPL2  p 0.15 1 0.13  enb   en     VDDD
    XNC1  n 1.2  1 0.13  ckb   CLK96  nck
    XNG1  n 1.2  1 0.13  nck   en     VSSD
    XPC1  p 1.2  1 0.13  ckb   CLK96  VDDD
    XPG1  p 0.3  1 0.13  ckb   en     VDDD
    XNC2  n 1.2  1 0.13  ck    ckb    VSSD
    XPC2  p 2.4  1 0.13  ck    ckb    VDDD
    XNR1  n 0.6  1 0.13  rb    RST_N  VSSD
    XPR1  p 0.9  1 0.13  rb    RST_N  VDDD
    XNR2  n 0.9  1 0.13  r     rb     VSSD
    XPR2  p 1.35 1 0.13  r     rb     VDDD
    XPA11 p 0.45 1 0.13  na1   s2     VDDD
    XPA12 p 0.45 1 0.13  d1    rb     na1
    XNA11 n 0.3  1 0.13  d1    s2     VSSD
    XNA12 n 0.3  1 0.13  d1    rb     VSSD
    XPB11 p 0.45 1 0.13  d1b   s2b    VDDD
    XPB12 p 0.45 1 0.13  d1b   r      VDDD
    XNB11 n 0.3  1 0.13  d1b   s2b    nb1
    XNB12 n 0.3  1 0.13  nb1   r      VSSD
    XPA21 p 0.45 1 0.13  na2   s1b    VDDD
    XPA22 p 0.45 1 0.13  d2    rb     na2
    XNA21 n 0.3  1 0.13  d2    s1b    VSSD
    XNA22 n 0.3  1 0.13  d2    rb     VSSD
    XPB21 p 0.45 1 0.13  d2b   s1     VDDD
    XPB22 p 0.45 1 0.13  d2b   r      VDDD
    XNB21 n 0.3  1 0.13  d2b   s1     nb2
    XNB22 n 0.3  1 0.13  nb2   r      VSSD
    XNT11 n 0.3  1 0.13  d1    ckb    m1
    XPT11 p 0.3  1 0.13  d1    ck     m1
    XNT12 n 0.3  1 0.13  d1b   ckb    m1b
    XPT12 p 0.3  1 0.13  d1b   ck     m1b
    XPK11 p 0.45 1 0.13  pm1a  m1b    VDDD
    XPK12 p 0.45 1 0.13  m1    ckb    pm1a
    XNK12 n 0.3  1 0.13  m1    ck     nm1a
    XNK11 n 0.3  1 0.13  nm1a  m1b    VSSD
    XPK13 p 0.45 1 0.13  pm1b  m1     VDDD
    XPK14 p 0.45 1 0.13  m1b   ckb    pm1b
    XNK14 n 0.3  1 0.13  m1b   ck     nm1b
    XNK13 n 0.3  1 0.13  nm1b  m1     VSSD
    XNM11 n 1.2  1 0.13  q1m   m1b    VSSD
    XPM11 p 2.4  1 0.13  q1m   m1b    VDDD
    XNM12 n 1.2  1 0.13  q1mb  m1     VSSD
    XPM12 p 2.4  1 0.13  q1mb  m1     VDDD
    XNT13 n 1.2  1 0.13  q1m   ck     s1
    XPT13 p 1.2  1 0.13  q1m   ckb    s1
    XNT14 n 1.2  1 0.13  q1mb  ck     s1b
    XPT14 p 1.2  1 0.13  q1mb  ckb    s1b
    XPK15 p 0.45 1 0.13  ps1a  s1b    VDDD
    XPK16 p 0.45 1 0.13  s1    ck     ps1a
    XNK16 n 0.3  1 0.13  s1    ckb    ns1a
    XNK15 n 0.3  1 0.13  ns1a  s1b    VSSD
    XPK17 p 0.45 1 0.13  ps1b  s1     VDDD
    XPK18 p 0.45 1 0.13  s1b   ck     ps1b
    XNK18 n 0.3  1 0.13  s1b   ckb    ns1b
    XNK17 n 0.3  1 0.13  ns1b  s1     VSSD
    XNT21 n 0.3  1 0.13  d2    ckb    m2
    XPT21 p 0.3  1 0.13  d2    ck     m2
    XNT22 n 0.3  1 0.13  d2b   ckb    m2b
    XPT22 p 0.3  1 0.13  d2b   ck     m2b
    XPK21 p 0.45 1 0.13  pm2a  m2b    VDDD
    XPK22 p 0.45 1 0.13  m2    ckb    pm2a
    XNK22 n 0.3  1 0.13  m2    ck     nm2a
    XNK21 n 0.3  1 0.13  nm2a  m2b    VSSD
    XPK23 p 0.45 1 0.13  pm2b  m2     VDDD
    XPK24 p 0.45 1 0.13  m2b   ckb    pm2b
    XNK24 n 0.3  1 0.13  m2b   ck     nm2b
    XNK23 n 0.3  1 0.13  nm2b  m2     VSSD
    XNM21 n 1.2  1 0.13  q2m   m2b    VSSD
    XPM21 p 2.4  1 0.13  q2m   m2b    VDDD
    XNM22 n 1.2  1 0.13  q2mb  m2     VSSD
    XPM22 p 2.4  1 0.13  q2mb  m2     VDDD
    XNT23 n 1.2  1 0.13  q2m   ck     s2
    XPT23 p 1.2  1 0.13  q2m   ckb    s2
    XNT24 n 1.2  1 0.13  q2mb  ck     s2b
    XPT24 p 1.2  1 0.13  q2mb  ckb    s2b
    XPK25 p 0.45 1 0.13  ps2a  s2b    VDDD
    XPK26 p 0.45 1 0.13  s2    ck     ps2a
    XNK26 n 0.3  1 0.13  s2    ckb    ns2a
    XNK25 n 0.3  1 0.13  ns2a  s2b    VSSD
    XPK27 p 0.45 1 0.13  ps2b  s2     VDDD
    XPK28 p 0.45 1 0.13  s2b   ck     ps2b
    XNK28 n 0.3  1 0.13  s2b   ckb    ns2b
    XNK27 n 0.3  1 0.13  ns2b  s2     VSSD
    XNE0  n 1.2  1 0.13  a0    s1     VSSD
    XPE0  p 2.4  1 0.13  a0    s1     VDDD
    XNO0  n 2.5  2 0.13  PH0   a0     VSSD
    XPO0  p 5.0  2 0.13  PH0   a0     VDDD
    XNE1  n 1.2  1 0.13  a1    s2     VSSD
    XPE1  p 2.4  1 0.13  a1    s2     VDDD
    XNO1  n 2.5  2 0.13  PH1   a1     VSSD
    XPO1  p 5.0  2 0.13  PH1   a1     VDDD
    XNE2  n 1.2  1 0.13  a2    s1b    VSSD
    XPE2  p 2.4  1 0.13  a2    s1b    VDDD
    XNO2  n 2.5  2 0.13  PH2   a2     VSSD
    XPO2  p 5.0  2 0.13  PH2   a2     VDDD
    XNE3  n 1.2  1 0.13  a3    s2b    VSSD
    XPE3  p 2.4  1 0.13  a3    s2b    VDDD
    XNO3  n 2.5  2 0.13  PH3   a3     VSSD
    XPO3  p 5.0  2 0.13  PH3   a3     VDDD
}

# Rows, left half from the left edge to the middle; the right half is the twins, mirrored.
# The left half is flip-flop 1 whole. Its slave first: the Q side then the /Q side mirrored about
# the slave's keepers (a name with ~ is placed mirrored, as a right-half device is): output stage,
# pre-driver, the D gate that reads the slave node (d2b = NAND(s1), d2 = NOR(s1b)), slave gate,
# clock switch, keeper. Each slave node's loads sit beside it and its cross-coupled twin's keeper
# is the next slot over, so s1 and s1b are short mirror images, a0 and a2 likewise. Then the
# master, toward the middle so that the D gate outputs from flip-flop 2 have less to cross; its
# output drivers five slots apart, as the slave gates are, so that q1m and q1mb have one length.
# Between the inner PH chain and the master an empty stretch (+PHGAP, 1.0 um): PH0's chain has the
# cell edge beside it, so the inner chain's output stubs get nothing beside them either; 0.53 um
# from q1m's stubs they took 1.4 fF of it, PH2 (and PH1 of q2mb) 5 % over PH0 and PH3.
# The right half is flip-flop 2, the global mirror image, its /Q side where flip-flop 1's Q side
# is (s2b the image of s1, s2 of s1b), so PH0 and PH1 still leave at the left edge, PH2 and PH3
# at the right.
set N_LEFT {XNO0 XNE0 XNB22 XNB21 XNT13 XNK16 XNK15 ~XNK17 ~XNK18 ~XNT14 ~XNA21 ~XNA22 ~XNE2 ~XNO2
            +PHGAP XNM11 XNT11 XNK12 XNK11 ~XNK13 ~XNM12 ~XNK14 ~XNT12 XNL1}
set P_LEFT {XPO0 XPE0 XPB22 XPB21 XPT13 XPK16 XPK15 ~XPK17 ~XPK18 ~XPT14 ~XPA21 ~XPA22 ~XPE2 ~XPO2
            +PHGAP XPM11 XPT11 XPK12 XPK11 ~XPK13 ~XPM12 ~XPK14 ~XPT12 XPS1 XPS2 XPL1}
# The middle rows, left to right (~ mirrors a device here too). XNC2 is mirrored so that its VSSD
# strip, not its ck pad, faces XNC1's nck pad: two 0.465 um pads stand 0.2 um apart over 1.06 um
# there, against M1.e's 0.22 um.
set N_MID {XNG1 XNC1 ~XNC2 XNR1 XNR2 XNP}
set P_MID {XPG1 XPC1 XPC2 XPR1 XPR2 XPP}
# global twins: flip-flop 1's Q side and flip-flop 2's /Q side, flip-flop 1's /Q side and 2's Q side
set TWIN_DEV {
    XNT11 XNT22  XNK12 XNK24  XNK11 XNK23  XNM11 XNM22  XNO0 XNO3  XNE0 XNE3  XNB22 XNB12  XNB21 XNB11
    XNT13 XNT24  XNK16 XNK28  XNK15 XNK27  XNK17 XNK25  XNK18 XNK26  XNT14 XNT23  XNA21 XNA11
    XNA22 XNA12  XNE2 XNE1  XNO2 XNO1  XNM12 XNM21  XNK13 XNK21  XNK14 XNK22  XNT12 XNT21
    XPT11 XPT22  XPK12 XPK24  XPK11 XPK23  XPM11 XPM22  XPO0 XPO3  XPE0 XPE3  XPB22 XPB12  XPB21 XPB11
    XPT13 XPT24  XPK16 XPK28  XPK15 XPK27  XPK17 XPK25  XPK18 XPK26  XPT14 XPT23  XPA21 XPA11
    XPA22 XPA12  XPE2 XPE1  XPO2 XPO1  XPM12 XPM21  XPK13 XPK21  XPK14 XPK22  XPT12 XPT21
    XNL1 XNL2  XPS1 XPS3  XPS2 XPS4  XPL1 XPL2
}
# twin nets: a pair shares a track where their intervals do not meet, else takes adjacent ones
set TWIN_NET {
    PH0 PH3  PH2 PH1  a0 a3  a2 a1  s1 s2b  s1b s2  m1 m2b  m1b m2  q1m q2mb  q1mb q2m  d1 d2b
    d1b d2  en enb  pa pb  pm1a pm2b  nm1a nm2b  pm1b pm2a  nm1b nm2a  ps1a ps2b  ns1a ns2b
    ps1b ps2a  ns1b ns2a  na1 na2  nb1 nb2
}
# ports in the schematic's order; the PH outputs leave at an edge
set PORTS {VDDD VSSD CLK96 RST_N PD PH0 PH1 PH2 PH3}
set EDGE_NET {PH0 left PH1 left PH2 right PH3 right}

# vertical plan (um)
set RAIL 1.0        ;# VSSD rail and substrate tap strip, 0 to RAIL
set YNG 3.0         ;# NMOS gate contacts' centre; the tallest NMOS reaches 1.65 um below
set PITCH 0.46      ;# track pitch, metal3 0.2 um wide
set SIDE 1.2        ;# cell edge to the first device slot: rail straps there
set VP 0.46         ;# via pad offset of a one-finger device's drain and source from its gate
set PHGAP 1.0       ;# empty stretch between the inner PH chain and the master: PH0's chain has the edge

if {[catch {

# the table as a dict: name -> {kind w nf l d g s}
set dev [dict create]
foreach {name kind w nf l d g s} $DEVICES {
    if {[dict exists $dev $name]} { fail "$name twice in the table" }
    dict set dev $name [list $kind $w $nf $l $d $g $s]
}
set twin [dict create]
foreach {a b} $TWIN_DEV { dict set twin $a $b; dict set twin $b $a }
set netwin [dict create]
foreach {a b} $TWIN_NET { dict set netwin $a $b; dict set netwin $b $a }
set left_names [string map {~ ""} [lsearch -all -inline -not [concat $N_LEFT $P_LEFT] +*]]
set placed_names [concat $left_names [string map {~ ""} [concat $N_MID $P_MID]]]
foreach name $left_names { lappend placed_names [dict get $twin $name] }
if {[llength [lsort -unique $placed_names]] != [dict size $dev] || [llength $placed_names] != [dict size $dev]} {
    fail "rows place [llength $placed_names] devices, the table has [dict size $dev]"
}

# Geometry of a generated device about its origin (read off the kit's generator, channel along y):
# activ centre yc, stripe half height hs, stripe x xs, gate contact centre gc, active half width ax.
proc geom {kind wf nf l} {
    if {$kind eq "n"} { set yc -0.095 } else { set yc 0.095 }
    set hs [expr {$wf / 2.0 - 0.07}]
    set xs [expr {$nf == 2 ? 0.51 : 0.255}]
    set ax [expr {$nf == 2 ? 0.66 : 0.405}]
    if {$wf < 0.3} {
        # dog-bone diffusion around the contacts
        set hs 0.08
        if {$l > 0.5} {
            set yc -0.10; set xs 0.72; set ax 0.87; set gc 0.205
        } elseif {$kind eq "n"} {
            set yc -0.135; set xs 0.285; set ax 0.435; set gc 0.235
        } else {
            set yc 0.135; set xs 0.285; set ax 0.435; set gc -0.235
        }
        return [list $yc $hs $xs $gc $ax]
    }
    if {$kind eq "n"} { set gc [expr {$yc + $wf / 2.0 + 0.22}] } else { set gc [expr {$yc - $wf / 2.0 - 0.22}] }
    return [list $yc $hs $xs $gc $ax]
}
# x of a drain or source via (um from the gate); slot half width
proc stub_x {xs nf} { global VP; return [expr {$nf == 2 ? $xs : max($xs + 0.2, $VP)}] }
proc half_slot {name} {
    global dev
    lassign [dict get $dev $name] kind w nf l
    lassign [geom $kind [expr {$w / $nf}] $nf $l] yc hs xs gc ax
    return [expr {max([stub_x $xs $nf] + 0.23, $ax + 0.15)}]
}

# x of every device's origin, the middle devices centred on xc, the halves mirrored about it
proc row_x {left mid} {
    global twin
    set wmid 0.0
    foreach m $mid { set wmid [expr {$wmid + 2 * [half_slot [string trimleft $m ~]]}] }
    set pos [dict create]
    set x [expr {-$wmid / 2.0}]
    foreach m $mid {
        set n [string trimleft $m ~]
        set h [half_slot $n]
        dict set pos $n [list [expr {$x + $h}] [expr {$n ne $m}]]
        set x [expr {$x + 2 * $h}]
    }
    set x [expr {-$wmid / 2.0}]
    foreach m [lreverse $left] {
        if {[string index $m 0] eq "+"} {
            # an empty stretch, by the name of its width
            set x [expr {$x - [set ::[string range $m 1 end]]}]
            continue
        }
        set n [string trimleft $m ~]
        set f [expr {$n ne $m}]
        set h [half_slot $n]
        if {abs($h - [half_slot [dict get $twin $n]]) > 1e-9} { fail "$n and its twin differ in width" }
        set x [expr {$x - $h}]
        dict set pos $n [list $x $f]
        dict set pos [dict get $twin $n] [list [expr {-$x}] [expr {1 - $f}]]
        set x [expr {$x - $h}]
    }
    return [list $pos [expr {-$x}]]
}
lassign [row_x $N_LEFT $N_MID] npos nhalf
lassign [row_x $P_LEFT $P_MID] ppos phalf
set HALF [expr {max($nhalf, $phalf) + $SIDE}]
set W [expr {2 * $HALF}]
set XC $HALF

# Via points {net x yv row} of every terminal not on its row's rail (yv relative to the row's gate
# line: NMOS gate contacts at YNG, PMOS ones at YPG), and what each device needs drawn around it.
# Unflipped, the left stripe is the drain; a device in the right half is flipped: x mirrored,
# drain and source swapped, so its twin's wiring is the mirror image.
set points {}
set devs {}
foreach {kind posd} [list n $npos p $ppos] {
    dict for {name xf} $posd {
        lassign $xf xo flip
        set x0 [expr {$XC + $xo}]
        lassign [dict get $dev $name] k w nf l d g s
        if {$k ne $kind} { fail "$name in the wrong row" }
        set wf [expr {$w / $nf}]
        lassign [geom $k $wf $nf $l] yc hs xs gc ax
        set rail [expr {$k eq "n" ? "VSSD" : "VDDD"}]
        set sg [expr {$flip ? -1 : 1}]
        # stripes {net x_stripe via_x}; rails and nets
        if {$nf == 1} {
            set stripes [list [list $d [expr {-$sg * $xs}]] [list $s [expr {$sg * $xs}]]]
        } else {
            set stripes [list [list $d [expr {-$sg * $xs}]] [list $s 0.0]]
        }
        set yv_s [expr {$yc - $gc}]
        set yv_g [expr {$k eq "n" ? 0.1 : -0.1}]
        set terms {}
        foreach st $stripes {
            lassign $st net xst
            if {$net eq $rail} {
                lappend terms [list rail $net [expr {$x0 + $xst}]]
            } elseif {$net eq "VSSD" || $net eq "VDDD"} {
                fail "$name: a $kind stripe on $net"
            } else {
                set xv [expr {$xst == 0 ? 0 : ($xst < 0 ? -1 : 1) * [stub_x $xs $nf]}]
                lappend terms [list via $net [expr {$x0 + $xst}] [expr {$x0 + $xv}] $yv_s]
                lappend points [list $net [expr {$x0 + $xv}] $yv_s $k]
            }
        }
        lappend terms [list gate $g $x0 $x0 $yv_g]
        lappend points [list $g $x0 $yv_g $k]
        lappend devs [list $name $k $wf $nf $l $x0 $flip $yc $hs $xs $gc $terms]
    }
}

# Tracks: each net's interval from its first via to its last (0.15 um beyond), to the edge for a PH
# output; twins as pairs, longest first, each on the lowest track that takes it.
set ivals [dict create]
foreach pt $points {
    lassign $pt net x
    if {$net eq "VSSD" || $net eq "VDDD"} continue
    if {[dict exists $ivals $net]} {
        lassign [dict get $ivals $net] a b
        dict set ivals $net [list [expr {min($a, $x - 0.15)}] [expr {max($b, $x + 0.15)}]]
    } else {
        dict set ivals $net [list [expr {$x - 0.15}] [expr {$x + 0.15}]]
    }
}
dict for {net side} $EDGE_NET {
    lassign [dict get $ivals $net] a b
    dict set ivals $net [expr {$side eq "left" ? [list 0.0 $b] : [list $a $W]}]
}
# the PH tracks of a side end together, at the inner end of the inner chain's output, so the four
# outputs have the same length of track
set ph_in [dict create left 0.0 right $W]
dict for {net side} $EDGE_NET {
    lassign [dict get $ivals $net] a b
    dict set ph_in $side [expr {$side eq "left" ? max([dict get $ph_in left], $b) : min([dict get $ph_in right], $a)}]
}
dict for {net side} $EDGE_NET {
    dict set ivals $net [expr {$side eq "left" ? [list 0.0 [dict get $ph_in left]] : [list [dict get $ph_in right] $W]}]
}
dict for {net ab} $ivals {
    lassign $ab a b
    if {$b - $a < 0.8} { dict set ivals $net [list [expr {($a + $b) / 2 - 0.4}] [expr {($a + $b) / 2 + 0.4}]] }
}
set items {}
set seen [dict create]
dict for {net ab} $ivals {
    if {[dict exists $seen $net]} continue
    set group [list $net]
    if {[dict exists $netwin $net] && [dict exists $ivals [dict get $netwin $net]]} { lappend group [dict get $netwin $net] }
    set len 0
    foreach n $group { dict set seen $n 1; lassign [dict get $ivals $n] a b; set len [expr {max($len, $b - $a)}] }
    lappend items [list $len $group]
}
set items [lsort -real -decreasing -index 0 $items]
set occupied [dict create]   ;# track -> list of intervals
# Fixed tracks: PH0 and PH1 on tracks 1 and 2 between the VSSD track and a VSSD shield (track 3),
# PH2 and PH3 on tracks 4 and 5 under a second shield (track 6), both shields along the whole cell:
# each output has one PH net and one VSSD line beside it, and each PH twin pair the image of the
# other. Then the slave nodes, s1 and its image s2b on track 7, s1b and s2 on track 8, under a third
# shield (track 9), and the four pre-driver outputs on track 10 under a fourth (track 11): each
# slave node has one VSSD line and its own cross-coupled twin beside it, each a_k two VSSD lines,
# and every other net of its flip-flop lies above, so that each crosses them alike. Nothing else
# takes tracks 7, 8 and 10. (A patched table that stretches a slave node over another leaves it to
# the tracks above.)
set FIXED {PH0 1 PH1 2 PH2 4 PH3 5 s1 7 s2b 7 s1b 8 s2 8 a0 10 a3 10 a2 10 a1 10}
set SHIELDS {3 6 9 11}
set RESERVED {7 8 10}
foreach k $SHIELDS { dict set occupied $k [list [list 0.0 $W]] }
proc fits {k ab} {
    global occupied
    lassign $ab a b
    if {![dict exists $occupied $k]} { return 1 }
    foreach iv [dict get $occupied $k] {
        lassign $iv c d
        if {$a < $d + 0.3 && $c < $b + 0.3} { return 0 }
    }
    return 1
}
proc take {k ab} { global occupied; dict lappend occupied $k $ab }
set track [dict create]
dict for {n k} $FIXED {
    if {![fits $k [dict get $ivals $n]]} continue
    dict lappend occupied $k [dict get $ivals $n]
    dict set track $n $k
}
foreach k $RESERVED { dict lappend occupied $k [list 0.0 $W] }
foreach it $items {
    set group [lmap n [lindex $it 1] {expr {[dict exists $track $n] ? [continue] : $n}}]
    if {[llength $group] == 0} continue
    if {[llength $group] == 1} {
        set n [lindex $group 0]
        for {set k 1} {![fits $k [dict get $ivals $n]]} {incr k} {}
        take $k [dict get $ivals $n]; dict set track $n $k
        continue
    }
    lassign $group a b
    lassign [dict get $ivals $a] a1 a2
    lassign [dict get $ivals $b] b1 b2
    if {$a1 > $b2 + 0.3 || $b1 > $a2 + 0.3} {
        for {set k 1} {!([fits $k [dict get $ivals $a]] && [fits $k [dict get $ivals $b]])} {incr k} {}
        take $k [dict get $ivals $a]; take $k [dict get $ivals $b]
        dict set track $a $k; dict set track $b $k
    } else {
        for {set k 1} {!([fits $k [dict get $ivals $a]] && [fits [expr {$k + 1}] [dict get $ivals $b]])} {incr k} {}
        take $k [dict get $ivals $a]; take [expr {$k + 1}] [dict get $ivals $b]
        dict set track $a $k; dict set track $b [expr {$k + 1}]
    }
}
set K [tcl::mathfunc::max {*}[dict values $track]]
dict set track VSSD 0
dict set track VDDD [expr {$K + 1}]
dict set ivals VSSD [list 0.2 [expr {$W - 0.2}]]
dict set ivals VDDD [list 0.2 [expr {$W - 0.2}]]
set YT0 [expr {$YNG + 0.8}]
proc ytrack {net} { global track YT0 PITCH; return [expr {$YT0 + $PITCH * [dict get $track $net]}] }
set YPG [expr {[ytrack VDDD] + 0.9}]   ;# PMOS gate pads' metal2 0.29 um clear of an NMOS stub ending on the VDDD track
# the n-well tap strip above the tallest PMOS diffusion
set ptop 0.0
foreach dv $devs {
    lassign $dv name k wf nf l x0 flip yc hs xs gc
    if {$k eq "p"} { set ptop [expr {max($ptop, $yc - $gc + $wf / 2.0)}] }
}
set YVR [expr {$YPG + $ptop + 0.6}]
set H [expr {$YVR + 1.3}]

drc off
load clk_gen
box values 0um 0um 0um 0um

# one generated cell a size, placed at every device of that size
set cells [dict create]
set gx -20.0
foreach dv $devs {
    lassign $dv name k wf nf l x0 flip yc hs xs gc terms
    set key [format "%s_%.3f_%d_%.2f" $k $wf $nf $l]
    if {![dict exists $cells $key]} {
        box values [um $gx] -20um [um $gx] -20um
        set tc [expr {$k eq "n" ? 1 : 0}]
        magic::gencell sg13g2::sg13_lv_[expr {$k eq "n" ? "nmos" : "pmos"}] g_$key w [format %.3f $wf] \
            l [format %.3f $l] nf $nf topc $tc botc [expr {1 - $tc}] viasrc 0 viadrn 0 viagate 0
        dict set cells $key [instance list celldef g_$key]
        select cell g_$key
        delete
        select clear
        set gx [expr {$gx - 10}]
    }
    set y0 [expr {($k eq "n" ? $YNG : $YPG) - $gc}]
    getcell [dict get $cells $key] child 0 0 parent [um $x0] [um $y0]
    identify $name
    select clear
}

# device metal: stripe pads and joins, rail strips, gate pads, vias and stubs to the tracks
set vias {}
set pads {}   ;# {row net x1 y1 x2 y2} of each one-finger device's drain and source pad
foreach dv $devs {
    lassign $dv name k wf nf l x0 flip yc hs xs gc terms
    set yg [expr {$k eq "n" ? $YNG : $YPG}]
    set y0 [expr {$yg - $gc}]
    set ys1 [expr {$y0 + $yc - $hs}]; set ys2 [expr {$y0 + $yc + $hs}]
    foreach t $terms {
        switch [lindex $t 0] {
            rail {
                lassign $t - net xst
                if {$k eq "n"} {
                    rect metal1 [expr {$xst - 0.13}] [expr {$RAIL - 0.1}] [expr {$xst + 0.13}] [expr {$y0 + $yc}]
                } else {
                    rect metal1 [expr {$xst - 0.13}] [expr {$y0 + $yc}] [expr {$xst + 0.13}] [expr {$YVR + 0.1}]
                }
            }
            via {
                lassign $t - net xst xv yvr
                set yv [expr {$yg + $yvr}]
                if {$nf == 1} {
                    # pad beside the stripe, joined to it at the stripe's height
                    rect metal1 [expr {min($xst, $xv) - 0.13}] $ys1 [expr {max($xst, $xv) + 0.13}] $ys2
                    lappend pads [list $k $net [expr {min($xst, $xv) - 0.13}] $ys1 [expr {max($xst, $xv) + 0.13}] $ys2]
                    set xo [expr {$xv > $xst ? $xv + 0.13 : $xv - 0.13}]
                    set xi [expr {$xv > $xst ? $xv - 0.13 : $xv + 0.13}]
                    rect metal1 [expr {min($xo, $xi)}] [expr {$yv - 0.15}] [expr {max($xo, $xi)}] [expr {$yv + 0.15}]
                } else {
                    # both outer stripes on the drain: a via1 on each, joined in metal2
                    set xo [expr {2 * $x0 - $xv}]
                    lappend vias [list via1 $xo $yv]
                    rect metal2 [expr {$x0 - $xs - 0.15}] [expr {$yv - 0.15}] [expr {$x0 + $xs + 0.15}] [expr {$yv + 0.15}]
                }
                lappend vias [list $k $net $xv $yv]
            }
            gate {
                lassign $t - net xg xv yvr
                set yv [expr {$yg + $yvr}]
                set hx [expr {$nf == 2 ? 0.385 : 0.13}]
                if {$k eq "n"} {
                    rect metal1 [expr {$xg - $hx}] [expr {$yg - 0.08}] [expr {$xg + $hx}] [expr {$yg + 0.28}]
                } else {
                    rect metal1 [expr {$xg - $hx}] [expr {$yg - 0.28}] [expr {$xg + $hx}] [expr {$yg + 0.08}]
                }
                lappend vias [list $k $net $xv $yv]
            }
        }
    }
}
# M1.e: 0.22 um beside a metal1 line wider than 0.3 um over a run of more than 1.0 um. Facing drain
# and source pads of neighbouring devices (0.465 um wide) are that close only where both are 1.2 um
# or wider; the rows are ordered and flipped so that none are (XNC2 mirrored), and a table that
# brings two such pads within 0.22 um stops the script.
foreach pa $pads {
    lassign $pa ka na ax1 ay1 ax2 ay2
    foreach pb $pads {
        lassign $pb kb nb bx1 by1 bx2 by2
        if {$kb ne $ka || $bx1 < $ax2 || $bx1 - $ax2 >= 0.22} continue
        if {min($ay2, $by2) - max($ay1, $by1) > 1.0} {
            fail "$na and $nb pads [format %.3f [expr {$bx1 - $ax2}]] um apart over [format %.2f [expr {min($ay2, $by2) - max($ay1, $by1)}]] um (M1.e)"
        }
    }
}
# stubs: NMOS metal2 up to the track, PMOS metal4 down to it (metal2 and metal3 pads at the device)
set cuts {}
foreach v $vias {
    if {[lindex $v 0] eq "via1"} { lappend cuts $v; continue }
    lassign $v k net x yv
    set yt [ytrack $net]
    lappend cuts [list via1 $x $yv]
    if {$k eq "n"} {
        rect metal2 [expr {$x - 0.1}] [expr {$yv - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        lappend cuts [list via2 $x $yt]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$yv - 0.36}] [expr {$x + 0.1}] [expr {$yv + 0.36}]
        rect metal3 [expr {$x - 0.1}] [expr {$yv - 0.36}] [expr {$x + 0.1}] [expr {$yv + 0.36}]
        rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yv + 0.15}]
        lappend cuts [list via2 $x $yv] [list via3 $x $yv] [list via3 $x $yt]
    }
}
# the tracks, and the VSSD shields over the PH1 and PH3 tracks
foreach k $SHIELDS {
    set y [expr {$YT0 + $k * $PITCH}]
    rect metal3 0.2 [expr {$y - 0.1}] [expr {$W - 0.2}] [expr {$y + 0.1}]
}
dict for {net k} $track {
    lassign [dict get $ivals $net] a b
    set y [ytrack $net]
    rect metal3 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
}
# rails on their tap strips, the n-well, and the rail tracks strapped to the rails at both ends
rect metal1 0 0 $W $RAIL
rect ptap 0.2 0.1 [expr {$W - 0.2}] [expr {$RAIL - 0.1}]
rect ptapc 0.4 0.35 [expr {$W - 0.4}] [expr {$RAIL - 0.35}]
rect metal1 0 $YVR $W [expr {$YVR + 1.0}]
rect nwell 0 [expr {$YPG - 0.3}] $W $H
rect ntap 0.3 $YVR [expr {$W - 0.3}] [expr {$YVR + 1.0}]
rect ntapc 0.5 [expr {$YVR + 0.35}] [expr {$W - 0.5}] [expr {$YVR + 0.65}]
foreach xs [list 0.5 [expr {$W - 0.5}]] {
    set yt [ytrack VSSD]
    set ysh [expr {$YT0 + [lindex $SHIELDS end] * $PITCH}]
    rect metal2 [expr {$xs - 0.15}] 0.3 [expr {$xs + 0.15}] [expr {$ysh + 0.15}]
    lappend cuts [list via1 $xs 0.5] [list via2 $xs $yt]
    foreach k $SHIELDS { lappend cuts [list via2 $xs [expr {$YT0 + $k * $PITCH}]] }
    set yt [ytrack VDDD]
    rect metal2 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$YVR + 0.7}]
    lappend cuts [list via2 $xs $yt] [list via1 $xs [expr {$YVR + 0.5}]]
}
foreach c $cuts {
    lassign $c layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports, in the schematic's order: rails on metal1, the rest on their tracks (PH at the edge)
set idx 1
foreach p $PORTS {
    if {$p eq "VSSD"} {
        port_label $p metal1 0.15 [expr {$RAIL / 2.0}] $idx
    } elseif {$p eq "VDDD"} {
        port_label $p metal1 0.15 [expr {$YVR + 0.5}] $idx
    } else {
        lassign [dict get $ivals $p] a b
        set x [expr {[dict exists $EDGE_NET $p] && [dict get $EDGE_NET $p] eq "right" ? $b - 0.02 : $a + 0.02}]
        port_label $p metal3 $x [ytrack $p] $idx
    }
    incr idx
}
# labels on the twin nets' tracks, for probes
foreach n [dict keys $netwin] {
    if {[lsearch $PORTS $n] >= 0 || ![dict exists $ivals $n]} continue
    lassign [dict get $ivals $n] a b
    box values [um [expr {($a + $b) / 2}]] [um [ytrack $n]] [um [expr {($a + $b) / 2}]] [um [ytrack $n]]
    label $n center metal3
}

foreach n [lsort [dict keys $track]] { puts "clk_gen track: $n [dict get $track $n] [dict get $ivals $n]" }
puts [format "clk_gen layout: %.2f x %.2f um, %.0f um2, %d tracks, %d devices" $W $H [expr {$W * $H}] [expr {$K + 2}] [llength $devs]]
file mkdir [file dirname $out]
gds write $out
puts "clk_gen layout: written [file normalize $out]"
} message]} {
    puts stderr "clk_gen layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
