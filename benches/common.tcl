# Shared parts of the command benches: the sign-off environment, ngspice runs and the DC netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl array_map.tcl]
source [file join $root tcl parallel.tcl]

namespace eval bench {
    variable root $::root
    # the open ngspice sessions: channel -> deck, transcript, marks sent
    variable sessions {}
    variable parents {spice/bias_gen.spice spice/sw_cell.spice spice/clofold.spice}
    variable stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    # The bias loop's nodes in the DC netlist (dc_netlist), named here alone: the pass device's gate
    # and the feedback node, the op-amp's bias, tail, mirror, first-stage and Miller nodes, the trim
    # mirror's common source, sink gate and cascode nodes, VM and VGB. Every operating point of a DC
    # deck starts from a nodeset of them at a converged solution of the same corner and sample
    # (loop_solution).
    variable loop_nodes {xbias.vg xbias.fb xbias.xoa.pb xbias.xoa.s xbias.xoa.d1 xbias.xoa.x xbias.xoa.z
        xbias.xtr.nc xbias.xtr.ns xbias.xtr.nd xbias.xtr.nm vm vgb}
}

proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# The mismatch sample of this run, or "" for the corner's nominal run
proc bench::sample {} {
    if {![info exists ::env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_SEED)
}

# The cells under test as the decks of this run include them: on the nominal models, a copy of
# $SIGNOFF_NETLIST with each set of parallel kit devices as one instance of m = N (tcl/parallel.tcl:
# the extracted array's 1,282 transistors as 95, the whole-macro record 1.8 times faster); under a
# mismatch library, where every device draws its own parameters, the netlist itself. Written once a
# run, in its folder.
proc bench::netlist {} {
    variable netlist
    if {![info exists netlist]} {
        lassign [parallel::netlist_file [setting NETLIST] [setting HEADER] [setting DIR]] netlist
    }
    return $netlist
}

# Lines that every deck of a run starts with: the corner's header, the cells under test and the
# parents that the deck needs (the DC decks need bias_gen alone)
proc bench::preamble {{parents {}}} {
    variable root
    variable stdcells
    if {$parents eq ""} {
        set parents $bench::parents
    }
    set lines [list ".include [setting HEADER]" ".include [netlist]" ".include $stdcells"]
    foreach parent $parents {
        lappend lines ".include [file join $root $parent]"
    }
    return [join $lines \n]
}

proc bench::write {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

proc bench::read {path} {
    set in [open $path r]
    set text [::read $in]
    close $in
    return $text
}

# Run ngspice on a deck; any error line, an abort or a missing log fails the bench
proc bench::ngspice {deck} {
    return [ngspice_finish [ngspice_start $deck]]
}

# Start ngspice on a deck in the background (one thread, its own log); ngspice_finish waits for it.
# The pipeline is opened for writing, so that its output can go to the log; ngspice -b reads no input.
# stdbuf: ngspice's stdout line by line, so that its notes on stderr (a failed operating point's)
# land in the log after the point's mark, not ahead of the whole output.
proc bench::ngspice_start {deck} {
    set log [file rootname $deck].log
    file delete -force $log
    return [list $deck [open |[list stdbuf -oL ngspice -b $deck >& $log] w]]
}

# Wait for a run that ngspice_start began and return its log; any error line, an abort, a non-zero
# exit or a missing log fails the bench
proc bench::ngspice_finish {job} {
    lassign $job deck channel
    set log [file rootname $deck].log
    set status [catch {close $channel} message]
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck"
    }
    set text [read $log]
    ngspice_check $text $deck
    if {$status} {
        error "ngspice failed on $deck: [string range $message 0 300]"
    }
    return $text
}

# Fails on an error line, a time step too small, an aborted analysis or an operating point that
# fell back to a transient op (op_check) in ngspice's output of a deck. A deck that solves several
# operating points names each by an echo of point_mark before it; the output after each mark is
# checked apart, so that a failure names its point.
proc bench::ngspice_check {text deck} {
    set from 0
    set what $deck
    foreach range [regexp -all -indices -inline -line {^clofold point: .*$} $text] {
        lassign $range first last
        output_check [string range $text $from [expr {$first - 1}]] $what
        set what "$deck, [string trim [string range $text [expr {$first + 15}] $last]]"
        set from [expr {$last + 1}]
    }
    output_check [string range $text $from end] $what
}

# The line a deck echoes before an operating point, so that ngspice_check names the point (words
# and numbers: ngspice's echo drops commas)
proc bench::point_mark {name} {
    return "echo clofold point: $name"
}

proc bench::output_check {text what} {
    op_check $text "ngspice on $what"
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice failed on $what: [string trim $line]"
        }
    }
}

