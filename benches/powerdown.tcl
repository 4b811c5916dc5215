# Power-down bench: the macro's current with PD high, its entry and its wake, in two decks whose
# currents add up (the whole macro at 96 MHz for microseconds would cost too much):
#   analog   bias, filter, array and the 32 cells' switch pairs at code 255 (the start-up bench's
#            DC netlist), trim word 18 held throughout; PD rises at t_pd, falls 40 us later, and the
#            run goes on 200 us, at most stop / 1000 a step as in the start-up bench. VDDA current
#            averaged over the last 10 us of power-down; entry and wake from IOUTP and IOUTN.
#   digital  clk_gen and the 32 switch cells' flip-flops with the phase and D wire loads, every input
#            through a kit buffer on its own supply (as benches/clock.sp and benches/stimulus.tcl);
#            CLK96 at 96 MHz throughout, D changing every sample until PD rises, RST_N low two CLK96
#            edges before PD rises and released two edges after it falls, as the control logic
#            sequences them. VDDD current averaged over 20 CLK96 periods in power-down.
# Figures:
#   pd_current_ua         VDDA (analog deck) plus VDDD (digital deck) current in power-down
#   pd_vdda_ua, pd_vddd_ua  the two parts
#   pd_entry_us           PD rising to the last time IOUTP or IOUTN is above 1 % of full scale (1 uA)
#   pd_wake_us            PD falling to the last time IOUTP is more than 1 % off its final value,
#                         the live DC full scale at the same word (the operating point before PD)
#   wake_fs_error_pct     |IOUTP at the record's end - 100 uA|, in %: the full scale the macro wakes
#                         to must be a working one (pd_wake alone would call a dead full scale settled)
#   wake_vcas_start_v     VCAS (the cascodes' gate) when PD falls: pulled to VDDA in power-down
#   wake_vcas_slew_mv_us  VCAS's mean slope from 20 % to 80 % of its fall to vcas_dc_v after the wake
#   pd_toggles            crossings of VDDD/2 by PH0..PH3, the 32 cells' Q and QB and clk_gen's
#                         internal clock ck, from one CLK96 period after PD rises until PD falls
#   pd_wake_phase_errors  after the wake, of the eight CLK96 rising edges from the first after RST_N
#                         rises, those where PH(k mod 4) does not rise within half a period, plus
#                         any other PH rising edge
#   ck_min_high_ns        shortest high pulse of clk_gen's gated clock ck over the record, the
#                         gate's closing and opening included (a runt shows here; half a period,
#                         5.2 ns, without one)
# The digital deck also checks that the phases run in order before entry (else the bench fails).

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl spectrum.tcl]

set folder [bench::setting DIR]
cd $folder
set vdd [bench::setting VDD]

namespace eval pd {
    variable word 18
    variable t_pd 2e-6
    variable t_wake 42e-6
    variable stop 242e-6
    variable average 10e-6
    variable fs_nominal 100e-6
    variable t96 [expr {1.0 / 96e6}]
    variable edge 100e-12
    # digital deck: CLK96 rising edges at (k + 0.5) t96; control changes 1 ns after edge k
    variable k_release 2
    variable k_reset 11
    variable k_pd 13
    variable k_wake 43
    variable k_rerelease 45
    variable wake_edges 8
}

# PWL points of a level that changes at the given times (100 ps edges); levels are 0 or 1
proc pd::pwl {first changes vdd} {
    variable edge
    set level $first
    set points [list 0 [expr {$level * $vdd}]]
    foreach t $changes {
        lappend points [format %.6e [expr {$t - $edge / 2}]] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [format %.6e [expr {$t + $edge / 2}]] [expr {$level * $vdd}]
    }
    return "pwl([join $points { }])"
}

proc pd::rise {k} {
    variable t96
    return [expr {($k + 0.5) * $t96}]
}

