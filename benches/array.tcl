# cs_array extracted at DC: the 32 group currents into their next stage, the 256-code transfer
# built from them, and the capacitances of the array's S nets, group nodes and VGB.
#
# The array ($SIGNOFF_NETLIST, extracted) sits in the DC netlist of the linearity bench: bias_gen
# sinks the master current from VM through its NMOS cascode mirror (trim word 16) and gives the
# cascodes' gate VCAS, VGB comes through bias_filter, and every S{p}_{b} feeds its sw_pair through
# a 0 V ammeter, the pair switched by the code into the two 1 kOhm terminations. One fresh
# operating point at code 0 and one at code 255 give each group's current into IOUTN and into
# IOUTP at its own V(S); the transfer of every code is their sum, checked against a direct
# operating point at code 127.
#
# A second deck holds every node of the array at its operating point at code 0 by a source: the
# ports, and the 32 group nodes G{p}_{b} through a copy of the array's subcircuit with those nodes
# made ports (cs_array_g, written from $SIGNOFF_NETLIST), with bias_filter on VGB. Then AC:
#   ripple, at 5.25 MHz: the nodes that stand still when VDDA ripples (the S nets, the group nodes,
#     VSSA and VCAS, held against VSSA by its capacitor) move 1 V together against those that
#     follow VDDA (VDDA, the n-well tied to it, VGB and VM). The imaginary currents of the S and
#     G sources are the S nets' and the group nodes' capacitance to whatever moves against them:
#     their sum is the ripple path of R32 (budget 1.0 pF). The group nodes' capacitance to VSSA
#     is printed apart: both stand still, so it carries no ripple current.
#   each S net alone (1 MHz): its capacitance to every other node, 32 figures; against its three
#     counterparts of the same bit in the other sub-DACs the worst spread (budget 5 %, R28).
#   the S nets together, then the group nodes together: the current into VGB is their coupling
#     to the gate bus; VGB alone: VGB's capacitance with bias_filter.
# cascode_devices counts the devices of $SIGNOFF_NETLIST whose gate is VCAS (Magic extracts a
# device a finger; budget 160, R34).
#
# Every run prints dnl_lsb, dnl_code, inl_lsb, superposition_lsb, headroom_mv (least VDDA - V(S)),
# g_headroom_mv (least VDDA - V(G), the units'), cas_headroom_mv (least V(G) - V(S), the
# cascodes'), full_scale_ua, cascode_devices and cpu_s; each corner's nominal run adds the AC
# deck's s_cap_ff (the S nets' share of the ripple sum, in fF), s_vgb_cap_ff, g_vgb_cap_ff,
# vgb_cap_pf, vgb_cgd_ratio (VGB against the S nets' and group nodes' coupling to it, the units'
# C_gd now on the group nodes), s_cap_ff_<p>_<b> (32), s_cap_spread_pct, s_cap_spread_bit,
# ripple_cap_pf, ripple_s_cap_pf, ripple_g_cap_pf and g_vssa_cap_pf.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl linearity.tcl]
source [file join $::root tcl spectrum.tcl]

namespace eval csbench {
    # leaf blocks beside the array, from their schematics, and the parent of the bias chain
    variable blocks {spice/bias_opamp.spice spice/bias_vi.spice spice/bias_trim.spice
        spice/bias_gen.spice spice/bias_filter.spice spice/sw_pair.spice}
    variable superposition_limit 0.05
    variable check_code 127
    variable groups [bench::groups]
}

# Differential output of every code 0..255 from the group currents: a group adds its current
# into IOUTP (read at code 255) when its bit is set, and takes away its current into IOUTN (read at
# code 0) when not. on and off: dicts group -> A, group names p_b.
proc csbench::transfer {on off} {
    variable groups
    foreach g $groups {
        foreach d [list $on $off] {
            if {![dict exists $d $g]} {
                error "no current for group $g"
            }
            set v [dict get $d $g]
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "group $g current '$v' is not a finite number"
            }
        }
    }
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        set total 0.0
        foreach g $groups {
            set bit [lindex [split $g _] 1]
            if {($code >> $bit) & 1} {
                set total [expr {$total + [dict get $on $g]}]
            } else {
                set total [expr {$total - [dict get $off $g]}]
            }
        }
        lappend values $total
    }
    return $values
}

