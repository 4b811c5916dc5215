# Start-up of the bias chain, filter, array and switch pairs at code 255: a 10 us and a 1 ms ramp
# of both supplies, a forced dead state, the zero-current state and the power-down state (PD high
# until 1 us, then low), each against the live DC solution (PD low).

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $::root tcl spectrum.tcl]

set folder [bench::setting DIR]
cd $folder
set vdd [bench::setting VDD]
set header [bench::preamble spice/bias_gen.spice]

# the dead state: pass device, master node, array gates and the cascodes' VCAS (with its replica's
# node VCD) at VDDA, op-amp bias and mirror nodes at their off rail
set dead_nodes {xbias.vg vdda vm vdda vgb vdda vcas vdda xbias.xtr.vcd vdda xbias.xoa.pb vdda xbias.xtr.ns vssa}

# the zero-current state that a .dc code sweep once reported (both outputs at -2.3 mV): every bias
# node at its off rail, the op-amp's inner nodes too, the array's drains at VSSA and the outputs
# at -2.3 mV
set zero_nodes {xbias.vg vdda xbias.fb vssa vm vdda vgb vdda vcas vdda xbias.xtr.vcd vdda
    xbias.xoa.pb vdda xbias.xoa.s vssa xbias.xoa.d1 vssa xbias.xoa.x vssa xbias.xoa.z vssa
    xbias.xtr.nc vssa xbias.xtr.ns vssa xbias.xtr.nd vssa xbias.xtr.nm vssa
    ioutp -2.3e-3 ioutn -2.3e-3}
for {set p 0} {$p < 4} {incr p} {
    for {set b 0} {$b < 8} {incr b} {
        lappend zero_nodes s${p}_$b vssa
    }
}

# pd: the PD source's value, "0" (held off) or a PWL that starts high; its DC value must be 0, so
# that `op` gives the live solution while the transient starts from the power-down state
# the power-down case releases PD (100 ps edge) at this time
set pd_release 1e-6

proc run {name supply stop {forced {}} {pd 0}} {
    global header vdd
    set ics {}
    foreach {node rail} $forced {
        lappend ics "v($node)=[expr {$rail eq "vdda" ? $vdd : $rail eq "vssa" ? 0 : $rail}]"
    }
    set netlist [bench::dc_netlist $trim::reset_word $supply]
    if {$pd ne "0"} {
        set netlist [regsub -line {^vpd pd 0 0$} $netlist "vpd pd 0 $pd"]
        if {[string first "vpd pd 0 $pd" $netlist] < 0} {
            error "the DC netlist holds no 'vpd pd 0 0' line to drive"
        }
    }
    set lines [list "* start-up: $name" $header $netlist "vcode code 0 255"]
    if {[llength $ics]} {
        lappend lines ".ic [join $ics { }]"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "save v(ioutp) v(ioutn) v(vcas)" "op" "let fs_dc = (v(ioutp) + v(ioutn)) / 1000" "print fs_dc" \
        "let vcas_dc = v(vcas)" "print vcas_dc" \
        "tran [expr {$stop / 1000.0}] $stop" "wrdata $name.txt v(ioutp) v(ioutn) v(vcas)" "rusage" ".endc" ".end"
    bench::write $name.sp [join $lines \n]
    file delete -force $name.txt
    set log [bench::ngspice $name.sp]
    set data [spectrum::read_columns $name.txt]
    set times [spectrum::column $data time]
    set sum [lmap p [spectrum::column $data v(ioutp)] n [spectrum::column $data v(ioutn)] {expr {($p + $n) / 1000.0}}]
    return [list $times $sum [bench::printed $log fs_dc] [bench::rusage $log] [spectrum::column $data v(vcas)] \
        [bench::printed $log vcas_dc]]
}

# VCAS's fall from its start to its DC value: the start, and the mean slope between 20 % and 80 % of
# the fall, in V/s (0 if it does not fall by 50 mV)
proc vcas_slew {times vcas final} {
    set start [lindex $vcas 0]
    set drop [expr {$start - $final}]
    if {$drop < 0.05} {
        return [list $start 0.0]
    }
    set t20 {}
    set t80 {}
    foreach t $times v $vcas {
        if {$t20 eq "" && $v <= $start - 0.2 * $drop} {
            set t20 $t
        }
        if {$t80 eq "" && $v <= $start - 0.8 * $drop} {
            set t80 $t
        }
    }
    if {$t20 eq "" || $t80 eq "" || $t80 <= $t20} {
        error "VCAS does not fall from [format %.3f $start] V to its DC value [format %.3f $final] V"
    }
    return [list $start [expr {0.6 * $drop / ($t80 - $t20)}]]
}

# last time the full scale lies outside 1 % of its final value
proc settle {times values} {
    set final [lindex $values end]
    set last 0.0
    foreach t $times value $values {
        if {abs($value / $final - 1.0) > 0.01} {
            set last $t
        }
    }
    return $last
}

set runs [dict create \
    ramp10us [run ramp10us "dc {vdd} pwl(0 0 10u {vdd})" 200e-6] \
    ramp1ms [run ramp1ms "dc {vdd} pwl(0 0 1m {vdd})" 1.2e-3] \
    dead [run dead "{vdd}" 200e-6 $dead_nodes] \
    zero [run zero "{vdd}" 200e-6 $zero_nodes] \
    powerdown [run powerdown "{vdd}" 200e-6 {} "dc 0 pwl(0 {vdd} $pd_release {vdd} [expr {$pd_release + 100e-12}] 0)"]]

set end_error 0.0
set fs_error 0.0
set cpu 0.0
dict for {name result} $runs {
    lassign $result times sum live seconds
    set final [lindex $sum end]
    set end_error [expr {max($end_error, abs($final / $live - 1.0))}]
    set fs_error [expr {max($fs_error, abs($final / 100e-6 - 1.0))}]
    set cpu [expr {$cpu + $seconds}]
    bench::report ${name}_final_ua [expr {$final * 1e6}]
}
lassign [dict get $runs ramp10us] times sum live
bench::report settle_us [expr {1e6 * [settle $times $sum]}]
lassign [dict get $runs dead] times sum - - vcas vcas_dc
bench::report dead_settle_us [expr {1e6 * [settle $times $sum]}]
lassign [vcas_slew $times $vcas $vcas_dc] start slew
bench::report dead_vcas_start_v $start
bench::report dead_vcas_slew_mv_us [expr {$slew * 1e-3}]
bench::report vcas_dc_v $vcas_dc
lassign [dict get $runs zero] times sum
bench::report zero_start_ua [expr {[lindex $sum 0] * 1e6}]
bench::report zero_settle_us [expr {1e6 * [settle $times $sum]}]
lassign [dict get $runs powerdown] times sum - - vcas vcas_dc
bench::report pd_start_ua [expr {[lindex $sum 0] * 1e6}]
lassign [vcas_slew $times $vcas $vcas_dc] start slew
bench::report pd_vcas_start_v $start
bench::report pd_vcas_slew_mv_us [expr {$slew * 1e-3}]
bench::report pd_settle_us [expr {1e6 * ([settle $times $sum] - $pd_release)}]
bench::report live_dc_ua [expr {$live * 1e6}]
bench::report end_error_pct [expr {100.0 * $end_error}]
bench::report fs_error_pct [expr {100.0 * $fs_error}]
bench::report cpu_s $cpu
