# The model's Tcl side: its parameter file, the Verilator build and run, the spectrum of a record
# and the mismatch draws.

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable t96 [expr {1e-9 * 1000.0 / 96.0}]

    # kit lv PMOS matching (SG13G2 process specification, MOS mismatch): A_VT in V um, A_beta in um
    variable a_vt 2.2e-3
    variable a_beta 0.33e-2
    # the array's unit, W x L in um
    variable unit_area [expr {0.5 * 10.0}]
}

# Ideal parameters of a P-phase, B-bit macro of full scale fs at VREF 0.3 V: binary weights, phases
# one CLK96 period apart after a delay, one switch pair a bit, no glitch
proc model::ideal {phases bits {fs 100e-6}} {
    variable t96
    set params [dict create full_scale_per_volt [expr {$fs / 0.3}] trim_step 0.0135 trim_reset 16 \
        glitch_on 0.0 glitch_off 0.0]
    set units [expr {$phases * ((1 << $bits) - 1)}]
    for {set p 0} {$p < $phases} {incr p} {
        dict set params phase_edge_$p [expr {$p * $t96 * 4.0 / $phases + 0.3e-9}]
        for {set b 0} {$b < $bits} {incr b} {
            dict set params weight_${p}_$b [expr {double(1 << $b) / $units}]
        }
    }
    for {set b 0} {$b < $bits} {incr b} {
        dict set params cell_delay_$b 0.5e-9
        dict set params settle_tau_$b 0.3e-9
        dict set params pairs_$b 1
    }
    return $params
}

proc model::write_params {path params {comment {}}} {
    set out [open $path w]
    if {$comment ne ""} {
        puts $out "# $comment"
    }
    dict for {name value} $params {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $out
            error "model parameter $name = '$value' is not a finite number"
        }
        puts $out [format "%s %.10g" $name $value]
    }
    close $out
}

# The Verilator command that builds the record bench around the model into obj
proc model::verilator_command {obj phases bits} {
    variable here
    return [list verilator --binary -j 1 --timing -O2 -Wno-fatal -Wno-lint --top-module record \
        -GP=$phases -GB=$bits -Mdir $obj [file join $here record.sv] [file join $here clofold.sv]]
}

# What a build is made of: the command (a placeholder for its object folder, the sources' paths left
# out, so that a copy of the project elsewhere has the same stamp) and both sources' text
proc model::build_stamp {phases bits} {
    package require sha256
    variable here
    set text [lrange [verilator_command OBJ $phases $bits] 0 end-2]
    foreach source {record.sv clofold.sv} {
        set in [open [file join $here $source] r]
        append text \n [read $in]
        close $in
    }
    return [sha2::sha256 -hex $text]
}

# The build that `make model-build` leaves in build/model before the sign-off, with its stamp
proc model::shared_obj {phases bits} {
    variable shared_root
    if {![info exists shared_root]} {
        variable here
        set shared_root [file join $here .. build model]
    }
    return [file join $shared_root obj_${phases}_$bits]
}

# The shared binary if its stamp is that of today's sources and command, else ""
proc model::shared_binary {phases bits} {
    set shared [shared_obj $phases $bits]
    set stamp [file join $shared stamp]
    if {![file executable [file join $shared Vrecord]] || ![file exists $stamp]} {
        return ""
    }
    set in [open $stamp r]
    set built [string trim [read $in]]
    close $in
    if {$built ne [build_stamp $phases $bits]} {
        return ""
    }
    return [file normalize [file join $shared Vrecord]]
}

# Verilator build of the record bench around the model, in folder/obj_P_B; returns the binary
proc model::build_in {obj log phases bits} {
    file delete -force $obj
    set status [catch {exec {*}[verilator_command $obj $phases $bits] >& $log} message]
    set binary [file join $obj Vrecord]
    if {$status || ![file executable $binary]} {
        error "verilator failed ($log): [string range $message 0 300]"
    }
    return $binary
}