# Capacitance in F from the imaginary part of an AC current (A for 1 V) at f Hz
proc csbench::cap {imag f} {
    if {![string is double -strict $imag] || ![string is double -strict $f] || $f <= 0} {
        error "capacitance needs a number and a frequency above 0, got '$imag' at '$f'"
    }
    return [expr {abs($imag) / (2 * acos(-1) * $f)}]
}

# Worst spread of the S nets' capacitances among the four sub-DACs of a bit, in percent: for every
# bit (max - min) / min over its four groups, the largest of the eight. caps: dict p_b -> F.
# Returns {percent bit}.
proc csbench::spread {caps} {
    variable groups
    set worst -1.0
    set at -1
    for {set b 0} {$b < 8} {incr b} {
        set values {}
        for {set p 0} {$p < 4} {incr p} {
            if {![dict exists $caps ${p}_$b]} {
                error "no capacitance for S${p}_$b"
            }
            set c [dict get $caps ${p}_$b]
            if {![string is double -strict $c] || [regexp -nocase {nan|inf} $c] || $c <= 0} {
                error "S${p}_$b capacitance '$c' is not a number above 0"
            }
            lappend values $c
        }
        set lo [tcl::mathfunc::min {*}$values]
        set pct [expr {100.0 * ([tcl::mathfunc::max {*}$values] - $lo) / $lo}]
        if {$pct > $worst} {
            set worst $pct
            set at $b
        }
    }
    return [list $worst $at]
}

# The lines of a netlist's subcircuit cs_array (continuations joined), from .subckt to .ends
proc csbench::subckt_lines {text} {
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+cs_array\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends\y} $line]} {
                return $lines
            }
        }
    }
    error [expr {$inside ? "the netlist's cs_array has no .ends" : "the netlist holds no subcircuit cs_array"}]
}

