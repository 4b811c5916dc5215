# The model's two benches. Each takes the model's parameters from its own block runs at this
# corner and sample (DC, clk_gen's phase edges, the switch slice) and builds the model; then
#   tclsh model/bench.tcl long    (bench model): the model's long records with fixed-seed mismatch
#                                 draws, and no transistor record
#   tclsh model/bench.tcl short   (bench model_short): one short whole-macro record on transistors
#                                 against the model on the same codes
# A planted fault on a long-record figure so reruns the block runs and the model alone.

set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder model.tcl]
source [file join $model_folder .. benches common.tcl]
source [file join $model_folder .. benches codes.tcl]
source [file join $model_folder .. tcl spectrum.tcl]
source [file join $model_folder .. benches array.tcl]
source [file join $model_folder .. benches slice.tcl]
source [file join $model_folder .. tcl array_map.tcl]

namespace eval modelbench {
    variable phases 4
    variable bits 8

    # short record: one 1.5 MHz cycle in 16 samples after two of pre-roll, read on 4096 points
    variable short {cycles 1 length 16 before 2 points 256}
    # long records: 16 draws each of 1.875 MHz (320 cycles in 4096 samples) and 2 MHz (340 in
    # 4080), 16 windows a sample
    variable long_points 16
    variable draws 16
    variable seed_base 7001

    # VREF step for the bias gain and the unit's g_m/I
    variable vref_step 0.02
    # the second trim word of the step
    variable trim_probe 24
}

