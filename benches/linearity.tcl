# DC transfer of all 256 codes at the reset trim word, then trimmed at this corner and again.
# Prints dnl_lsb and inl_lsb twice (untrimmed, then trimmed), the least headroom of the cells
# (VDDA - V(S)), the least V_SD - V_dsat of the units and of the cascodes over every group
# (unit_margin_mv, cascode_margin_mv: V_dsat from replicas at each device's bias, as
# bench::margin_replicas has them) and the superposition check.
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
source [file join $::root tcl spectrum.tcl]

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
# 5 to 10 s. The points of both words go through one ngspice session on points.sp, the DC netlist
# with its probes, loaded once (about 4 s a load saved); its transcript is points.log, and each
# word's part of it untrimmed.log or trimmed.log. The trim search keeps its own session on the
# netlist without probes, the deck of every bench's trim: the probes alone move the output at code
# 255 by 4e-6 of itself (9.79648 against 9.79652e-05 A, tt sample 1, by hand), within
# the simulator's reltol of 1e-4, and would let this bench's search part from the trim bench's.
proc points_session {loop} {
    global header
    bench::write points.sp [join [list "* DC points, each trim word set in the session" $header \
        [bench::dc_netlist $trim::reset_word "{vdd}" 1] "vcode code 0 0" [bench::margin_replicas] [bench::dc_options $loop] \
        ".control" "set num_threads=1" "set noaskquit" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        ".endc" ".end"] \n]
    return [bench::session_open points.sp]
}

# The session's analysis time so far, from its rusage (which adds up over the session)
proc analysis_time {session} {
    return [bench::rusage [bench::session_ask $session rusage]]
}

proc sweep {session name word codes} {
    global groups
    lassign [bench::margin_vectors] lets margin
    set vectors [concat v(ioutp) v(ioutn) [lmap g $groups {string cat v(s $g )}] [lmap g $groups {string cat i(vprobe $g )}] $margin]
    set start [analysis_time $session]
    # every earlier plot destroyed before each point: a failed operating point leaves no old vector;
    # a point that fails stops the bench with its word and code
    set text [bench::session_ask $session [bench::trim_alters $word]]
    try {
        foreach code $codes {
            file delete -force ${name}_$code.txt
            append text \n [bench::session_point $session [concat [list "alter vcode $code" "destroy all" "op"] $lets \
                [list "wrdata ${name}_$code.txt [join $vectors { }]"]] "points.sp, trim word $word, code $code"]
        }
    } finally {
        bench::write $name.log "* DC points at trim word $word, from the session on points.sp\n$text"
    }
    set cpu [expr {[analysis_time $session] - $start}]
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
            dict set points $code g$g [lindex [spectrum::column $data v(xarray.g$g)] 0]
            foreach v [list vdss_u$g vdss_c$g] {
                dict set points $code $v [lindex [spectrum::column $data $v] 0]
            }
        }
    }
    return [list $points $cpu]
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

proc measure {session name word} {
    global full groups check_code superposition_limit vdd
    if {$full} {
        set codes {}
        for {set code 0} {$code < 256} {incr code} {
            lappend codes $code
        }
    } else {
        set codes [list 0 255 $check_code]
    }
    lassign [sweep $session $name $word $codes] points cpu
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [expr {$full ? [dict get $points $code out] : [predicted $points $code]}]
    }
    set shape [linearity::transfer $values]
    set worst [bench::superposition [lmap code [list 0 255 $check_code] {
        list [dict get $points $code out] [predicted $points $code]
    }] [dict get $shape lsb] $superposition_limit "$name: "]
    set headroom [bench::headroom $points $vdd $groups]
    lassign [bench::margins $points $vdd $groups] unit cascode
    return [dict merge $shape [dict create superposition $worst headroom $headroom unit_margin $unit \
        cascode_margin $cascode cpu $cpu]]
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
    bench::report unit_margin_mv [expr {1000 * [dict get $result unit_margin]}]
    bench::report cascode_margin_mv [expr {1000 * [dict get $result cascode_margin]}]
}

# the bias loop's solution at the reset word (loop.sp), the nodeset of both sessions; then the trim
# search, so that one ngspice runs at a time; the points do not depend on the order
set loop [bench::loop_solution $folder $header $trim::reset_word]
set trimmed [bench::trim_here $folder $header $loop]
set session [points_session $loop]
try {
    set before [measure $session untrimmed $trim::reset_word]
    set after [measure $session trimmed [dict get $trimmed word]]
} on error {message options} {
    bench::session_stop $session
    return -options $options $message
}
bench::session_close $session
show $before
bench::report trim_word [dict get $trimmed word]
show $after
bench::report full_scale_ua [expr {255e6 * [dict get $after lsb] / 2}]
bench::report cpu_s [expr {[dict get $before cpu] + [dict get $after cpu]}]