# The binary of a run: build/model's while its stamp is that of today's sources and command (the
# C++ build takes about a minute, in each run of the model benches and each planted fault's rerun),
# else a build of its own in folder. The run's verilator log says which.
proc model::build {folder {phases 4} {bits 8}} {
    set log [file join $folder verilator_${phases}_$bits.log]
    set shared [shared_binary $phases $bits]
    if {$shared ne ""} {
        set out [open $log w]
        puts $out "[file dirname $shared], stamp [build_stamp $phases $bits]: the sources and command of this run"
        close $out
        return $shared
    }
    return [build_in [file join $folder obj_${phases}_$bits] $log $phases $bits]
}

# make model-build: the shared build and its stamp, written last
proc model::build_shared {phases bits} {
    set obj [shared_obj $phases $bits]
    file mkdir [file dirname $obj]
    build_in $obj [file join [file dirname $obj] verilator_${phases}_$bits.log] $phases $bits
    set out [open [file join $obj stamp] w]
    puts $out [build_stamp $phases $bits]
    close $out
}

# One record: codes (the first is held before the first launch), samples first..first+length-1 read
# on `points` windows a sample. Returns the list of {ioutp ioutn} window means in amperes.
proc model::run {binary folder name params codes first length points {trim 16} {vref 0.3}} {
    set base [file join $folder $name]
    write_params $base.params $params
    set out [open $base.codes w]
    puts $out [join $codes \n]
    close $out
    file delete -force $base.out
    set status [catch {exec $binary +clofold_params=$base.params +codes=$base.codes +out=$base.out \
        +first=$first +length=$length +points=$points +trim=$trim +vref=$vref >& $base.log} message]
    if {$status} {
        error "model run $name failed ($base.log): [string range $message 0 300]"
    }
    if {![file exists $base.out]} {
        error "model run $name wrote no record"
    }
    set in [open $base.out]
    set text [read $in]
    close $in
    set rows {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "model run $name: unreadable line '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] != $length * $points} {
        error "model run $name: [llength $rows] windows, expected [expr {$length * $points}]"
    }
    return $rows
}

proc model::differential {rows} {
    return [lmap row $rows {expr {[lindex $row 0] - [lindex $row 1]}}]
}

# In-place radix-2 FFT of a real record: the amplitudes of bins 0..N/2 (a sine of peak A gives A)
proc model::amplitudes {samples} {
    set n [llength $samples]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "FFT length $n is not a power of two"
    }
    # the samples in bit-reversed order: that of n/2 points doubled, then the same plus one
    set order {0}
    while {[llength $order] < $n} {
        set order [concat [lmap r $order {expr {2 * $r}}] [lmap r $order {expr {2 * $r + 1}}]]
    }
    set re [lmap r $order {lindex $samples $r}]
    set im [lrepeat $n 0.0]
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($step * $j)}]
            set wi [expr {sin($step * $j)}]
            for {set a $j; set b [expr {$j + $half}]} {$a < $n} {incr a $size; incr b $size} {
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend result [expr {($k == 0 ? 1.0 : 2.0) * hypot([lindex $re $k], [lindex $im $k]) / $n}]
    }
    return $result
}

# Complex DFT bin k of a uniform record, scaled so that a cosine of peak A gives {A 0}
proc model::phasor {samples k} {
    set n [llength $samples]
    if {$n == 0} {
        error "an empty record has no bins"
    }
    set w [expr {2.0 * acos(-1) * $k / $n}]
    set re 0.0
    set im 0.0
    set i 0
    foreach y $samples {
        set re [expr {$re + $y * cos($w * $i)}]
        set im [expr {$im - $y * sin($w * $i)}]
        incr i
    }
    return [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]]
}

# Largest distance between two records' bins first..last, as phasors, in dBc of the first
# record's carrier: how far apart the spurs are, whatever their sizes
proc model::spur_distance {reference other carrier first last} {
    if {[llength $reference] != [llength $other]} {
        error "records of [llength $reference] and [llength $other] points cannot be compared"
    }
    set worst 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k == $carrier} continue
        lassign [phasor $reference $k] ar ai
        lassign [phasor $other $k] br bi
        set worst [expr {max($worst, hypot($ar - $br, $ai - $bi))}]
    }
    lassign [phasor $reference $carrier] cr ci
    return [spectrum::dbc $worst [expr {hypot($cr, $ci)}]]
}