# DC: group currents at code 255, full scale at VREF and VREF (1 + step), and at the probe word,
# each point from the nodeset of the bias loop's solution at the reset word (loop.sp). dc_deck
# runs loop.sp and writes dc.sp, dc_parameters reads dc.sp's run.
proc modelbench::dc_deck {vdd vref} {
    variable vref_step
    variable trim_probe
    set groups [bench::groups]
    set header [bench::preamble spice/bias_gen.spice]
    set loop [bench::loop_solution [pwd] $header $trim::reset_word]
    set vectors [concat v(ioutp) v(ioutn) v(vgb) [lmap g $groups {string cat i(vprobe $g )}]]
    set control [list [bench::point_mark "trim word $trim::reset_word code 255"] "op" "wrdata dc_nominal.txt [join $vectors { }]" \
        "alter vrefsrc = [expr {$vref * (1 + $vref_step)}]" \
        [bench::point_mark "trim word $trim::reset_word code 255 VREF [expr {1 + $vref_step}] times"] "op" \
        "wrdata dc_vref.txt v(ioutp) v(vgb)" "alter vrefsrc = $vref"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend control "alter vtrim$bit = [expr {($trim_probe >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend control [bench::point_mark "trim word $trim_probe code 255"] "op" "wrdata dc_trim.txt v(ioutp) v(vgb)"
    foreach name {dc_nominal dc_vref dc_trim} {
        file delete -force $name.txt
    }
    bench::write dc.sp [join [list "* model parameters at DC: group currents, bias gain, trim step" $header \
        [bench::dc_netlist $trim::reset_word "{vdd}" 1] "vcode code 0 255" [bench::dc_options $loop] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        {*}$control "rusage" ".endc" ".end"] \n]
    return dc.sp
}

proc modelbench::dc_parameters {log vref} {
    variable vref_step
    variable trim_probe
    set groups [bench::groups]
    set one {apply {{name vector} {
        set column [spectrum::column [spectrum::read_columns $name.txt] $vector]
        if {[llength $column] != 1} {
            error "$name.txt holds [llength $column] points, expected one"
        }
        return [lindex $column 0]
    }}}
    set nominal [spectrum::read_columns dc_nominal.txt]
    set fs [expr {[{*}$one dc_nominal v(ioutp)] / $spectrum::termination}]
    set fs_vref [expr {[{*}$one dc_vref v(ioutp)] / $spectrum::termination}]
    set fs_trim [expr {[{*}$one dc_trim v(ioutp)] / $spectrum::termination}]
    set leak [expr {[{*}$one dc_nominal v(ioutn)] / $spectrum::termination}]
    set dvgb [expr {abs([{*}$one dc_vref v(vgb)] - [{*}$one dc_nominal v(vgb)])}]
    if {$fs <= 0 || $fs_vref <= $fs || $dvgb <= 0} {
        error "bias gain: full scale [format %.4g $fs] A at VREF, [format %.4g $fs_vref] A above it, VGB moved [format %.3g $dvgb] V"
    }
    set total 0.0
    set currents {}
    foreach g $groups {
        set current [lindex [spectrum::column $nominal i(vprobe$g)] 0]
        if {$current <= 0} {
            error "group $g carries [format %.4g $current] A at code 255"
        }
        dict set currents $g $current
        set total [expr {$total + $current}]
    }
    set params [dict create full_scale_per_volt [expr {$fs / $vref}] \
        trim_step [expr {($fs_trim / $fs - 1) / ($trim_probe - $trim::reset_word)}] trim_reset $trim::reset_word]
    dict for {g current} $currents {
        lassign [split $g _] p b
        dict set params weight_${p}_$b [expr {$current / $total}]
    }
    set extra [dict create full_scale_ua [expr {$fs * 1e6}] \
        bias_slope [expr {(($fs_vref - $fs) / ($vref * $vref_step)) / ($fs / $vref)}] \
        ioutn_at_255_na [expr {$leak * 1e9}] \
        unit_gm_over_i [expr {log($fs_vref / $fs) / $dvgb}] \
        cpu [bench::rusage $log]]
    return [list $params $extra]
}

# clk_gen with its eight cells' CK inputs and the wire estimate on each phase; rising edges of the
# four phases in the third sample, against that sample's CLK96 edge at the source. The run ends
# one sample after that edge, the latest edge that phase_parameters takes; PH3 rises a few tenths
# of a nanosecond after the sample's fourth CLK96 edge. phase_deck writes clock.sp and returns
# that edge's time, phase_parameters reads the run.
proc modelbench::phase_deck {vdd} {
    variable phases
    set sample 2
    set start [codes::clock_edge [expr {$codes::first_ph0 + 4 * $sample}]]
    set stop [expr {$start + 4 * $codes::t96}]
    set lines [list "* model parameters: clk_gen phase edges with their loads" \
        [bench::preamble {}] ".include [file join $::root benches ck_load.spice]" \
        "vddd vddd 0 {vdd}" "vstim vstim 0 {vdd}" \
        [codes::clock_source $stop] [codes::reset_source] \
        "xclkbuf clk96 clksrc vstim 0 sg13g2_buf_1" "xrstbuf rst_n rstsrc vstim 0 sg13g2_buf_1" \
        "vpd pd 0 0" "xclk vddd 0 clk96 rst_n pd ph0 ph1 ph2 ph3 clk_gen"]
    set meas {}
    for {set p 0} {$p < $phases} {incr p} {
        # the phase line as clofold.spice has it: its eight cells' CK inputs (the clock bench's
        # load, benches/ck_load.spice) and its wire
        lappend lines "xload$p vddd 0 ph$p ck_load" "xcwph$p ph$p 0 cparasitic c=30f"
        lappend meas "meas tran edge$p when v(ph$p)=[expr {$vdd / 2}] rise=1 td=[format %.6e [expr {$start - 2e-9}]]"
    }
    # pivtol as in benches/macro_tran.sp: at ss_cold it took this run from 203 to 126 CPU seconds with
    # the same four edges to every printed digit (hand runs of the deck)
    lappend lines ".option method=gear reltol=1e-4 pivtol=1e-20" ".tran 20p [format %.6e $stop]" \
        ".control" "set num_threads=1" "save v(ph0) v(ph1) v(ph2) v(ph3)" "run" {*}$meas "rusage" ".endc" ".end"
    bench::write clock.sp [join $lines \n]
    return $start
}

proc modelbench::phase_parameters {log start} {
    variable phases
    set params [dict create]
    for {set p 0} {$p < $phases} {incr p} {
        set edge [expr {[bench::printed $log edge$p] - $start}]
        if {$edge < 0 || $edge > 4 * $codes::t96} {
            error "PH$p rises [format %.3f [expr {$edge * 1e9}]] ns after its sample's CLK96 edge"
        }
        dict set params phase_edge_$p $edge
    }
    return [list $params [dict create cpu [bench::rusage $log]]]
}

# One sub-DAC's eight cells of the macro's sw_cell design, fed by kit PMOS units of the array's
# size from a 16-unit master through their groups' cascodes (csmap::cascode), whose gate VCAS
# comes from the bias chain at the reset trim word, its VM sinking a 16-unit master of its own (the
# replica in bias_trim then runs at the macro's untrimmed master current, as the short record does);
# each bit turned on and off alone on one buffered phase. Bits 5 to 7
# give the settling (50 % and 90 % crossings of their step); bits 0 to 4 take bit 5's, since their
# own small steps are buried in the glitch. The glitch charges q_on and q_off of a switch pair come
# from the fit of spectrum::glitch_fit over all 16 steps. slice_deck writes slice.sp and returns
# its steps, slice_parameters reads the run.
proc modelbench::slice_deck {vdd} {
    variable bits
    set pairs [bench::pairs]
    set t96 [expr {$codes::t96 * 1e9}]
    # A step every two CLK96 periods: a step's measures span one CLK96 period after its capture,
    # and D changes one CLK96 period before it (the macro's cells see their D change 5.2 to 36 ns
    # before their capture). The slice at the sample period, four CLK96 periods a step, ran twice as
    # long (739 ns at the fixed 0.02 ns step) for the same measures: settling within 1.5 % and glitch
    # charges within 0.009 fC at tt and ss_cold and 0.08 fC at ff_hot (a pair turning off, -0.49
    # against -0.41 fC), the model's figures within 0.01 dB; the short record's spur agreement
    # 1.165 / 1.711 / 1.515 dB at tt / ss_cold / ff_hot (1.721 at ss_cold with the longer slice;
    # signoff sim, doc/failures.md, CI time).
    set period [expr {2 * $t96}]
    set first 10.0
    set codes {0 0}
    for {set b 0} {$b < $bits} {incr b} {
        lappend codes [expr {1 << $b}] 0
    }
    lappend codes 0
    # the run ends half a period after the last measured capture; a step's measures end 0.5 ns
    # short of a CLK96 period after its capture
    set stop [expr {$first + ([llength $codes] - 1.5) * $period}]
    set unit [expr {100e-6 / 1020}]
    set lines [list "* model parameters: switch cell settling and glitch, one sub-DAC" \
        [bench::preamble {spice/sw_cell.spice spice/bias_gen.spice}] \
        "vdda vdda 0 {vdd}" "vddd vddd 0 {vdd}" "vstim vstim 0 {vdd}" \
        "xmaster vgb vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=16" "imaster vgb 0 [expr {16 * $unit}]"]
    set trims {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($trim::reset_word >> $bit) & 1 ? "{vdd}" : 0}]"
        lappend trims trim$bit
    }
    lappend lines "vrefsrc vref 0 {vref}" "vpd pd 0 0" "xbias vdda 0 vref [join $trims { }] pd vm_bias vcas bias_gen" \
        "xmaster_bias vm_bias vm_bias vdda vdda sg13_lv_pmos w=0.5u l=10u m=16"
    lappend lines "vclk clksrc 0 [slice::pwl [slice::clock_points $first $period $stop]]" "xckbuf ck clksrc vstim 0 sg13g2_buf_2" "xcwck ck 0 cparasitic c=30f"
    set held {}
    for {set b 0} {$b < $bits} {incr b} {
        set cell [expr {[lindex $pairs $b] == 1 ? "sw_cell" : "sw_cell[lindex $pairs $b]"}]
        lassign [csmap::cascode $b] w l nf
        lappend lines "vd$b dsrc$b 0 [slice::pwl [slice::data_points $codes $b $first $period]]" "xdbuf$b d$b dsrc$b vstim 0 sg13g2_buf_1" \
            "xu$b g$b vgb vdda vdda sg13_lv_pmos w=0.5u l=10u m=[expr {1 << $b}]" \
            "xcas$b s$b vcas g$b vdda sg13_lv_pmos w=[format %g $w]u l=[format %g $l]u ng=$nf" \
            "xc$b vdda 0 vddd 0 d$b ck s$b ioutp ioutn $cell"
        foreach {node level} {m 0 mb 1 s 0 sb 1} {
            lappend held "v(xc$b.xff.$node)=[expr {$level ? $vdd : 0}]"
        }
    }
    # the other three sub-DACs at mid-scale, and the output buses' wire
    lappend lines "iothp 0 ioutp [expr {510 * 3 * $unit / 2 + 127.5 * $unit}]" \
        "iothn 0 ioutn [expr {510 * 3 * $unit / 2 + 127.5 * $unit}]" \
        "xcwp ioutp 0 cparasitic c=100f" "xcwn ioutn 0 cparasitic c=100f" \
        "rtermp ioutp 0 1k" "rtermn ioutn 0 1k" ".ic [join $held { }]" \
        ".option method=gear reltol=1e-4" ".tran 0.02n [format %.4fn $stop]"
    set meas {}
    set steps {}
    for {set n 2} {$n < [llength $codes] - 1} {incr n} {
        set tc [expr {$first + $n * $period}]
        set before [lindex $codes [expr {$n - 1}]]
        set now [lindex $codes $n]
        set b [expr {$now > $before ? int(round(log($now) / log(2))) : int(round(log($before) / log(2)))}]
        lappend steps [list $n $b $before $now $tc]
        set t0 [expr {$tc - 0.5}]
        set t1 [expr {$tc + $t96 - 0.5}]
        lappend meas "meas tran yb$n find v(diff) at=[format %.4fn $t0]" \
            "meas tran ya$n find v(diff) at=[format %.4fn $t1]" \
            "meas tran ia$n integ v(diff) from=[format %.4fn $t0] to=[format %.4fn $t1]"
        if {$b >= 5} {
            lappend meas "let half$n = yb$n + 0.5 * (ya$n - yb$n)" "let ninety$n = yb$n + 0.9 * (ya$n - yb$n)" \
                "meas tran th$n when v(diff)=\$&half$n cross=1 from=[format %.4fn $tc] to=[format %.4fn $t1]" \
                "meas tran tn$n when v(diff)=\$&ninety$n cross=1 from=[format %.4fn $tc] to=[format %.4fn $t1]"
        }
    }
    lappend lines "bdiff diff 0 v = v(ioutp) - v(ioutn)" \
        ".control" "set num_threads=1" "save v(diff)" "run" {*}$meas "rusage" ".endc" ".end"
    bench::write slice.sp [join $lines \n]
    return $steps
}

