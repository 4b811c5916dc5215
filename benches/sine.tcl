# Whole-macro record: trim at this corner, run the transient deck given as the first argument,
# then print the figures of the record named by the second: `sine` (spectrum, power, drift and
# sample errors, the default) or `bits` (the quarter steps of every cell).

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here codes.tcl]
source [file join $::root tcl spectrum.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2 || [lindex $argv 1] ni {"" sine bits sine_2mhz}} {
    error "usage: tclsh benches/sine.tcl DECK ?sine|bits|sine_2mhz?"
}
set deck_path [file normalize [lindex $argv 0]]
set kind [expr {[lindex $argv 1] eq "" ? "sine" : [lindex $argv 1]}]
set folder [bench::setting DIR]
cd $folder
set vdd [bench::setting VDD]

# Expand the deck's own includes, so that one file holds the run
proc expand {path} {
    set lines {}
    foreach line [split [bench::read $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name] && ![string match /* $name]} {
            lappend lines [expand [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# trim first, on the DC netlist of this corner
set header [bench::preamble spice/bias_gen.spice]
set trimmed [bench::trim_here $folder $header]
set word [dict get $trimmed word]

# codes: the committed record, checked against the generator
if {$kind eq "sine"} {
    set record [codes::sine_record [expr {$codes::record_first + $codes::record_length + 1}]]
    set stop [codes::stop_time]
} elseif {$kind eq "sine_2mhz"} {
    set record [codes::sine_2mhz_record [expr {$codes::record_first + 60 + 1}]]
    set stop [codes::stop_time [expr {$codes::record_first + 60}]]
} else {
    set record [codes::bits_record]
    set stop [codes::stop_time [expr {[llength $record] + 1}]]
}
set include [file join $here codes_$kind.inc]
if {![regexp {(?m)^\* codes: (.*)$} [bench::read $include] -> committed] || $committed ne [join $record { }]} {
    error "$include is not what benches/codes.tcl writes: run `tclsh benches/codes.tcl`"
}

# every latch of the switch cells held at the first code while the operating point is found, and
# the t = 0 print of Q and QB (bench::latch_hold)
set hold [bench::latch_hold [lindex $record 0] $vdd]
set body [bench::latch_body [expand $deck_path] $hold]
set deck [file join $folder record.sp]
bench::write $deck [join [list "* [file tail $deck_path] at [bench::setting CORNER]" \
    [bench::preamble] \
    ".param tstop=[format %.6e $stop]" \
    [bench::trim_sources $word] \
    [bench::record_options $folder $header $word] \
    ".include $include" \
    ".ic [join [dict get $hold ic] { }]" \
    $body ".end"] \n]
file delete -force record.txt
set log [bench::ngspice $deck]

# a Q or QB between 20 % and 80 % of VDDD at t = 0, or a Q equal to its QB, voids the run
bench::latch_check $log $hold $vdd

set capture {apply {{n p} {codes::clock_edge [codes::capture_edge $n $p]}}}
if {$kind eq "sine"} {
    set figures [spectrum::analyse [spectrum::read_columns record.txt] \
        -record $record -first $codes::record_first -length $codes::record_length \
        -window [codes::record_window] -capture $capture \
        -vdd $vdd -carrier 5 -image 59 -inband {1 32} -ripple {14 9 19}]
} elseif {$kind eq "sine_2mhz"} {
    set window [list [codes::launch $codes::record_first] [codes::launch [expr {$codes::record_first + 60}]]]
    set figures [spectrum::analyse [spectrum::read_columns record.txt] \
        -record $record -first $codes::record_first -length 60 -window $window -capture $capture \
        -vdd $vdd -carrier 5 -image 55 -inband {1 30}]
} else {
    set first [expr {$codes::record_first + 1}]
    set figures [spectrum::analyse_steps [spectrum::read_columns record.txt] \
        -record $record -first $first -length [expr {[llength $record] - $first}] -capture $capture \
        -pairs [bench::pairs]]
}

bench::report trim_word $word
dict for {name value} $figures {
    bench::report $name $value
}
bench::report cpu_s [bench::rusage $log]