# Trapezoidal mean of a trace between t0 and t1
proc pd::mean {times values t0 t1} {
    set sum 0.0
    set span 0.0
    set last_t {}
    foreach t $times v $values {
        if {$last_t ne "" && $t > $t0 && $last_t < $t1} {
            set a [expr {max($last_t, $t0)}]
            set b [expr {min($t, $t1)}]
            set va [expr {$last_v + ($v - $last_v) * ($a - $last_t) / ($t - $last_t)}]
            set vb [expr {$last_v + ($v - $last_v) * ($b - $last_t) / ($t - $last_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
            set span [expr {$span + $b - $a}]
        }
        set last_t $t
        set last_v $v
    }
    if {$span < 0.99 * ($t1 - $t0)} {
        error "the record covers [format %.3g $span] s of the [format %.3g [expr {$t1 - $t0}]] s to average"
    }
    return [expr {$sum / $span}]
}

# Times where a trace crosses level, either way (dir 0), rising (1) or falling (-1), between t0 and t1
proc pd::crossings {times values level t0 t1 {dir 0}} {
    set found {}
    set last_t {}
    foreach t $times v $values {
        if {$last_t ne "" && $t > $t0 && $last_t < $t1} {
            set up [expr {$last_v < $level && $v >= $level}]
            set down [expr {$last_v > $level && $v <= $level}]
            if {($up && $dir >= 0) || ($down && $dir <= 0)} {
                lappend found [expr {$last_t + ($level - $last_v) * ($t - $last_t) / ($v - $last_v)}]
            }
        }
        set last_t $t
        set last_v $v
    }
    return $found
}

# ---- analog deck ----
proc pd::analog {header vdd} {
    variable word
    variable t_pd
    variable t_wake
    variable stop
    set netlist [bench::dc_netlist $word]
    set source "vpd pd 0 dc 0 [pwl 0 [list $t_pd $t_wake] $vdd]"
    set netlist [regsub -line {^vpd pd 0 0$} $netlist $source]
    if {[string first $source $netlist] < 0} {
        error "the DC netlist holds no 'vpd pd 0 0' line to drive"
    }
    # pivtol as in benches/macro_tran.sp: at ss_cold it took this deck from 269 to 95 CPU seconds with
    # the same entry and wake (hand runs of the deck)
    set lines [list "* power-down: analog side at trim word $word" $header $netlist "vcode code 0 255" \
        ".option pivtol=1e-20" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(ioutp) v(ioutn) i(vdda) v(vcas)" "op" "let fs_dc = v(ioutp) / 1000" "print fs_dc" \
        "let vcas_dc = v(vcas)" "print vcas_dc" \
        "tran [format %.6e [expr {$stop / 1000}]] [format %.6e $stop]" "wrdata analog.txt v(ioutp) v(ioutn) i(vdda) v(vcas)" "rusage" ".endc" ".end"]
    bench::write analog.sp [join $lines \n]
    file delete -force analog.txt
    return analog.sp
}

proc pd::analog_figures {log} {
    variable t_pd
    variable t_wake
    variable stop
    variable average
    variable fs_nominal
    set live [bench::printed $log fs_dc]
    if {$live <= 0} {
        error "live DC full scale [format %.4g [expr {$live * 1e6}]] uA at word $pd::word: no final value to wake to"
    }
    set data [spectrum::read_columns analog.txt]
    set times [spectrum::column $data time]
    set ip [lmap v [spectrum::column $data v(ioutp)] {expr {$v / 1000.0}}]
    set in [lmap v [spectrum::column $data v(ioutn)] {expr {$v / 1000.0}}]
    set idda [spectrum::column $data i(vdda)]
    if {[lindex $times end] < 0.999 * $stop} {
        error "the analog record ends at [lindex $times end] s, before $stop s"
    }
    # entry: last time either output is above 1 % of full scale while PD is high
    set limit [expr {0.01 * $fs_nominal}]
    set last_high $t_pd
    set low_at_end 0
    foreach t $times p $ip n $in {
        if {$t < $t_pd || $t > $t_wake} continue
        if {max(abs($p), abs($n)) > $limit} {
            set last_high $t
            set low_at_end 0
        } else {
            set low_at_end 1
        }
    }
    if {!$low_at_end} {
        puts "note: the outputs are still above 1 % of full scale when PD falls; entry read as the whole interval"
        set last_high $t_wake
    }
    # wake: last time IOUTP is more than 1 % off the live full scale
    set last_off $t_wake
    foreach t $times p $ip {
        if {$t < $t_wake} continue
        if {abs($p / $live - 1.0) > 0.01} {
            set last_off $t
        }
    }
    set vdda [expr {-[mean $times $idda [expr {$t_wake - $average}] $t_wake]}]
    set end [lindex $ip end]
    # VCAS: its level when PD falls (pulled to VDDA in power-down) and its fall after the wake, the
    # mean slope between 20 % and 80 % of the way to its DC value
    set vcas [spectrum::column $data v(vcas)]
    set vcas_dc [bench::printed $log vcas_dc]
    set vcas_wake {}
    set t20 {}
    set t80 {}
    foreach t $times v $vcas {
        if {$t < $t_wake} {
            set vcas_wake $v
            continue
        }
        set drop [expr {$vcas_wake - $vcas_dc}]
        if {$t20 eq "" && $v <= $vcas_wake - 0.2 * $drop} {
            set t20 $t
        }
        if {$t80 eq "" && $v <= $vcas_wake - 0.8 * $drop} {
            set t80 $t
        }
    }
    if {$t20 eq "" || $t80 eq "" || $t80 <= $t20} {
        error "VCAS does not fall from [format %.3f $vcas_wake] V to its DC value [format %.3f $vcas_dc] V after the wake"
    }
    set vcas_slew [expr {0.6 * ($vcas_wake - $vcas_dc) / ($t80 - $t20)}]
    return [dict create fs_error [expr {abs($end / $fs_nominal - 1.0)}] live $live vdda $vdda entry [expr {$last_high - $t_pd}] wake [expr {$last_off - $t_wake}] \
        end_error [expr {$end / $live - 1.0}] off_p [mean $times $ip [expr {$t_wake - $average}] $t_wake] \
        off_n [mean $times $in [expr {$t_wake - $average}] $t_wake] vcas_wake $vcas_wake vcas_slew $vcas_slew vcas_dc $vcas_dc]
}

# Errors of the phase order: of `count` CLK96 rising edges from edge `first`, those where PH(m mod 4)
# does not rise within half a period, plus every PH rising edge between t0 and t1 that is not one of them
proc pd::order_errors {times phases first count t0 t1 half} {
    set errors 0
    set expected {}
    for {set m 0} {$m < $count} {incr m} {
        set r [pd::rise [expr {$first + $m}]]
        lappend expected [expr {$m % 4}] $r
    }
    foreach p {0 1 2 3} {
        foreach t [pd::crossings $times [lindex $phases $p] $half $t0 $t1 1] {
            set matched 0
            foreach {q r} $expected {
                if {$q == $p && $t > $r && $t < $r + 0.5 * $pd::t96} {
                    set matched 1
                }
            }
            if {!$matched} {
                incr errors
            }
        }
    }
    foreach {q r} $expected {
        if {![llength [pd::crossings $times [lindex $phases $q] $half $r [expr {$r + 0.5 * $pd::t96}] 1]]} {
            incr errors
        }
    }
    return $errors
}

# ---- digital deck ----
proc pd::digital {vdd} {
    variable t96
    variable k_release
    variable k_reset
    variable k_pd
    variable k_wake
    variable k_rerelease
    variable wake_edges
    set stop [expr {[rise [expr {$k_rerelease + $wake_edges}]] + 2e-9}]
    # CLK96 low at t = 0 (the clock gate's latch is then open and set), rising at (k + 0.5) t96
    set clock {}
    for {set k 0} {[rise $k] < $stop} {incr k} {
        lappend clock [rise $k] [expr {[rise $k] + 0.5 * $t96}]
    }
    set reset [list [expr {[rise $k_release] + 1e-9}] [expr {[rise $k_reset] + 1e-9}] [expr {[rise $k_rerelease] + 1e-9}]]
    set power [list [expr {[rise $k_pd] + 1e-9}] [expr {[rise $k_wake] + 1e-9}]]
    # D launched on the falling edge half a cycle before each PH0 capture (PH0 rises at edge
    # k_release + 1 + 4 n), code 0 then 255 alternately; constant from PD rising on
    set t_pd [lindex $power 0]
    set dchanges {}
    for {set k [expr {$k_release + 1}]} {[rise $k] - 0.5 * $t96 < $t_pd} {incr k 4} {
        lappend dchanges [expr {[rise $k] - 0.5 * $t96}]
    }
    set lines [list "* power-down: digital side at [bench::setting CORNER]" [bench::preamble {}] \
        "vddd vddd 0 {vdd}" "vstim vstim 0 {vdd}" \
        "vclk clksrc 0 [pwl 0 $clock $vdd]" "vrst rstsrc 0 [pwl 0 $reset $vdd]" "vpdsrc pdsrc 0 [pwl 0 $power $vdd]" \
        "xclkbuf clk96 clksrc vstim 0 sg13g2_buf_1" "xrstbuf rst_n rstsrc vstim 0 sg13g2_buf_1" \
        "xpdbuf pd pdsrc vstim 0 sg13g2_buf_1" "xclk vddd 0 clk96 rst_n pd ph0 ph1 ph2 ph3 clk_gen"]
    for {set b 7} {$b >= 0} {incr b -1} {
        lappend lines "vd$b dsrc$b 0 [pwl 0 $dchanges $vdd]" "xdbuf$b d$b dsrc$b vstim 0 sg13g2_buf_1"
    }
    # sub-DAC p's eight flip-flops on PHp, bit b's four on Db, and their wires (clofold.spice)
    set saves {v(ph0) v(ph1) v(ph2) v(ph3) v(xclk.ck) i(vddd)}
    for {set p 0} {$p < 4} {incr p} {
        for {set b 0} {$b < 8} {incr b} {
            lappend lines "xff${p}_$b vddd 0 d$b ph$p q${p}_$b qb${p}_$b sw_ff"
            lappend saves v(q${p}_$b) v(qb${p}_$b)
        }
        lappend lines "xcwph$p ph$p 0 cparasitic c=30f"
    }
    for {set b 0} {$b < 8} {incr b} {
        lappend lines "xcwd$b d$b 0 cparasitic c=20f"
    }
    lappend lines ".option method=gear reltol=1e-4 pivtol=1e-20" ".tran 100p [format %.6e $stop]" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "save [join $saves { }]" \
        "run" "wrdata digital.txt [join $saves { }]" "rusage" ".endc" ".end"
    bench::write digital.sp [join $lines \n]
    file delete -force digital.txt
    return [list digital.sp $saves $stop]
}

proc pd::digital_figures {saves stop vdd} {
    variable t96
    variable k_release
    variable k_pd
    variable k_wake
    variable k_rerelease
    variable wake_edges
    set data [spectrum::read_columns digital.txt]
    set times [spectrum::column $data time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "the digital record ends at [lindex $times end] s, before $stop s"
    }
    set half [expr {$vdd / 2}]
    set t_pd [expr {[rise $k_pd] + 1e-9}]
    set t_wake [expr {[rise $k_wake] + 1e-9}]
    # VDDD in power-down: the 20 periods before PD falls, from ten periods after it rises
    set t0 [rise [expr {$k_pd + 10}]]
    set t1 [rise $k_wake]
    set vddd [expr {-[mean $times [spectrum::column $data i(vddd)] $t0 $t1]}]
    # toggles while gated
    set toggles 0
    foreach name [lrange $saves 0 end-1] {
        incr toggles [llength [crossings $times [spectrum::column $data $name] $half [expr {$t_pd + $t96}] $t_wake]]
    }
    # phases in order before entry (the deck's own check) and after the wake
    set phases [lmap p {0 1 2 3} {spectrum::column $data v(ph$p)}]
    set first_run [expr {$k_release + 1}]
    set run_edges [expr {$k_pd - $k_release - 2}]
    set before [pd::order_errors $times $phases $first_run $run_edges [rise $k_release] [rise [expr {$first_run + $run_edges - 1}]] $half]
    if {$before} {
        error "the phases do not run in order before power-down ($before errors): the deck does not exercise clk_gen"
    }
    set wake [pd::order_errors $times $phases [expr {$k_rerelease + 1}] $wake_edges $t_wake $stop $half]
    # shortest high pulse of the gated clock ck over the whole record from the first CLK96 edge: a
    # runt at the gate's closing or opening would show here
    set ck [spectrum::column $data v(xclk.ck)]
    set ups [crossings $times $ck $half [rise 0] $stop 1]
    set downs [crossings $times $ck $half [rise 0] $stop -1]
    set shortest 1.0
    foreach up $ups {
        foreach down $downs {
            if {$down > $up} {
                set shortest [expr {min($shortest, $down - $up)}]
                break
            }
        }
    }
    if {[llength $ups] < 2} {
        error "clk_gen's internal clock rose [llength $ups] times in the record"
    }
    return [dict create vddd $vddd toggles $toggles wake $wake ck_high $shortest]
}

set header [bench::preamble spice/bias_gen.spice]
set analog [pd::analog $header $vdd]
lassign [pd::digital $vdd] digital saves dstop
# the two decks in turn: the bench takes one core
set alog [bench::ngspice $analog]
set a [pd::analog_figures $alog]
set dlog [bench::ngspice $digital]
set d [pd::digital_figures $saves $dstop $vdd]

bench::report pd_vdda_ua [expr {1e6 * [dict get $a vdda]}]
bench::report pd_vddd_ua [expr {1e6 * [dict get $d vddd]}]
bench::report pd_current_ua [expr {1e6 * ([dict get $a vdda] + [dict get $d vddd])}]
bench::report pd_ioutp_ua [expr {1e6 * [dict get $a off_p]}]
bench::report pd_ioutn_ua [expr {1e6 * [dict get $a off_n]}]
bench::report pd_entry_us [expr {1e6 * [dict get $a entry]}]
bench::report pd_wake_us [expr {1e6 * [dict get $a wake]}]
bench::report live_dc_ua [expr {1e6 * [dict get $a live]}]
bench::report wake_end_error_pct [expr {100.0 * [dict get $a end_error]}]
bench::report wake_fs_error_pct [expr {100.0 * [dict get $a fs_error]}]
bench::report wake_vcas_start_v [dict get $a vcas_wake]
bench::report wake_vcas_slew_mv_us [expr {1e-3 * [dict get $a vcas_slew]}]
bench::report vcas_dc_v [dict get $a vcas_dc]
bench::report pd_toggles [dict get $d toggles]
bench::report pd_wake_phase_errors [dict get $d wake]
bench::report ck_min_high_ns [expr {1e9 * [dict get $d ck_high]}]
bench::report cpu_s [expr {[bench::rusage $alog] + [bench::rusage $dlog]}]