proc modelbench::slice_parameters {log steps} {
    variable bits
    set pairs [bench::pairs]
    set t96 [expr {$codes::t96 * 1e9}]

    # glitch: areas against an ideal step 0.8 ns after each capture, fitted as the bits bench does
    set rows {}
    set settle [dict create]
    foreach step $steps {
        lassign $step n b before now tc
        set yb [bench::printed $log yb$n]
        set ya [bench::printed $log ya$n]
        set area [expr {([bench::printed $log ia$n] - $yb * 1.3e-9 - $ya * ($t96 - 1.3) * 1e-9) / $spectrum::termination}]
        lassign [spectrum::toggled $before $now $pairs] on off
        lappend rows [list $on $off [expr {($ya - $yb) / $spectrum::termination}] $area]
        if {$b >= 5} {
            set half [expr {[bench::printed $log th$n] - $tc * 1e-9}]
            set ninety [expr {[bench::printed $log tn$n] - $tc * 1e-9}]
            set tau [expr {($ninety - $half) / log(5.0)}]
            if {$tau <= 0} {
                error "bit $b settles with tau [format %.3g $tau] s"
            }
            dict lappend settle $b [list [expr {$half - $tau * log(2.0)}] $tau]
        }
    }
    lassign [spectrum::glitch_fit $rows] q_on q_off
    set params [dict create glitch_on $q_on glitch_off $q_off]
    for {set b 0} {$b < $bits} {incr b} {
        set from [expr {$b < 5 ? 5 : $b}]
        set delay 0.0
        set tau 0.0
        foreach pair [dict get $settle $from] {
            set delay [expr {$delay + [lindex $pair 0] / 2.0}]
            set tau [expr {$tau + [lindex $pair 1] / 2.0}]
        }
        dict set params cell_delay_$b [expr {max(0.0, $delay)}]
        dict set params settle_tau_$b $tau
        dict set params pairs_$b [lindex $pairs $b]
    }
    return [list $params [dict create cpu [bench::rusage $log]]]
}

