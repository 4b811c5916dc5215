# Tests of model/model.tcl and of the model itself (model/clofold.sv in Verilator)
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root tcl spectrum.tcl]
source [file join $root tests cases records.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder

test fft-amplitude {a tone of peak 3 reads 3, not 6 or 1.5} {
    near [lindex [model::amplitudes [records::tones 1024 {{5 3.0 0.4}}]] 5] 3.0 1e-9
} 1

test fft-against-dft {every bin agrees with the bin-by-bin DFT of spectrum.tcl} {
    set samples [records::tones 512 {{3 1.0 0.2} {17 0.25 1.0} {200 0.01 2.0} {40 0.5 0.7}}]
    set spectrum [model::amplitudes $samples]
    set worst 0.0
    foreach k {0 1 3 17 40 199 200 256} {
        set worst [expr {max($worst, abs([lindex $spectrum $k] - [spectrum::bin $samples $k] * ($k == 0 ? 0.5 : 1.0)))}]
    }
    expr {$worst < 1e-9}
} 1

test fft-length {a record that is not a power of two long fails} {
    catch {model::amplitudes [lrepeat 1000 0.0]} message
    set message
} {FFT length 1000 is not a power of two}

test figures-image {an image of 0.01 of the carrier reads -40 dBc} {
    set figures [model::figures [records::tones 4096 {{5 1.0 0} {59 0.01 1.1}}] 64 5 59 {1 32}]
    near [dict get $figures image_dbc] -40.0 1e-6
} 1

test figures-spur-order-a {the larger of two unequal spurs sets SFDR, larger one first} {
    set figures [model::figures [records::tones 4096 {{5 1.0 0} {7 0.004 0} {13 0.001 0}}] 64 5 59 {1 32}]
    list [dict get $figures sfdr_bin] [expr {[near [dict get $figures sfdr_dbc] [expr {-20 * log10(0.004)}] 1e-6]}]
} {7 1}

test figures-spur-order-b {the larger of two unequal spurs sets SFDR, larger one last} {
    set figures [model::figures [records::tones 4096 {{5 1.0 0} {7 0.001 0} {13 0.004 0}}] 64 5 59 {1 32}]
    list [dict get $figures sfdr_bin] [expr {[near [dict get $figures sfdr_dbc] [expr {-20 * log10(0.004)}] 1e-6]}]
} {13 1}

test figures-not-power-of-two {the image alone, bin by bin, when the record is not a power of two} {
    set samples [records::tones [expr {60 * 16}] {{5 1.0 0} {55 0.02 0.3}}]
    set figures [model::figures $samples 60 5 55]
    list [expr {[near [dict get $figures image_dbc] [expr {20 * log10(0.02)}] 1e-6]}] [dict exists $figures sfdr_dbc]
} {1 0}

test figures-garbled {a record that does not divide into its samples fails} {
    catch {model::figures [lrepeat 1000 0.0] 64 5 59} message
    set message
} {1000 points do not divide into 64 samples}

test phasor-known {a cosine of peak 2 reads {2 0}, a sine of peak 2 reads {0 -2}} {
    set n 256
    set c {}
    set d {}
    for {set i 0} {$i < $n} {incr i} {
        lappend c [expr {2.0 * cos(2 * acos(-1) * 3 * $i / $n)}]
        lappend d [expr {2.0 * sin(2 * acos(-1) * 3 * $i / $n)}]
    }
    lassign [model::phasor $c 3] a b
    lassign [model::phasor $d 3] e f
    list [expr {[near $a 2.0 1e-9] && [near $b 0.0 1e-9]}] [expr {[near $e 0.0 1e-9] && [near $f -2.0 1e-9]}]
} {1 1}

test spur-distance-phase {equal spurs in opposite phase are twice their size apart: 0.002 of a carrier of 1 is -60 + 6.02 dBc} {
    set a [records::tones 1024 {{1 1.0 0} {7 0.001 0}}]
    set b [records::tones 1024 {{1 1.0 0} {7 0.001 3.14159265358979}}]
    near [model::spur_distance $a $b 1 1 8] [expr {20 * log10(0.002)}] 1e-6
} 1

test spur-distance-order {the larger of two bins' distances counts, in either record order} {
    set a [records::tones 1024 {{1 1.0 0} {3 0.001 0} {5 0.004 0}}]
    set b [records::tones 1024 {{1 1.0 0}}]
    list [expr {[near [model::spur_distance $a $b 1 1 8] [expr {20 * log10(0.004)}] 1e-6]}] \
        [expr {[near [model::spur_distance $b $a 1 1 8] [expr {20 * log10(0.004)}] 1e-6]}]
} {1 1}

test spur-distance-lengths {records of different lengths fail} {
    catch {model::spur_distance [lrepeat 64 0.0] [lrepeat 32 0.0] 1 1 8}
} 1

test unit-sigma {Pelgrom's law for the 0.5 x 10 um unit at g_m/I of 10 per volt} {
    near [model::unit_sigma 10.0] [expr {sqrt(0.022 * 0.022 + 0.0033 * 0.0033) / sqrt(5.0)}] 1e-12
} 1

test draw-spread {a one-unit group moves by sigma, a 128-unit group by sigma / sqrt(128), and draws repeat by seed} {
    set params [model::ideal 4 8]
    set small {}
    set large {}
    for {set seed 1} {$seed <= 400} {incr seed} {
        set drawn [model::draw $params 4 8 0.01 $seed]
        lappend small [expr {[dict get $drawn weight_1_0] / [dict get $params weight_1_0] - 1}]
        lappend large [expr {[dict get $drawn weight_1_7] / [dict get $params weight_1_7] - 1}]
    }
    proc rms {values} {
        set sum 0.0
        foreach v $values {set sum [expr {$sum + $v * $v}]}
        expr {sqrt($sum / [llength $values])}
    }
    set again [expr {[dict get [model::draw $params 4 8 0.01 7] weight_2_3] == [dict get [model::draw $params 4 8 0.01 7] weight_2_3]}]
    set other [expr {[dict get [model::draw $params 4 8 0.01 7] weight_2_3] != [dict get [model::draw $params 4 8 0.01 8] weight_2_3]}]
    list [expr {[rms $small] > 0.0085 && [rms $small] < 0.0115}] \
        [expr {[rms $large] * sqrt(128) > 0.0075 && [rms $large] * sqrt(128) < 0.0125}] $again $other
} {1 1 1 1}

test draw-total {a draw keeps the sum of the weights} {
    set drawn [model::draw [model::ideal 4 8] 4 8 0.02 3]
    set total 0.0
    dict for {name value} $drawn {
        if {[string match weight_* $name]} {set total [expr {$total + $value}]}
    }
    near $total 1.0 1e-12
} 1

# The model in Verilator
set binary [model::build $folder 4 8]

proc fast {params} {
    for {set b 0} {$b < 8} {incr b} {
        dict set params settle_tau_$b 1e-12
        dict set params cell_delay_$b 0.0
    }
    return $params
}

test model-ideal-image {ideal weights and phases give the four-phase formula's -42.11 dBc at 1.875 MHz} {
    set rows [model::run $binary $folder ideal [fast [model::ideal 4 8]] [model::sine_codes 5 64 2] 2 64 16]
    near [dict get [model::figures [model::differential $rows] 64 5 59 {1 32}] image_dbc] -42.11 0.06
} 1

test model-two-captures {PH3 on PH2's edge puts two captures together: the image rises to about -29 dBc} {
    set params [fast [model::ideal 4 8]]
    dict set params phase_edge_3 [dict get $params phase_edge_2]
    set rows [model::run $binary $folder together $params [model::sine_codes 5 64 2] 2 64 16]
    set image [dict get [model::figures [model::differential $rows] 64 5 59 {1 32}] image_dbc]
    expr {$image > -31 && $image < -27}
} 1

test model-full-scale {full scale follows VREF and the trim word: 1 + step (word - 16)} {
    set params [model::ideal 4 8]
    set rows [model::run $binary $folder scale $params {255 255 255 255} 1 2 4 24 0.33]
    lassign [lindex $rows end] p n
    near [expr {$p + $n}] [expr {100e-6 / 0.3 * 0.33 * (1 + 0.0135 * 8)}] 1e-12
} 1

proc glitch_area {params codes} {
    set with [model::differential [model::run $::binary $::folder glitch $params $codes 1 3 64]]
    set without [model::differential [model::run $::binary $::folder clean [dict merge $params {glitch_on 0.0 glitch_off 0.0}] $codes 1 3 64]]
    set window [expr {1e-9 * 4000.0 / 96.0 / 64}]
    set area 0.0
    foreach a $with b $without {
        set area [expr {$area + ($a - $b) * $window}]
    }
    return $area
}

test model-glitch-on {a pair turning on adds glitch_on to IOUTP - IOUTN, once, with its sign} {
    set params [dict merge [model::ideal 4 8] {glitch_on 1e-15 glitch_off -3e-15}]
    near [expr {[glitch_area $params {0 0 1 1 1}] / 4}] 1e-15 1e-18
} 1

test model-glitch-off {a pair turning off adds glitch_off, and bit 7's four pairs add four times it} {
    set params [dict merge [model::ideal 4 8] {glitch_on 1e-15 glitch_off -3e-15}]
    dict set params pairs_7 4
    list [expr {[near [expr {[glitch_area $params {1 1 0 0 0}] / 4}] -3e-15 3e-18]}] \
        [expr {[near [expr {[glitch_area $params {128 128 0 0 0}] / 4}] -12e-15 1e-17]}]
} {1 1}

test model-missing-parameter {a parameter file without one weight fails the run} {
    set params [model::ideal 4 8]
    dict unset params weight_3_7
    catch {model::run $binary $folder missing $params {0 0 0} 1 1 4}
} 1

test model-unknown-parameter {an unknown parameter fails the run} {
    set params [dict merge [model::ideal 4 8] {weight_4_0 0.1}]
    catch {model::run $binary $folder unknown $params {0 0 0} 1 1 4}
} 1

# The shared build of build/model is used only while its stamp is that of today's sources and
# command: a stand-in folder with an executable Vrecord and a stamp, right and then wrong
test model-shared-build {a shared binary with the right stamp is used; a stale stamp is not} {
    set saved [expr {[info exists model::shared_root] ? $model::shared_root : ""}]
    set model::shared_root [makeDirectory shared_model]
    set obj [model::shared_obj 4 8]
    file mkdir $obj
    set out [open [file join $obj Vrecord] w]
    puts $out "#!/bin/sh"
    close $out
    file attributes [file join $obj Vrecord] -permissions 0755
    set out [open [file join $obj stamp] w]
    puts $out [model::build_stamp 4 8]
    close $out
    set right [expr {[model::shared_binary 4 8] eq [file normalize [file join $obj Vrecord]]}]
    set out [open [file join $obj stamp] w]
    puts $out [model::build_stamp 4 10]
    close $out
    set stale [model::shared_binary 4 8]
    if {$saved eq ""} { unset model::shared_root } else { set model::shared_root $saved }
    list $right $stale [string length [model::build_stamp 4 8]] [expr {[model::build_stamp 4 8] ne [model::build_stamp 4 10]}]
} {1 {} 64 1}

cleanupTests
