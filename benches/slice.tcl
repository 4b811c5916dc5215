# Shared parts of the switch-slice decks: the kit's corners as the design-aid decks
# (glitch_slice.tcl, msb_slice.tcl) name them, the run folder with its .spiceinit, the ngspice run
# and its printed values, and the slice stimulus that the model bench's slice shares.

namespace eval slice {
    variable kit $::env(PDK_ROOT)/ihp-sg13g2
    # name -> MOS, resistor and capacitor libraries, VDD, temperature (the six crossings as
    # crossings/clofold.toml has them)
    variable corners {
        tt      {mos_tt res_typ cap_typ 1.2 27}
        ss_cold {mos_ss res_wcs cap_wcs 1.08 -40}
        ff_hot  {mos_ff res_bcs cap_bcs 1.32 105}
        ss_hot  {mos_ss res_wcs cap_wcs 1.08 105}
        ff_cold {mos_ff res_bcs cap_bcs 1.32 -40}
        sf      {mos_sf res_typ cap_typ 1.2 27}
        fs      {mos_fs res_typ cap_typ 1.2 27}
        ss_bcs  {mos_ss res_bcs cap_bcs 1.08 -40}
        ff_wcs  {mos_ff res_wcs cap_wcs 1.32 105}
    }
    # the master current of the trimmed full scale: 16 units of 100 uA / 255 / 4
    variable master 1.5686e-6
    variable vref 0.3
}

# {mos res cap vdd temp} of a corner; an unknown name fails with the usage
proc slice::corner {name usage} {
    variable corners
    if {![dict exists $corners $name]} {
        error "usage: $usage"
    }
    return [dict get $corners $name]
}

# The kit's model lines of a corner
proc slice::models {mos res cap} {
    variable kit
    return [list ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib $mos" \
        ".lib $kit/libs.tech/ngspice/models/cornerRES.lib $res" \
        ".lib $kit/libs.tech/ngspice/models/cornerCAP.lib $cap"]
}

# Make the run folder with the .spiceinit that loads the kit's compiled models
proc slice::folder {folder} {
    variable kit
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck"
    foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
        puts $out "osdi $kit/libs.tech/ngspice/osdi/$lib.osdi"
    }
    close $out
}

# Write the deck into the folder, run ngspice there and return the log; an error line fails
proc slice::run {folder name lines} {
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out [join $lines \n]
    close $out
    cd $folder
    catch {exec ngspice -b $deck >& $name.log}
    set in [open $name.log]
    set log [read $in]
    close $in
    if {[regexp {(?m)^.*(Error|aborted|too small).*$} $log line]} {
        error "ngspice failed: $line"
    }
    return $log
}

# A value printed as "name = value" in the log
proc slice::value {log name} {
    if {![regexp -nocase "(?m)^[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $log -> value]} {
        error "no value of $name in the log"
    }
    return $value
}

# PWL points of the slice's clock source, in ns: one 24 MHz phase (period in ns) rising at first,
# first + period, ... up to stop, 100 ps source edges
proc slice::clock_points {first period stop} {
    set points {0 0}
    for {set k 0} {$first + $k * $period < $stop} {incr k} {
        set r [expr {$first + $k * $period}]
        set f [expr {$r + $period / 2}]
        lappend points [format %.4fn [expr {$r - 0.05}]] 0 [format %.4fn [expr {$r + 0.05}]] {{vdd}}
        lappend points [format %.4fn [expr {$f - 0.05}]] {{vdd}} [format %.4fn [expr {$f + 0.05}]] 0
    }
    return $points
}

# PWL points of bit b's data source for a list of codes, one a period: each change half a period
# before the capture edge of its code, 100 ps source edges
proc slice::data_points {codes b first period} {
    set points {0 0}
    set level 0
    for {set n 1} {$n < [llength $codes]} {incr n} {
        set next [expr {([lindex $codes $n] >> $b) & 1}]
        if {$next == $level} continue
        set t [expr {$first + $n * $period - $period / 2}]
        lappend points [format %.4fn [expr {$t - 0.05}]] [expr {$level ? "{vdd}" : 0}] \
            [format %.4fn [expr {$t + 0.05}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return $points
}

proc slice::pwl {points} {
    return "pwl([join $points { }])"
}

# The bias chain as the macro has it (spice/bias_*.spice and bias_gen), for the cascodes' VCAS: its
# VM sinks a 16-unit master of its own, so that the replica in bias_trim runs at the master current.
# Lines at a trim word; the nodes are vm_bias (master) and vcas.
proc slice::bias_lines {root word} {
    set lines {}
    foreach block {bias_opamp bias_vi bias_trim bias_gen} {
        lappend lines ".include $root/spice/$block.spice"
    }
    lappend lines "vvref_bias vref_bias 0 $slice::vref" "vpd_bias pd_bias 0 0"
    set trims {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($word >> $bit) & 1 ? "{vdd}" : 0}]"
        lappend trims trim$bit
    }
    lappend lines "xbias vdda 0 vref_bias [join $trims { }] pd_bias vm_bias vcas bias_gen" \
        "vam_bias vm_master vm_bias 0" "xmaster_bias vm_master vm_master vdda vdda sg13_lv_pmos w=0.5u l=10u m=16"
    return $lines
}

# The trim word that brings the bias chain's master current nearest the trimmed one, as the
# tester's trim does on the macro: the sink at word 16 from one operating point, then the word
# from the sink's (58 + word) / 74 law (bias_trim). models: the corner's .lib lines.
proc slice::trim_word {folder root models temp vdd} {
    set lines [list "* bias chain at word 16" {*}$models ".temp $temp" ".param vdd=$vdd" "vdda vdda 0 {vdd}" \
        {*}[bias_lines $root 16] ".control" "set num_threads=1" "op" "print i(vam_bias)" ".endc" ".end"]
    set log [run $folder trim16 $lines]
    set sink [expr {abs([value $log i(vam_bias)])}]
    variable master
    return [expr {max(0, min(31, round(74.0 * $master / $sink - 58)))}]
}