# The short record on transistors: the whole macro at trim word 16, as the sine bench runs it.
# transistor_deck writes transistors.sp and returns it with its latch hold (bench::latch_hold),
# transistor_record reads the run.
proc modelbench::transistor_deck {vdd codes first length} {
    set include [file join [pwd] codes_short.inc]
    codes::write_include $include $codes "Model bench's short record." [codes::stop_time [expr {$first + $length}]]
    set hold [bench::latch_hold [lindex $codes 0] $vdd]
    set body [bench::latch_body [bench::read [file join $::root benches macro_tran.sp]] $hold]
    set deck [file join [pwd] transistors.sp]
    bench::write $deck [join [list "* model_short bench's record at [bench::setting CORNER]" [bench::preamble] \
        "vdda vdda 0 {vdd}" \
        ".param tstop=[format %.6e [codes::stop_time [expr {$first + $length}]]]" \
        [bench::trim_sources $trim::reset_word] \
        [bench::record_options [pwd] [bench::preamble spice/bias_gen.spice] $trim::reset_word] \
        ".include $include" ".ic [join [dict get $hold ic] { }]" $body ".end"] \n]
    file delete -force record.txt
    return [list $deck $hold]
}

proc modelbench::transistor_record {log vdd codes first length points} {
    set window [list [codes::launch $first] [codes::launch [expr {$first + $length}]]]
    set capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
    set data [spectrum::read_columns record.txt]
    set figures [spectrum::analyse $data -record $codes -first $first -length $length \
        -window $window -capture $capture -vdd $vdd -carrier 1 -image [expr {$length - 1}] \
        -inband [list 1 [expr {$length / 2}]] -points [expr {$length * $points}]]
    dict set figures cpu [bench::rusage $log]
    set diff [lmap vp [spectrum::column $data v(ioutp)] vn [spectrum::column $data v(ioutn)] {
        expr {($vp - $vn) / $spectrum::termination}
    }]
    dict set figures samples [spectrum::resample [spectrum::column $data time] $diff {*}$window [expr {$length * $points}]]
    return $figures
}