# First image and in-band SFDR of a record of `length` samples: carrier and image bins in
# samples, in-band bins first..last; FFT when the record is a power of two long, else the
# image alone, bin by bin (sfdr_dbc is then absent)
proc model::figures {samples length carrier image {inband {}}} {
    set n [llength $samples]
    set points [expr {$n / $length}]
    if {$points * $length != $n} {
        error "$n points do not divide into $length samples"
    }
    set figures [dict create]
    if {($n & ($n - 1)) == 0} {
        set spectrum [amplitudes $samples]
        set a_carrier [lindex $spectrum $carrier]
        dict set figures image_dbc [spectrum::dbc [lindex $spectrum $image] $a_carrier]
        if {[llength $inband] == 2} {
            set best -1.0
            set best_bin -1
            for {set k [lindex $inband 0]} {$k <= [lindex $inband 1]} {incr k} {
                if {$k != $carrier && [lindex $spectrum $k] > $best} {
                    set best [lindex $spectrum $k]
                    set best_bin $k
                }
            }
            dict set figures sfdr_dbc [expr {-[spectrum::dbc $best $a_carrier]}]
            dict set figures sfdr_bin $best_bin
        }
    } else {
        if {[llength $inband]} {
            error "SFDR needs a record a power of two long, not $n points"
        }
        set a_carrier [spectrum::bin $samples $carrier]
        dict set figures image_dbc [spectrum::dbc [spectrum::bin $samples $image] $a_carrier]
    }
    dict set figures carrier_ua [expr {$a_carrier * 1e6}]
    return $figures
}

# A coherent full-scale sine of `cycles` in `length` samples, `before` samples of pre-roll
proc model::sine_codes {cycles length before {bits 8}} {
    set top [expr {(1 << $bits) - 1}]
    set codes {}
    for {set n 0} {$n < $before + $length + 1} {incr n} {
        set phase [expr {2.0 * acos(-1) * $cycles * ($n - $before) / $length}]
        lappend codes [expr {int(round(0.5 * $top + 0.5 * $top * sin($phase)))}]
    }
    return $codes
}

# Relative sigma of one unit's current by Pelgrom's law, from its g_m/I in 1/V
proc model::unit_sigma {gm_over_i} {
    variable a_vt
    variable a_beta
    variable unit_area
    return [expr {sqrt(pow($gm_over_i * $a_vt, 2) + pow($a_beta, 2)) / sqrt($unit_area)}]
}

# Gaussian numbers from a fixed seed (Box-Muller on Tcl's own generator)
proc model::gaussians {seed count} {
    expr {srand($seed)}
    set result {}
    while {[llength $result] < $count} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u))}]
        lappend result [expr {$r * cos(2.0 * acos(-1) * $v)}] [expr {$r * sin(2.0 * acos(-1) * $v)}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# One mismatch draw of the group weights: a group of n units moves by sigma / sqrt(n), units of
# one group drawn apart; the weights are scaled back so that they add up as before
proc model::draw {params phases bits sigma seed} {
    set normal [gaussians $seed [expr {$phases * $bits}]]
    set total 0.0
    set drawn 0.0
    set i 0
    for {set p 0} {$p < $phases} {incr p} {
        for {set b 0} {$b < $bits} {incr b} {
            set w [dict get $params weight_${p}_$b]
            set moved [expr {$w * (1.0 + $sigma / sqrt(double(1 << $b)) * [lindex $normal $i])}]
            dict set params weight_${p}_$b $moved
            set total [expr {$total + $w}]
            set drawn [expr {$drawn + $moved}]
            incr i
        }
    }
    for {set p 0} {$p < $phases} {incr p} {
        for {set b 0} {$b < $bits} {incr b} {
            dict set params weight_${p}_$b [expr {[dict get $params weight_${p}_$b] * $total / $drawn}]
        }
    }
    return $params
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    source [file join $model::here .. tcl spectrum.tcl]
    if {$argv eq "nominal"} {
        model::write_params [file join $model::here nominal.params] [model::ideal 4 8] \
            "Design values (no simulation), generated by `tclsh model/model.tcl nominal`."
    }
}