# The subcircuit cs_array of a netlist renamed cs_array_g, with the 32 group nodes G{p}_{b}
# appended to its ports, so that a deck can hold them
proc csbench::probe_subckt {text} {
    variable groups
    set lines [subckt_lines $text]
    set head [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    foreach g $groups {
        if {![regexp -nocase "\\sg$g\\s" "$body "]} {
            error "the netlist's cs_array has no group node G$g"
        }
    }
    regsub -nocase {^\s*\.subckt\s+cs_array\s} $head {.subckt cs_array_g } head
    return [join [concat [list "$head [join [lmap g $groups {string cat G $g}] { }]"] [lrange $lines 1 end]] \n]
}

# Devices of the netlist's cs_array whose gate (second node) is VCAS: the cascodes' fingers
proc csbench::cascode_devices {text} {
    set n 0
    foreach line [lrange [subckt_lines $text] 1 end-1] {
        if {[regexp -nocase {^\s*[xm]\S*\s+\S+\s+vcas\s} $line]} {
            incr n
        }
    }
    if {$n == 0} {
        error "the netlist's cs_array holds no device with its gate on VCAS"
    }
    return $n
}

proc csbench::netlist {} {
    return [bench::dc_netlist $trim::reset_word "{vdd}" 1]
}

# Fresh operating points at the given codes; returns {points cpu}, points a dict code -> dict
proc csbench::op_points {header codes} {
    variable groups
    set vectors [concat v(ioutp) v(ioutn) v(vgb) v(vm) v(vcas) [lmap g $groups {string cat v(s $g )}] \
        [lmap g $groups {string cat v(xarray.g $g )}] [lmap g $groups {string cat i(vprobe $g )}]]
    set control {}
    foreach code $codes {
        lappend control "alter vcode $code" [bench::point_mark "trim word $trim::reset_word code $code"] "op" \
            "wrdata op_$code.txt [join $vectors { }]"
        file delete -force op_$code.txt
    }
    # every point from the nodeset of the bias loop's solution (loop.sp, the bias chain and filter of
    # the same netlist with 16 master units in place of the array)
    set loop [bench::loop_solution [pwd] $header $trim::reset_word]
    bench::write op.sp [join [list "* cs_array extracted, DC points at trim word $trim::reset_word" $header [netlist] \
        "vcode code 0 0" [bench::dc_options $loop] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        {*}$control "rusage" ".endc" ".end"] \n]
    set log [bench::ngspice op.sp]
    set points [dict create]
    foreach code $codes {
        set data [spectrum::read_columns op_$code.txt]
        foreach name [concat ioutp ioutn vgb vm vcas] {
            set col [spectrum::column $data v($name)]
            if {[llength $col] != 1} {
                error "[llength $col] operating points at code $code, expected one"
            }
            dict set points $code $name [lindex $col 0]
        }
        foreach g $groups {
            dict set points $code s$g [lindex [spectrum::column $data v(s$g)] 0]
            dict set points $code g$g [lindex [spectrum::column $data v(xarray.g$g)] 0]
            dict set points $code i$g [lindex [spectrum::column $data i(vprobe$g)] 0]
        }
    }
    return [list $points [bench::rusage $log]]
}

# AC deck: the array (cs_array_g, its group nodes as ports) and the filter alone, every node held
# at its operating point at code 0; returns the imaginary currents of each run and the frequencies
proc csbench::cap_deck {header point} {
    variable groups
    set f 1e6
    set fr 5.25e6
    bench::write cs_array_g.spice [probe_subckt [bench::read [bench::setting NETLIST]]]
    set lines [list "* cs_array extracted, capacitances of its nets" $header ".include cs_array_g.spice"]
    lappend lines "vdda vdda 0 {vdd}" "vvssa vssa 0 0 ac 1" "vvm vm 0 [dict get $point vm]" \
        "vvgb vgb 0 [dict get $point vgb] ac 0" "vvcas vcas 0 [dict get $point vcas] ac 1"
    lappend lines "vpd pd 0 0" "xfilter vdda vssa vm pd vgb bias_filter"
    set s {}
    set gn {}
    foreach g $groups {
        lappend lines "vs$g s$g 0 [dict get $point s$g] ac 1" "vg$g g$g 0 [dict get $point g$g] ac 1"
        lappend s s$g
        lappend gn g$g
    }
    lappend lines "xarray vdda vssa vm vgb vcas [join $s { }] [join $gn { }] cs_array_g"
    set is [join [lmap g $groups {string cat i(vs $g )}] " + "]
    set ig [join [lmap g $groups {string cat i(vg $g )}] " + "]
    set off_s [lmap g $groups {string cat "alter @vs" $g "\[acmag\] = 0"}]
    set off_g [lmap g $groups {string cat "alter @vg" $g "\[acmag\] = 0"}]
    set on_s [lmap g $groups {string cat "alter @vs" $g "\[acmag\] = 1"}]
    set on_g [lmap g $groups {string cat "alter @vg" $g "\[acmag\] = 1"}]
    lappend lines ".control" "set num_threads=1" \
        "ac lin 1 $fr $fr" "let rs = imag($is)" "let rg = imag($ig)" "print rs" "print rg" \
        "alter @vvcas\[acmag\] = 0" {*}$off_s {*}$off_g \
        "ac lin 1 $fr $fr" "let vg_vssa = imag($ig)" "print vg_vssa" \
        "alter @vvssa\[acmag\] = 0" {*}$on_s \
        "ac lin 1 $f $f" "let cs_sg = imag(i(vvgb))" "print cs_sg" \
        {*}$off_s {*}$on_g \
        "ac lin 1 $f $f" "let cs_gg = imag(i(vvgb))" "print cs_gg" \
        {*}$off_g "alter @vvgb\[acmag\] = 1" \
        "ac lin 1 $f $f" "let cs_g = imag(i(vvgb))" "print cs_g" \
        "alter @vvgb\[acmag\] = 0"
    foreach g $groups {
        lappend lines "alter @vs$g\[acmag\] = 1" "ac lin 1 $f $f" "let cn$g = imag(i(vs$g))" "print cn$g" \
            "alter @vs$g\[acmag\] = 0"
    }
    lappend lines "rusage" ".endc" ".end"
    bench::write cap.sp [join $lines \n]
    set log [bench::ngspice cap.sp]
    set out [dict create f $f fr $fr rs [bench::printed $log rs] rg [bench::printed $log rg] \
        g_vssa [bench::printed $log vg_vssa] sg [bench::printed $log cs_sg] gg [bench::printed $log cs_gg] \
        g [bench::printed $log cs_g] cpu [bench::rusage $log]]
    foreach g $groups {
        dict set out n$g [bench::printed $log cn$g]
    }
    return $out
}

proc csbench::main {} {
    variable blocks
    variable groups
    variable check_code
    variable superposition_limit
    set folder [bench::setting DIR]
    cd $folder
    set vdd [bench::setting VDD]
    set header [bench::preamble $blocks]
    lassign [op_points $header [list 0 255 $check_code]] points cpu
    set on [dict create]
    set off [dict create]
    foreach g $groups {
        dict set on $g [dict get $points 255 i$g]
        dict set off $g [dict get $points 0 i$g]
    }
    set values [transfer $on $off]
    set shape [linearity::transfer $values]
    set lsb [dict get $shape lsb]
    set worst [bench::superposition [lmap code [list 0 255 $check_code] {
        list [expr {([dict get $points $code ioutp] - [dict get $points $code ioutn]) / 1000.0}] [lindex $values $code]
    }] $lsb $superposition_limit]
    set headroom [bench::headroom $points $vdd $groups]
    # the units' own headroom: least VDDA - V(G) over the group nodes at codes 0 and 255
    set g_headroom [tcl::mathfunc::min {*}[concat {*}[lmap code {0 255} {
        lmap g $groups {expr {$vdd - [dict get $points $code g$g]}}
    }]]]
    # the cascodes' own headroom: least V(G) - V(S) over the groups at codes 0 and 255
    set cas_headroom [tcl::mathfunc::min {*}[concat {*}[lmap code {0 255} {
        lmap g $groups {expr {[dict get $points $code g$g] - [dict get $points $code s$g]}}
    }]]]
    lassign [linearity::worst [dict get $shape dnl]] dnl_at dnl
    lassign [linearity::worst [dict get $shape inl]] inl_at inl
    set devices [cascode_devices [bench::read [bench::setting NETLIST]]]
    bench::report dnl_lsb [expr {abs($dnl)}]
    bench::report dnl_code $dnl_at
    bench::report inl_lsb [expr {abs($inl)}]
    bench::report superposition_lsb $worst
    bench::report headroom_mv [expr {1000 * $headroom}]
    bench::report g_headroom_mv [expr {1000 * $g_headroom}]
    bench::report cas_headroom_mv [expr {1000 * $cas_headroom}]
    bench::report full_scale_ua [expr {255e6 * $lsb / 2}]
    bench::report cascode_devices $devices
    # the capacitances in the corner's nominal run only: a mismatch sample moves the operating
    # points, and so the devices' share, by millivolts
    if {[bench::sample] ne ""} {
        bench::report cpu_s $cpu
        return
    }
    set caps [cap_deck $header [dict get $points 0]]
    set f [dict get $caps f]
    set fr [dict get $caps fr]
    set crs [cap [dict get $caps rs] $fr]
    set crg [cap [dict get $caps rg] $fr]
    set cgv [cap [dict get $caps g_vssa] $fr]
    set csg [cap [dict get $caps sg] $f]
    set cgg [cap [dict get $caps gg] $f]
    set cg [cap [dict get $caps g] $f]
    set nets [dict create]
    foreach g $groups {
        dict set nets $g [cap [dict get $caps n$g] $f]
    }
    lassign [spread $nets] spread_pct spread_bit
    bench::report s_cap_ff [expr {$crs * 1e15}]
    bench::report s_vgb_cap_ff [expr {$csg * 1e15}]
    bench::report g_vgb_cap_ff [expr {$cgg * 1e15}]
    bench::report vgb_cap_pf [expr {$cg * 1e12}]
    bench::report vgb_cgd_ratio [expr {$cg / ($csg + $cgg)}]
    foreach g $groups {
        bench::report s_cap_ff_$g [expr {[dict get $nets $g] * 1e15}]
    }
    bench::report s_cap_spread_pct $spread_pct
    bench::report s_cap_spread_bit $spread_bit
    bench::report ripple_cap_pf [expr {($crs + $crg) * 1e12}]
    bench::report ripple_s_cap_pf [expr {$crs * 1e12}]
    bench::report ripple_g_cap_pf [expr {$crg * 1e12}]
    puts "# g_vssa_cap_pf is not in ripple_cap_pf: the group nodes and VSSA both stand still at 5.25 MHz"
    bench::report g_vssa_cap_pf [expr {$cgv * 1e12}]
    bench::report cpu_s [expr {$cpu + [dict get $caps cpu]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    csbench::main
}