# Long records with mismatch draws: the worst image and SFDR at 1.875 MHz and the worst 2 MHz image
# over every draw
proc modelbench::long_records {binary folder params sigma vref} {
    variable phases
    variable bits
    variable long_points
    variable draws
    variable seed_base
    set image -400.0
    set sfdr 400.0
    set image_2mhz -400.0
    set long [model::sine_codes 320 4096 2]
    set long_2mhz [model::sine_codes 340 4080 2]
    for {set k 0} {$k < $draws} {incr k} {
        set drawn [model::draw $params $phases $bits $sigma [expr {$seed_base + $k}]]
        set rows [model::run $binary $folder long $drawn $long 2 4096 $long_points $trim::reset_word $vref]
        set figures [model::figures [model::differential $rows] 4096 320 3776 {1 2048}]
        set image [expr {max($image, [dict get $figures image_dbc])}]
        set sfdr [expr {min($sfdr, [dict get $figures sfdr_dbc])}]
        set rows [model::run $binary $folder long_2mhz $drawn $long_2mhz 2 4080 $long_points $trim::reset_word $vref]
        set figures_2mhz [model::figures [model::differential $rows] 4080 340 3740]
        set image_2mhz [expr {max($image_2mhz, [dict get $figures_2mhz image_dbc])}]
        puts [format "draw %2d seed %d: image %.2f dBc, SFDR %.2f dBc (bin %d), 2 MHz image %.2f dBc" $k \
            [expr {$seed_base + $k}] [dict get $figures image_dbc] [dict get $figures sfdr_dbc] \
            [dict get $figures sfdr_bin] [dict get $figures_2mhz image_dbc]]
    }
    return [dict create image_dbc $image sfdr_dbc $sfdr image_2mhz_dbc $image_2mhz]
}

proc modelbench::print_parameters {params} {
    dict for {name value} $params {
        puts [format "parameter %-20s %.6g" $name $value]
    }
}

