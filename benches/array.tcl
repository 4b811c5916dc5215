# cs_array extracted at DC: the 32 group currents into their next stage, the 256-code transfer
# built from them, and the drain and gate capacitances of the array.
#
# The array ($SIGNOFF_NETLIST, extracted) sits in the DC netlist of the linearity bench: bias_gen
# sinks the master current from VM through its NMOS cascode mirror (trim word 16), VGB comes
# through bias_filter, and every drain S{p}_{b} feeds its sw_pair through a 0 V ammeter, the pair
# switched by the code into the two 1 kOhm terminations. One fresh operating point at code 0 and
# one at code 255 give each group's current into IOUTN and into IOUTP at its own V(S); the
# transfer of every code is their sum, checked against a direct operating point at code 127.
#
# A second deck holds every node at its operating point at code 0 and applies 1 V of AC at 1 MHz:
# to the drains and VSSA together (the current out of the drains is their capacitance to VDDA,
# n-well, VGB and VM: the shield's share to VSSA and the drains' share to each other carry none),
# to the drains alone (the current into VGB is the drain-gate capacitance, devices and wiring),
# and to VGB alone with bias_filter on it (VGB's capacitance).
#
# Prints dnl_lsb, inl_lsb, dnl_code, superposition_lsb, headroom_mv, full_scale_ua, s_cap_ff,
# s_vgb_cap_ff, vgb_cap_pf, vgb_cgd_ratio, cpu_s.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl linearity.tcl]
source [file join $here spectrum.tcl]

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

proc csbench::netlist {} {
    return [bench::dc_netlist $trim::reset_word "{vdd}" 1]
}

# Fresh operating points at the given codes; returns {points cpu}, points a dict code -> dict
proc csbench::op_points {header codes} {
    variable groups
    set vectors [concat v(ioutp) v(ioutn) v(vgb) v(vm) [lmap g $groups {string cat v(s $g )}] [lmap g $groups {string cat i(vprobe $g )}]]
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
        foreach name [concat ioutp ioutn vgb vm] {
            set col [spectrum::column $data v($name)]
            if {[llength $col] != 1} {
                error "[llength $col] operating points at code $code, expected one"
            }
            dict set points $code $name [lindex $col 0]
        }
        foreach g $groups {
            dict set points $code s$g [lindex [spectrum::column $data v(s$g)] 0]
            dict set points $code i$g [lindex [spectrum::column $data i(vprobe$g)] 0]
        }
    }
    return [list $points [bench::rusage $log]]
}

# AC deck: the array and the filter alone, every node held at its operating point at code 0
proc csbench::cap_deck {header point} {
    variable groups
    set f 1e6
    set lines [list "* cs_array extracted, drain and gate capacitance at $f Hz" $header]
    lappend lines "vdda vdda 0 {vdd}" "vvssa vssa 0 0 ac 1" "vvm vm 0 [dict get $point vm]" "vvgb vgb 0 [dict get $point vgb] ac 0"
    lappend lines "vpd pd 0 0" "xfilter vdda vssa vm pd vgb bias_filter"
    set s {}
    foreach g $groups {
        lappend lines "vs$g s$g 0 [dict get $point s$g] ac 1"
        lappend s s$g
    }
    lappend lines "xarray vdda vssa vm vgb [join $s { }] cs_array"
    set isum [join [lmap g $groups {string cat i(vs $g )}] " + "]
    lappend lines ".control" "set num_threads=1" \
        "ac lin 1 $f $f" "let cs_s = imag($isum)" "print cs_s" \
        "alter @vvssa\[acmag\] = 0" \
        "ac lin 1 $f $f" "let cs_sg = imag(i(vvgb))" "print cs_sg" \
        {*}[lmap g $groups {string cat "alter @vs" $g "\[acmag\] = 0"}] \
        "alter @vvgb\[acmag\] = 1" \
        "ac lin 1 $f $f" "let cs_g = imag(i(vvgb))" "print cs_g" "rusage" ".endc" ".end"
    bench::write cap.sp [join $lines \n]
    set log [bench::ngspice cap.sp]
    return [dict create f $f s [bench::printed $log cs_s] sg [bench::printed $log cs_sg] g [bench::printed $log cs_g] \
        cpu [bench::rusage $log]]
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
    lassign [linearity::worst [dict get $shape dnl]] dnl_at dnl
    lassign [linearity::worst [dict get $shape inl]] inl_at inl
    set caps [cap_deck $header [dict get $points 0]]
    set f [dict get $caps f]
    set cs [cap [dict get $caps s] $f]
    set csg [cap [dict get $caps sg] $f]
    set cg [cap [dict get $caps g] $f]
    bench::report dnl_lsb [expr {abs($dnl)}]
    bench::report dnl_code $dnl_at
    bench::report inl_lsb [expr {abs($inl)}]
    bench::report superposition_lsb $worst
    bench::report headroom_mv [expr {1000 * $headroom}]
    bench::report full_scale_ua [expr {255e6 * $lsb / 2}]
    bench::report s_cap_ff [expr {$cs * 1e15}]
    bench::report s_vgb_cap_ff [expr {$csg * 1e15}]
    bench::report vgb_cap_pf [expr {$cg * 1e12}]
    bench::report vgb_cgd_ratio [expr {$cg / $csg}]
    bench::report cpu_s [expr {$cpu + [dict get $caps cpu]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    csbench::main
}
