# Tests of tcl/spectrum.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root tcl spectrum.tcl]
source [file join $root tests cases records.tcl]
source [file join $root tests cases glitch_records.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc analyse_mode {mode} {
    set count [expr {$codes::record_first + $codes::record_length + 1}]
    set record [codes::sine_record $count]
    return [spectrum::analyse [records::macro $record $mode] \
        -record $record -first $codes::record_first -length $codes::record_length \
        -window [codes::record_window] -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}} \
        -vdd 1.2 -carrier 5 -image 59 -inband {1 32} -ripple {14 9 19}]
}

test bin-amplitude {a tone of peak 3 reads 3, not 6 or 1.5} {
    near [spectrum::bin [records::tones 4096 {{5 3.0 0.4}}] 5] 3.0 1e-9
} 1

test bin-image {tone and image read back, image 0.01 of the carrier is -40 dBc} {
    set samples [records::tones 4096 {{5 1.0 0} {59 0.01 1.1}}]
    near [spectrum::dbc [spectrum::bin $samples 59] [spectrum::bin $samples 5]] -40.0 1e-6
} 1

test bin-sign {an inverted tone has the same amplitude} {
    set a [spectrum::bin [records::tones 1024 {{5 1.0 0}}] 5]
    set b [spectrum::bin [records::tones 1024 {{5 -1.0 0}}] 5]
    near $a $b 1e-12
} 1

test spur-order-a {the larger of two unequal spurs is picked, larger one first} {
    set samples [records::tones 4096 {{5 1.0 0} {7 0.004 0} {13 0.001 0}}]
    lassign [spectrum::largest_spur $samples 1 32 5] k a
    list $k [near $a 0.004 1e-9]
} {7 1}

test spur-order-b {the larger of two unequal spurs is picked, larger one second} {
    set samples [records::tones 4096 {{5 1.0 0} {7 0.001 0} {13 0.004 0}}]
    lassign [spectrum::largest_spur $samples 1 32 5] k a
    list $k [near $a 0.004 1e-9]
} {13 1}

test ideal-record {the ideal four-phase record: image -42.11 dBc, no sample error, power and drift known} {
    set f [analyse_mode ideal]
    list [near [dict get $f image_dbc] -42.11 0.1] [dict get $f sample_errors] \
        [near [dict get $f power_uw] 192.0 1e-6] [near [dict get $f drift_pct] 0 1e-9] \
        [near [dict get $f full_scale_ua] 100.0 1e-6] [expr {[dict get $f sfdr_dbc] > 50}]
} {1 0 1 1 1 1}

test inverted-record {swapped outputs count sample errors} {
    expr {[dict get [analyse_mode inverted] sample_errors] > 100}
} 1

test half-gain-record {half the gain counts sample errors} {
    expr {[dict get [analyse_mode half] sample_errors] > 50}
} 1

test stopped-record {a stopped clock counts sample errors} {
    expr {[dict get [analyse_mode stopped] sample_errors] > 100}
} 1

test stuck-phase-record {one sub-DAC that never moves counts sample errors} {
    expr {[dict get [analyse_mode stuck] sample_errors] > 20}
} 1

test missing-record {a missing simulator output fails} -body {
    spectrum::read_columns [file join [temporaryDirectory] no_such_record.txt]
} -returnCodes error -match glob -result {no simulator output*}

test garbled-record {a field that is not a number fails} -body {
    spectrum::read_columns [file join $root tests cases garbled_record.txt]
} -returnCodes error -match glob -result {*is not a finite number*}

test short-row-record {a row with a missing field fails} -body {
    spectrum::read_columns [file join $root tests cases short_row_record.txt]
} -returnCodes error -match glob -result {*4 fields, expected 5*}

test missing-vector {a record without the termination voltages fails} -body {
    spectrum::analyse [dict create time {0 1} v(ioutn) {0 0}] -window {0 1}
} -returnCodes error -match glob -result {*has no vector v(ioutp)*}

test write-read {a written record reads back} {
    set path [file join [temporaryDirectory] written_record.txt]
    records::write $path [dict create time {0 1e-9 2e-9} v(ioutp) {0.01 0.02 0.03} v(ioutn) {0.09 0.08 0.07}]
    set data [spectrum::read_columns $path]
    file delete $path
    lindex [dict get $data v(ioutn)] 2
} 0.07

# switch pairs of each bit's cell, as the circuit has them
set pairs [bench::pairs]

proc steps_mode {mode} {
    set record [codes::bits_record]
    set stop [codes::stop_time [expr {[llength $record] + 1}]]
    set first [expr {$codes::record_first + 1}]
    spectrum::analyse_steps [records::macro $record $mode $stop] -record $record -first $first \
        -length [expr {[llength $record] - $first}] -pairs $::pairs \
        -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
}

