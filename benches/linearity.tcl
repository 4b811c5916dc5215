# DC transfer of all 256 codes at the reset trim word, then trimmed at this corner and again.
# Prints dnl_lsb and inl_lsb twice (untrimmed, then trimmed), the least headroom of the cells and
# the superposition check.
#
# A DC point of this netlist costs 5 to 10 s of CPU, too much for 256 codes x 2 x 16 samples x
# 3 corners in CI. So the CI bench measures
# the 32 group currents with a 0 V ammeter in each drain, at code 0 (every group to IOUTN) and at
# code 255 (every group to IOUTP), each group at its own V(S), and builds the transfer of every code
# from them. A direct DC point at the major carry (127) must agree with that sum. `--full` sweeps
# all 256 codes instead (make linearity-full, outside CI).

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl linearity.tcl]
source [file join $here spectrum.tcl]

set full [expr {[lindex $argv 0] eq "--full"}]
set folder [bench::setting DIR]
cd $folder
set vdd [bench::setting VDD]
set header [bench::preamble spice/bias_gen.spice]
set superposition_limit 0.05
set check_code 127

set groups [bench::groups]

# One operating point a code, each found afresh: a DC sweep from code to code left ngspice in gmin
# stepping for up to 16 min on one mismatch sample at ss_cold, where a fresh operating point takes
# 5 to 10 s.
proc sweep {name word codes} {
    global header groups
    set vectors [concat v(ioutp) v(ioutn) [lmap g $groups {string cat v(s $g )}] [lmap g $groups {string cat i(vprobe $g )}]]
    set control {}
    foreach code $codes {
        lappend control "alter vcode $code" "op" "wrdata ${name}_$code.txt [join $vectors { }]"
        file delete -force ${name}_$code.txt
    }
    bench::write $name.sp [join [list "* DC points at trim word $word" $header [bench::dc_netlist $word "{vdd}" 1] \
        "vcode code 0 0" [bench::dc_options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        {*}$control "rusage" ".endc" ".end"] \n]
    set log [bench::ngspice $name.sp]
    set points [dict create]
    foreach code $codes {
        set data [spectrum::read_columns ${name}_$code.txt]
        set p [spectrum::column $data v(ioutp)]
        if {[llength $p] != 1} {
            error "$name: [llength $p] operating points at code $code, expected one"
        }
        dict set points $code out [expr {([lindex $p 0] - [lindex [spectrum::column $data v(ioutn)] 0]) / 1000.0}]
        foreach g $groups {
            dict set points $code s$g [lindex [spectrum::column $data v(s$g)] 0]
            dict set points $code i$g [lindex [spectrum::column $data i(vprobe$g)] 0]
        }
    }
    return [list $points [bench::rusage $log]]
}

# differential output of a code from the group currents: a group adds its IOUTP-side current when
# its bit is set, and takes away its IOUTN-side current when not
proc predicted {points code} {
    global groups
    set total 0.0
    foreach g $groups {
        set bit [lindex [split $g _] 1]
        if {($code >> $bit) & 1} {
            set total [expr {$total + [dict get $points 255 i$g]}]
        } else {
            set total [expr {$total - [dict get $points 0 i$g]}]
        }
    }
    return $total
}

proc measure {name word} {
    global full groups check_code superposition_limit vdd
    if {$full} {
        set codes {}
        for {set code 0} {$code < 256} {incr code} {
            lappend codes $code
        }
    } else {
        set codes [list 0 255 $check_code]
    }
    lassign [sweep $name $word $codes] points cpu
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [expr {$full ? [dict get $points $code out] : [predicted $points $code]}]
    }
    set shape [linearity::transfer $values]
    set worst [bench::superposition [lmap code [list 0 255 $check_code] {
        list [dict get $points $code out] [predicted $points $code]
    }] [dict get $shape lsb] $superposition_limit "$name: "]
    set headroom [bench::headroom $points $vdd $groups]
    return [dict merge $shape [dict create superposition $worst headroom $headroom cpu $cpu]]
}

proc show {result} {
    lassign [linearity::worst [dict get $result dnl]] dnl_at dnl
    lassign [linearity::worst [dict get $result inl]] inl_at inl
    bench::report dnl_lsb [expr {abs($dnl)}]
    bench::report inl_lsb [expr {abs($inl)}]
    bench::report dnl_code $dnl_at
    bench::report inl_code $inl_at
    bench::report superposition_lsb [dict get $result superposition]
    bench::report headroom_mv [expr {1000 * [dict get $result headroom]}]
}

set before [measure untrimmed $trim::reset_word]
set trimmed [bench::trim_here $folder $header]
set after [measure trimmed [dict get $trimmed word]]
show $before
bench::report trim_word [dict get $trimmed word]
show $after
bench::report full_scale_ua [expr {255e6 * [dict get $after lsb] / 2}]
bench::report cpu_s [expr {[dict get $before cpu] + [dict get $after cpu]}]