# When Newton, gmin stepping and source stepping all fail, ngspice finds an operating point by a
# transient from zero (its 'optran', 10 us by default) and goes on with that state as if it were the
# DC solution; its only trace is the note 'Transient op started'. Ten microseconds do not settle
# the 56 pF bias filter (tau about 8 us), so such a point is a failed one (linearity ss_cold sample
# 20260007, code 255: the bias still rising, 21 % of full scale). Fails with `what` (the deck and
# point) and the steppings that failed before it.
proc bench::op_check {text what} {
    if {![regexp {(?m)^.*Transient op started.*$} $text]} {
        return
    }
    set tried {}
    foreach line [regexp -all -inline -line {^.*(?:gmin stepping failed|source stepping failed|singular matrix:.*)$} $text] {
        set line [string trim [regsub {^Warning:\s*} $line {}]]
        if {$line ni $tried} {
            lappend tried $line
        }
    }
    set why [expr {[llength $tried] ? " after [join $tried {; }]" : ""}]
    error "$what: no DC operating point: ngspice fell back to a transient op$why, which does not settle the bias filter"
}

# An ngspice session: one deck loaded once and driven in pipe mode (ngspice -p), the commands on its
# input. Loading the kit's model libraries and a DC netlist costs about 4 s a start, near the 5 to
# 10 s of a DC operating point, and the DC benches solve 3 to 8 points a run on one netlist. Each batch of
# commands ends with an echo of a mark, and the output is read up to that mark. The whole
# transcript (the commands after their prompts, and stderr) goes to the deck's log. An operating
# point in a session is found afresh: dynamic gmin stepping starts from zero node voltages and
# states, and the trim readings of one session equalled those of one run a word to all eleven
# printed digits (words 16, 24, 17 and 18 of linearity tt sample 1, by hand).
# Returns the session; its load and the deck's .control lines must pass ngspice_check.
proc bench::session_open {deck} {
    variable sessions
    if {![file exists $deck]} {
        error "ngspice session: no deck $deck"
    }
    set log [file rootname $deck].log
    file delete -force $log
    set transcript [open $log w]
    fconfigure $transcript -buffering line
    # stdbuf: ngspice writes its stdout line by line into the pipe, so that a mark is never held
    # back in a buffer and no stderr message lands inside a printed number
    set channel [open |[list stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    dict set sessions $channel [dict create deck $deck transcript $transcript marks 0]
    if {[catch {ngspice_check [session_ask $channel {}] $deck} message]} {
        session_stop $channel
        error $message
    }
    return $channel
}

# Sends commands (a list of lines) to a session and returns its output up to the mark that follows
# them. A session that ends before the mark fails, with the end of its output and its exit status.
proc bench::session_ask {session commands} {
    variable sessions
    set state [dict get $sessions $session]
    dict incr state marks
    dict set sessions $session $state
    set mark "clofold session mark [dict get $state marks]"
    set transcript [dict get $state transcript]
    set deck [dict get $state deck]
    if {[catch {
        foreach command $commands {
            puts $session $command
        }
        puts $session "echo $mark"
        flush $session
    } message]} {
        session_died $session "its input closed: $message"
    }
    set lines {}
    while 1 {
        if {[gets $session line] < 0} {
            session_died $session [join [lrange $lines end-4 end] " | "]
        }
        puts $transcript $line
        if {[string trim $line] eq $mark} {
            break
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A session ended before its mark: close it and fail with its exit status and last output
proc bench::session_died {session last} {
    variable sessions
    set deck [dict get $sessions $session deck]
    set status [catch {close $session} message]
    close [dict get $sessions $session transcript]
    dict unset sessions $session
    set how [expr {$status ? "exit: [string range $message 0 200]" : "exit status 0"}]
    error "ngspice session on $deck ended before its output was complete ($how; last output: $last)"
}

# Ends a session with its rusage (the transcript's last lines: analysis and elapsed time of the
# whole session) and quit, and returns the last of its output; a non-zero exit or an error line in
# that output fails
proc bench::session_close {session} {
    variable sessions
    set state [dict get $sessions $session]
    set transcript [dict get $state transcript]
    set deck [dict get $state deck]
    puts $session rusage
    puts $session quit
    flush $session
    set rest [::read $session]
    puts -nonewline $transcript $rest
    close $transcript
    dict unset sessions $session
    set status [catch {close $session} message]
    ngspice_check $rest $deck
    if {$status} {
        error "ngspice session on $deck failed at its end: [string range $message 0 300]"
    }
    return $rest
}

# Stops a session whatever it is doing (after another part of the bench failed)
proc bench::session_stop {session} {
    variable sessions
    if {![dict exists $sessions $session]} {
        return
    }
    catch {close [dict get $sessions $session transcript]}
    dict unset sessions $session
    if {![catch {pid $session} pids]} {
        foreach id $pids {
            catch {exec kill $id}
        }
    }
    catch {close $session}
}

# The commands that set a trim word on the vtrim4..vtrim0 sources of a DC netlist in a session. A set
# bit takes the value of vdda, {vdd} as the netlist's text gives it, so that the level is the same
# double as in a deck written at that word.
proc bench::trim_alters {word} {
    set commands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend commands "alter vtrim$bit dc = [expr {($word >> $bit) & 1 ? {@vdda[dc]} : 0}]"
    }
    return $commands
}

# Stop runs that ngspice_start began and that are still going (after another part of the bench failed)
proc bench::ngspice_stop {jobs} {
    foreach job $jobs {
        set channel [lindex $job 1]
        if {[catch {pid $channel} pids]} {
            continue
        }
        foreach id $pids {
            catch {exec kill $id}
        }
        catch {close $channel}
    }
}

# The switch-cell latches of the whole macro at a code: sw_cell (p, b) is xdut.xcell{p}_{b}, and its
# sw_ff holds a bit in master m and slave s, with mb and sb their complements. Returns the .ic
# settings that hold every latch at the code while the operating point is found (a .nodeset was not
# enough: the slave latches of sub-DACs 2 and 3, whose clock is low then, came out metastable with
# Q = QB = 0.88 VDDD), the vectors Q and QB of every cell to save, and their t = 0 prints.
proc bench::latch_hold {code vdd} {
    set ic {}
    set saves {}
    set prints {}
    for {set p 0} {$p < 4} {incr p} {
        for {set b 0} {$b < 8} {incr b} {
            set bit [expr {($code >> $b) & 1}]
            set cell xdut.xcell${p}_$b
            foreach {node level} [list m $bit mb [expr {!$bit}] s $bit sb [expr {!$bit}]] {
                lappend ic "v($cell.xff.$node)=[expr {$level ? $vdd : 0}]"
            }
            foreach node {q qb} {
                lappend saves "v($cell.$node)"
                lappend prints "print v($cell.$node)\[0\]"
            }
        }
    }
    return [dict create ic $ic saves $saves prints $prints]
}

# The whole-macro transient body (a deck that includes benches/macro_tran.sp, or that file) with
# its placeholders filled: the latches' Q and QB saved and printed at t = 0
proc bench::latch_body {body hold} {
    return [string map [list @latches@ [join [dict get $hold saves] { }] \
        @latchprint@ [join [dict get $hold prints] \n]] $body]
}

# Fails the run if any Q or QB printed at t = 0 lies between 20 % and 80 % of VDDD, or a Q equals
# its QB
proc bench::latch_check {log hold vdd} {
    set midrail {}
    foreach {q qb} [dict get $hold prints] {
        set values {}
        foreach line [list $q $qb] {
            set name [lindex $line 1]
            set value [printed $log $name]
            lappend values $value
            if {$value > 0.2 * $vdd && $value < 0.8 * $vdd} {
                lappend midrail "$name = $value"
            }
        }
        if {abs([lindex $values 0] - [lindex $values 1]) < 0.6 * $vdd} {
            lappend midrail "[lindex $q 1] and [lindex $qb 1] not complementary"
        }
    }
    if {[llength $midrail]} {
        error "latches undecided at t = 0: [join $midrail {, }]"
    }
}

# ngspice's `print` lines name = value of a log, by name
proc bench::printed {text name} {
    set pattern [string map {( \\( ) \\) . \\. [ \\[ ] \\] + \\+ * \\*} [string tolower $name]]
    set found [regexp -all -inline "(?m)^\\s*$pattern\\s*=\\s*(\\S+)" [string tolower $text]]
    if {[llength $found] != 2} {
        error "the log holds [expr {[llength $found] / 2}] values of $name, expected one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp {nan|inf} $value]} {
        error "$name = '$value' is not a number"
    }
    return $value
}

proc bench::rusage {text} {
    if {[regexp {(?m)^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        return $seconds
    }
    error "the log holds no rusage line"
}

proc bench::trim_sources {word} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($word >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "vtrimsrc$bit trimsrc$bit 0 $level" "xtrimbuf$bit trim$bit trimsrc$bit vstim 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# One TRIM write through the same buffers: word `from` until t0, then `to` with 100 ps edges.
# Each source's DC value is its level at `to`, so a plain `op` solves word `to` while the
# transient starts from `from`.
proc bench::trim_write {from to t0} {
    set lines {}
    set edge [format %.6e [expr {$t0 + 100e-12}]]
    set t0 [format %.6e $t0]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set levels [lmap word [list $from $to] {expr {($word >> $bit) & 1 ? "{vdd}" : 0}}]
        lassign $levels before after
        if {$before eq $after} {
            set source $after
        } else {
            set source "dc $after pwl(0 $before $t0 $before $edge $after)"
        }
        lappend lines "vtrimsrc$bit trimsrc$bit 0 $source" "xtrimbuf$bit trim$bit trimsrc$bit vstim 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# The 32 current groups of the array, p_b for sub-DAC p and bit b, in the order of its drains
proc bench::groups {} {
    set groups {}
    for {set p 0} {$p < 4} {incr p} {
        for {set b 0} {$b < 8} {incr b} {
            lappend groups ${p}_$b
        }
    }
    return $groups
}

# sw_pair copies of each bit's cell, bit 0 first, as spice/clofold.spice instantiates them
# (sw_cell holds one; a cell named sw_cell2 or sw_cell4 would hold two or four); the four
# sub-DACs must agree
proc bench::pairs {} {
    variable root
    set text [read [file join $root spice clofold.spice]]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^xcell(\d)_(\d)\s.*\ssw_cell(2|4)?\s*$} $line -> p b n]} {
            continue
        }
        set n [expr {$n eq "" ? 1 : $n}]
        if {[dict exists $found $b] && [dict get $found $b] != $n} {
            error "spice/clofold.spice: bit $b has [dict get $found $b] pairs in one sub-DAC and $n in another"
        }
        dict set found $b $n
        dict incr seen ${p}_$b
    }
    if {[dict size $found] != 8 || [dict size $seen] != 32} {
        error "spice/clofold.spice: expected 32 sw_cell lines xcellP_B, found [dict size $seen]"
    }
    return [lmap b {0 1 2 3 4 5 6 7} {dict get $found $b}]
}

# The DC benches predict every code from the group currents: largest distance of the measured
# outputs from that sum, in LSB, over {measured predicted} pairs of amperes; more than limit
# fails the bench (prefix names the run in the message)
proc bench::superposition {outputs lsb limit {prefix ""}} {
    set worst 0.0
    foreach pair $outputs {
        lassign $pair measured predicted
        set worst [expr {max($worst, abs($measured - $predicted) / $lsb)}]
    }
    if {$worst > $limit} {
        error "${prefix}measured outputs differ from the group-current sum by [format %.3f $worst] LSB"
    }
    return $worst
}

# Least VDDA - V(S) over the groups at codes 0 and 255; points: code -> {s<group> volts ...}
proc bench::headroom {points vdd groups} {
    set headroom 1e9
    foreach code {0 255} {
        foreach g $groups {
            set headroom [expr {min($headroom, $vdd - [dict get $points $code s$g])}]
        }
    }
    return $headroom
}

# Replicas of every group's unit and cascode at their bias, for their V_dsat: each replica's
# terminals are copies (voltage-controlled sources, gain 1) of the node voltages that its device
# in the array sees: the unit's gate VGB and drain G{p}_{b} (the array's net xarray.g{p}_{b}, a
# labelled net of the same name when the array is extracted, where the devices are renumbered),
# the cascode's gate VCAS, source G{p}_{b} and drain S{p}_{b}. They load no node, carry no
# mismatch (mm_ok=0) and come last in a deck, after every device that draws one. PSP's vdss of a
# replica is its device's V_dsat: see bench::margin_vectors and bench::margins.
proc bench::margin_replicas {} {
    set lines [list "ermg rm_vgb 0 vgb 0 1" "ermc rm_vcas 0 vcas 0 1"]
    foreach g [groups] {
        lassign [csmap::cascode [lindex [split $g _] 1]] w l nf
        lappend lines "ermg$g rm_g$g 0 xarray.g$g 0 1" "erms$g rm_s$g 0 s$g 0 1" \
            "xrmu$g rm_g$g rm_vgb vdda vdda sg13_lv_pmos w=${csmap::W}u l=${csmap::L}u mm_ok=0" \
            "xrmc$g rm_s$g rm_vcas rm_g$g vdda sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf mm_ok=0"
    }
    return [join $lines \n]
}

# The session commands that copy the replicas' V_dsat into vectors after an operating point, and
# the vectors to write with them: v(xarray.g{p}_{b}), vdss_u{p}_{b}, vdss_c{p}_{b}
proc bench::margin_vectors {} {
    set lets {}
    set vectors {}
    foreach g [groups] {
        lappend lets "let vdss_u$g = @n.xrmu$g.nsg13_lv_pmos\[vdss\]" "let vdss_c$g = @n.xrmc$g.nsg13_lv_pmos\[vdss\]"
        lappend vectors v(xarray.g$g) vdss_u$g vdss_c$g
    }
    return [list $lets $vectors]
}

# Least V_SD - V_dsat of the units and of the cascodes over the groups at codes 0 and 255;
# points: code -> {g<group> V(G), s<group> V(S), vdss_u<group>, vdss_c<group> ...}. Returns
# {unit cascode} in volts.
proc bench::margins {points vdd groups} {
    set unit 1e9
    set cascode 1e9
    foreach code {0 255} {
        foreach g $groups {
            set vg [dict get $points $code g$g]
            set unit [expr {min($unit, $vdd - $vg - [dict get $points $code vdss_u$g])}]
            set cascode [expr {min($cascode, $vg - [dict get $points $code s$g] - [dict get $points $code vdss_c$g])}]
        }
    }
    return [list $unit $cascode]
}

# The DC netlist: bias (VM and the cascodes' VCAS), filter, array and 32 switch cells' pairs into the
# two 1 kOhm terminations. The
# code on node `code` (0..255) sets the switch gates straight at the rails. At DC a kit inverter
# gives the same rail levels; in a .dc code sweep its full-swing output step made ngspice fall back
# to gmin stepping at every code. TRIM bits are static rails too. The text is the same for every
# word and analysis, so a mismatch draw stays the same across the runs of one sample. With probes,
# a 0 V ammeter sits between each array drain and its switch pair (bench only).
proc bench::dc_netlist {word {supply "{vdd}"} {probes 0}} {
    set lines {}
    lappend lines "vdda vdda 0 $supply"
    lappend lines "vrefsrc vrefsrc 0 {vref}" "rref vrefsrc vref 1k"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($word >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines "vpd pd 0 0" "xbias vdda 0 vref trim4 trim3 trim2 trim1 trim0 pd vm vcas bias_gen"
    lappend lines "xfilter vdda 0 vm pd vgb bias_filter"
    lappend lines "xarray vdda 0 vm vgb vcas [join [lmap g [groups] {string cat s $g}] { }] cs_array"
    set pairs [pairs]
    for {set b 0} {$b < 8} {incr b} {
        set m [lindex $pairs $b]
        set weight [expr {1 << $b}]
        set bit "(floor((v(code) + 0.25) / $weight) - 2 * floor((v(code) + 0.25) / [expr {2 * $weight}]))"
        lappend lines "bspn$b spn$b 0 v = {vdd} * (1 - $bit)" "bsnn$b snn$b 0 v = {vdd} * $bit"
        for {set p 0} {$p < 4} {incr p} {
            set drain s${p}_$b
            if {$probes} {
                lappend lines "vprobe${p}_$b s${p}_$b t${p}_$b 0"
                set drain t${p}_$b
            }
            # the cell's copies of the pair, repeated (no m= on a subcircuit)
            for {set k 0} {$k < $m} {incr k} {
                lappend lines "xpair${p}_$b[expr {$k ? "_$k" : ""}] vdda 0 $drain spn$b snn$b ioutp ioutn sw_pair"
            }
        }
    }
    lappend lines "rtermp ioutp 0 1k" "rtermn ioutn 0 1k"
    # VCAS, its replica's node and the 32 group nodes a first guess for the operating point
    # (VDDA - VCAS is 0.62 to 0.72 V over the corners, VDDA - V(G) 0.21 to 0.28 V): without it,
    # ss_cold mismatch sample 13 at trim word 24 failed its operating point (gmin and source
    # stepping and the transient op all gave up), and with VCAS alone sample 9 at word 26 was still
    # in gmin stepping after 4 minutes (9 s with the group nodes); the guess is released after the
    # first iterations, so the solution is the same (IOUTP within 5e-6 of itself)
    lappend lines ".nodeset v(vcas)={vdd - 0.68} v(xbias.xtr.vcd)={vdd - 0.68} [join [lmap g [groups] {string cat "v(xarray.g$g)={vdd - 0.22}"}] { }]"
    return [join $lines \n]
}

# The deck of the trim search: the DC netlist at the reset word and code 255, loaded once; the
# session sets each word (trim_solve). The netlist's text is that of a deck written at any word but
# for the vtrim levels, so the mismatch draws are those of every other DC deck of the run. loop: the
# bias loop's solution (loop_solution) for the nodeset.
proc bench::write_trim_session {header path loop} {
    write $path [join [list "* full scale at code 255, each trim word set in the session" $header \
        [dc_netlist $trim::reset_word] "vcode code 0 255" [dc_options $loop] \
        ".control" "set num_threads=1" "set noaskquit" ".endc" ".end"] \n]
}

# One operating point in a session: sends the commands (one `op` among them) and checks
# ngspice's output for it as ngspice_check does a run's, naming the point in `what` (deck, trim
# word, code). Returns the output.
proc bench::session_point {session commands what} {
    set text [session_ask $session $commands]
    ngspice_check $text $what
    return $text
}

# One word of the trim search in its session: the word, every earlier plot destroyed (a failed
# operating point then leaves no old vector to print), the operating point, and prints of the current
# into IOUTP's termination and of the sink's gate voltage (the trim characteristic's deck checks its
# mismatch draws against it). Returns the session's output for the word; a failed point fails.
proc bench::trim_solve {session word} {
    variable sessions
    set deck [file tail [dict get $sessions $session deck]]
    return [session_point $session [concat [trim_alters $word] {"destroy all" op "let ifs = v(ioutp) / 1000" \
        "print ifs" "let sink_gate = v(xbias.xtr.ns)" "print sink_gate"}] "$deck, trim word $word, code 255"]
}

# The tester's procedure on the DC netlist of this run, in one ngspice session on trim.sp (its
# transcript in trim.log, each word's part of it in trim_w<word>.log). One session in place of one
# run a word saves a load of about 4 s a word: 3 to 5 words a search. loop: the bias loop's
# solution for the nodeset, found here at the reset word when not given.
proc bench::trim_here {folder {header {}} {loop {}}} {
    if {$header eq ""} {
        set header [preamble spice/bias_gen.spice]
    }
    if {$loop eq ""} {
        set loop [loop_solution $folder $header $trim::reset_word]
    }
    set deck [file join $folder trim.sp]
    write_trim_session $header $deck $loop
    set session [session_open $deck]
    try {
        set result [trim::search [list trim::session_measure $folder [list bench::trim_solve $session]]]
    } on error {message options} {
        session_stop $session
        return -options $options $message
    }
    session_close $session
    return $result
}

# The bias chain and filter of the DC netlist at a trim word, in its order and so with its mismatch
# draws, and 16 master units at VM (as many as the array's masters) in place of the array, their
# current through vmasters
proc bench::bias_netlist {word} {
    set lines [split [dc_netlist $word] \n]
    set bias [lrange $lines 0 [lsearch -glob $lines {xfilter *}]]
    for {set unit 0} {$unit < 16} {incr unit} {
        lappend bias "xmaster$unit vm vm vmaster vmaster sg13_lv_pmos w=0.5u l=10.0u"
    }
    lappend bias "vmasters vdda vmaster 0"
    return [join $bias \n]
}

# The bias loop's operating point at a trim word, on the bias netlist (bias_netlist, loop.sp in the
# run folder): a deck without the array and the switch pairs (0.9 CPU seconds at ss_cold against 5 to
# 10 s a point of the DC netlist's 5,700 equations). From zero the DC netlist's point at code 255
# failed every stepping at ss_cold sample 20260007 (singular matrix at xbias.xoa.z) and fell back
# to a transient op, while every point of that sample converged from a nodeset of the bias loop at
# this deck's solution (the linearity bench by hand on that sample's decks, then signoff sim).
# Returns a list of node value pairs, every node of loop_nodes; a failed point fails.
proc bench::loop_solution {folder header word {name loop}} {
    variable loop_nodes
    set deck [file join $folder $name.sp]
    write $deck [join [list "* the bias loop at trim word $word, the nodeset of the DC decks" $header \
        [bias_netlist $word] [dc_options] ".control" "set num_threads=1" "option numdgt=10" "op" \
        {*}[lmap node $loop_nodes {string cat "print v(" $node ")"}] "rusage" ".endc" ".end"] \n]
    set log [ngspice $deck]
    return [concat {*}[lmap node $loop_nodes {list $node [printed $log v($node)]}]]
}

# The operating points of the DC decks start with gmin stepping. From zero, ngspice's plain Newton
# start does not converge on this netlist: every point of the linearity and trim decks fell back to
# dynamic gmin stepping after it. Skipping it took the untrimmed linearity deck at tt from 38.6 to
# 21.5 CPU seconds, and the six decks of linearity sample 1 at ss_cold from 123 to 109 s (signoff
# sim, other work on the machine); the group currents agree within 2e-5 LSB and DNL and INL to their
# sixth digit (ss_cold samples 1 and 2). With loop (node value pairs, loop_solution), every point
# also starts from a nodeset of the bias loop at that converged solution: ngspice holds the nodes
# there in its first iterations and then lets them go, so the solution is the deck's own.
proc bench::dc_options {{loop {}}} {
    set lines [list ".option noopiter"]
    if {[llength $loop]} {
        lappend lines ".nodeset [join [lmap {node value} $loop {string cat v( $node )= $value}] { }]"
    }
    return [join $lines \n]
}

# The operating point of a whole-macro record (benches/macro_tran.sp, the macro as xdut) at a trim
# word: ngspice's plain Newton start from zero fails on it and falls back to gmin stepping, whose
# iterations load every device at several times the cost of a transient iteration. So the record
# deck skips the plain start (noopiter) and gmin stepping starts from the bias loop's solution at
# that word (loop_solution, on the bias netlist, written as NAME.sp) with VCAS and the 32 group
# nodes guessed as the DC decks guess them; the nodes are released after the first iterations, so
# the operating point is the deck's own. On the sine record at tt (the first 0.4 us by hand, before
# a commit): 31 CPU seconds to the operating point against 124, the same solution within 1 uV.
proc bench::record_options {folder header word {name loop_record}} {
    set loop [loop_solution $folder $header $word $name]
    set nodes [lmap {node value} $loop {string cat "v(xdut." $node ")=" $value}]
    lappend nodes "v(xdut.vcas)={vdd - 0.68}" "v(xdut.xbias.xtr.vcd)={vdd - 0.68}"
    foreach g [groups] {
        lappend nodes "v(xdut.xarray.g$g)={vdd - 0.22}"
    }
    return [join [list ".option noopiter" ".nodeset [join $nodes { }]"] \n]
}

proc bench::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