# The block runs that give the model's parameters, one simulation at a time so that the bench
# takes one core, their parameters printed, then the model's Verilator build (one job). Returns a
# dict: params, dc_extra (the DC run's own figures), cpu (ngspice seconds of the three runs), binary.
proc modelbench::blocks {folder vdd vref} {
    variable phases
    variable bits
    lassign [dc_parameters [bench::ngspice [dc_deck $vdd $vref]] $vref] dc dc_extra
    set start [phase_deck $vdd]
    lassign [phase_parameters [bench::ngspice clock.sp] $start] phase phase_extra
    set steps [slice_deck $vdd]
    lassign [slice_parameters [bench::ngspice slice.sp] $steps] slice slice_extra
    set params [dict merge $dc $phase $slice]
    print_parameters $params
    puts [format "parameter %-20s %.6g" unit_gm_over_i [dict get $dc_extra unit_gm_over_i]]
    set cpu [expr {[dict get $dc_extra cpu] + [dict get $phase_extra cpu] + [dict get $slice_extra cpu]}]
    return [dict create params $params dc_extra $dc_extra cpu $cpu binary [model::build $folder $phases $bits]]
}

# The DC run's own figures (full scale, bias slope, IOUTN leak, the unit's g_m/I), as both benches print them
proc modelbench::report_dc {dc_extra} {
    dict for {name value} $dc_extra {
        if {$name ne "cpu"} {
            bench::report $name $value
        }
    }
}

# Bench model: the long records with mismatch draws on the model
proc modelbench::long {folder vdd vref} {
    set blocks [blocks $folder $vdd $vref]
    set sigma [model::unit_sigma [dict get $blocks dc_extra unit_gm_over_i]]
    puts [format "parameter %-20s %.6g" unit_sigma $sigma]
    set long_figures [long_records [dict get $blocks binary] $folder [dict get $blocks params] $sigma $vref]
    dict for {name value} $long_figures {
        bench::report $name $value
    }
    report_dc [dict get $blocks dc_extra]
    bench::report cpu_s [dict get $blocks cpu]
}

# Bench model_short: the short record on transistors and the model on the same codes
proc modelbench::short {folder vdd vref} {
    variable short
    dict with short {}
    set codes [model::sine_codes $cycles $length $before]
    set blocks [blocks $folder $vdd $vref]
    set binary [dict get $blocks binary]

    lassign [transistor_deck $vdd $codes $before $length] deck hold
    set log [bench::ngspice $deck]
    # as in the sine bench: a latch undecided at t = 0 voids the record
    bench::latch_check $log $hold $vdd
    set transistors [transistor_record $log $vdd $codes $before $length $points]

    set rows [model::run $binary $folder short [dict get $blocks params] $codes $before $length $points $trim::reset_word $vref]
    set modelled [model::figures [model::differential $rows] $length $cycles [expr {$length - $cycles}] [list 1 [expr {$length / 2}]]]
    bench::report short_image_transistors_dbc [dict get $transistors image_dbc]
    bench::report short_image_model_dbc [dict get $modelled image_dbc]
    bench::report short_sfdr_transistors_dbc [dict get $transistors sfdr_dbc]
    bench::report short_sfdr_model_dbc [dict get $modelled sfdr_dbc]
    bench::report short_sample_errors [dict get $transistors sample_errors]
    bench::report spur_distance_dbc [model::spur_distance [dict get $transistors samples] \
        [model::differential $rows] $cycles 1 [expr {$length / 2}]]
    bench::report image_error_db [expr {abs([dict get $modelled image_dbc] - [dict get $transistors image_dbc])}]
    bench::report spur_error_db [expr {abs([dict get $modelled sfdr_dbc] - [dict get $transistors sfdr_dbc])}]
    report_dc [dict get $blocks dc_extra]
    bench::report record_cpu_s [dict get $transistors cpu]
    bench::report cpu_s [expr {[dict get $blocks cpu] + [dict get $transistors cpu]}]
}

proc modelbench::main {which} {
    if {$which ni {long short}} {
        error "usage: tclsh model/bench.tcl long|short (the model bench or the model_short bench)"
    }
    set folder [bench::setting DIR]
    cd $folder
    $which $folder [bench::setting VDD] [bench::setting VREF]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    modelbench::main [lindex $argv 0]
}