test steps-ideal {every cell of the ideal record steps by its weight} {
    set f [steps_mode ideal]
    list [dict get $f step_errors] [expr {[dict get $f worst_step] < 1e-6}] [near [dict get $f full_scale_ua] 100.0 1e-6]
} {0 1 1}

test steps-dead-bit {bit 0 stuck at 0 in every cell: its 4 up and 4 down steps count} {
    dict get [steps_mode deadbit] step_errors
} 8

test steps-swapped-nets {sub-DAC 0 with the S nets of bits 0 and 1 exchanged counts its 4 steps} {
    dict get [steps_mode swapped] step_errors
} 4

test steps-short {a record with too few instants fails} -body {
    spectrum::step_errors {0 1 2} {0 0 1} 1 1 100e-6
} -returnCodes error -match glob -result {*need 5 instants*}

proc glitch_of {data} {
    set record [codes::bits_record]
    set first [expr {$codes::record_first + 1}]
    spectrum::analyse_steps $data -record $record -first $first \
        -length [expr {[llength $record] - $first}] -pairs $::pairs \
        -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
}

test glitch-ideal {a record without glitch reads no charge and its own 0.25 ns delay} {
    set f [glitch_of [records::glitched [codes::bits_record] 0 0 $::pairs]]
    list [near [dict get $f glitch_fc] 0 0.01] [near [dict get $f glitch_delay_ns] 0.25 0.01] \
        [near [dict get $f glitch_cell_max_fc] 0 0.01] [dict get $f step_errors]
} {1 1 1 0}

test glitch-known {-2 fC a pair turning on and +1 fC a pair turning off read back, signs kept} {
    set f [glitch_of [records::glitched [codes::bits_record] -2e-15 1e-15 $::pairs]]
    list [near [dict get $f glitch_on_fc] -2.0 0.05] [near [dict get $f glitch_off_fc] 1.0 0.05] \
        [near [dict get $f glitch_fc] 2.0 0.05] [near [dict get $f glitch_delay_ns] 0.25 0.01] \
        [near [dict get $f glitch_cell_max_fc] 2.0 0.05]
} {1 1 1 1 1}

test glitch-known-swapped {+1 fC on and -2 fC off: the larger magnitude is picked in the other order too} {
    set f [glitch_of [records::glitched [codes::bits_record] 1e-15 -2e-15 $::pairs]]
    list [near [dict get $f glitch_on_fc] 1.0 0.05] [near [dict get $f glitch_off_fc] -2.0 0.05] \
        [near [dict get $f glitch_fc] 2.0 0.05]
} {1 1 1}

test glitch-toggled {switch pairs turned on and off by a code change, bits 6 and 7 of 2 and 4 pairs} {
    set p {1 1 1 1 1 1 2 4}
    list [spectrum::toggled 0 255 $p] [spectrum::toggled 128 127 $p] [spectrum::toggled 5 6 $p] [spectrum::toggled 9 9 $p]
} {{12 0} {8 4} {1 1} {0 0}}

test glitch-one-count-a-pair {a cell of two pairs counted as one gives the fit a wrong charge} {
    set f [spectrum::analyse_steps [records::glitched [codes::bits_record] -2e-15 1e-15 {1 1 1 1 1 1 2 4}] \
        -record [codes::bits_record] -first [expr {$codes::record_first + 1}] \
        -length [expr {[llength [codes::bits_record]] - $codes::record_first - 1}] -pairs {1 1 1 1 1 1 1 1} \
        -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}]
    near [dict get $f glitch_on_fc] -2.0 0.05
} 0

test glitch-pairs-missing {the step fit needs the pair counts} -body {
    set record [codes::bits_record]
    spectrum::analyse_steps [records::glitched $record 0 0 $::pairs] -record $record -first 3 -length 3 \
        -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
} -returnCodes error -match glob -result {*needs -pairs*}

test glitch-no-toggle {a record where no cell toggles fails the fit} -body {
    set record {0 0 0 0 0 0}
    spectrum::analyse_steps [records::glitched $record 0 0 $::pairs] -record $record -first 3 -length 3 -pairs $::pairs \
        -capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
} -returnCodes error -match glob -result {*glitch fit needs*}

test glitch-short-record {a record that ends before the last capture fails} -body {
    set record [codes::bits_record]
    glitch_of [records::glitched $record -2e-15 1e-15 $::pairs [codes::stop_time 10]]
} -returnCodes error -match glob -result {*outside the record*}

test glitch-garbled-record {a bits record without IOUTN fails} -body {
    set data [records::glitched [codes::bits_record] -2e-15 1e-15 $::pairs]
    glitch_of [dict remove $data v(ioutn)]
} -returnCodes error -match glob -result {*has no vector v(ioutn)*}

test glitch-instants {glitch steps need one instant a quarter step and one more} -body {
    spectrum::glitch_steps {0 1} {0 0} {0 1 2} {0 0 1} 1 1 0.5e-9 0.8e-9 $::pairs
} -returnCodes error -match glob -result {*need 5 instants*}

cleanupTests
