# Stimulus timing and code records of the whole-macro benches.
#
# Sourced by the benches for the timing, or run as `tclsh benches/codes.tcl` to write the PWL
# includes that are committed beside it (benches/codes_sine.inc).

namespace eval codes {
    # 96 MHz clock, four quarter-sample edges a 24 MS/s sample
    variable t96 [expr {1e-9 * 1000.0 / 96.0}]
    variable first_edge 5e-9
    variable edge 100e-12

    # RST_N rises in the low half after edge 1, so PH0 first rises on edge 2
    variable release_edge 1.75
    variable first_ph0 2

    # two samples pass before the record
    variable record_first 2
    variable record_length 64
}

# CLK96 rising edge k, at the source
proc codes::clock_edge {k} {
    variable t96
    variable first_edge
    return [expr {$first_edge + $k * $t96}]
}

# Code n is launched on the CLK96 falling edge half a cycle before its PH0 edge
proc codes::launch {n} {
    variable t96
    variable first_ph0
    return [expr {[clock_edge [expr {$first_ph0 + 4 * $n}]] - 0.5 * $t96}]
}

proc codes::capture_edge {n phase} {
    variable first_ph0
    return [expr {$first_ph0 + 4 * $n + $phase}]
}

proc codes::record_window {} {
    variable record_first
    variable record_length
    return [list [launch $record_first] [launch [expr {$record_first + $record_length}]]]
}

# the run ends a quarter cycle after the launch of sample `last` (default: the sine record's end)
proc codes::stop_time {{last {}}} {
    variable t96
    variable record_first
    variable record_length
    if {$last eq ""} {
        set last [expr {$record_first + $record_length}]
    }
    return [expr {[launch $last] + 0.25 * $t96}]
}

# 5 cycles in 64 samples
proc codes::sine {n} {
    return [expr {round(127.5 + 127.5 * sin(2.0 * acos(-1) * 5 * $n / 64.0))}]
}

proc codes::sine_record {count} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [sine $n]
    }
    return $record
}

# The excitation's top end: 2 MHz, 5 cycles in 60 samples
proc codes::sine_2mhz_record {count} {
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {round(127.5 + 127.5 * sin(2.0 * acos(-1) * 5 * $n / 60.0))}]
    }
    return $record
}

# Code 0 alternating with each single bit, so that every one of the 32 cells makes its own
# quarter step up and back down; two samples of code 0 pass first
proc codes::bits_record {} {
    set record {0 0 0}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend record [expr {1 << $bit}] 0
    }
    return $record
}

# The smooth stimulus has no breakpoints. A PWL corner makes ngspice cut its step to a tenth of
# the corner spacing and grow it back by at most a doubling, about a dozen points an edge whatever
# the circuit does: 1,056 clock corners set the sine record's step at every corner. Each source is
# a B source of time instead, whose edge is the 100 ps ramp with its corners rounded over about
# 1 % of the swing, so that the kit buffer behind it makes the same edge, and the step follows the
# circuit's own truncation error. The buffer's output moves after its input has reached the rail,
# so the corners matter: a tanh edge with the ramp's mid-point slope came out of the buffer 5.8 ps
# late and 15 % slower, corners rounded over 2.5 % 1 ps late and up to 10 % slower.
#   ramp(x) = w ln((1 + e^((x + 1/2)/w)) / (1 + e^((x - 1/2)/w))), 0 to 1 over x = -1/2 .. 1/2
# x is time in edges from the ramp's mid-point, first squeezed to x / (1 + (x/x_max)^8)^(1/8), at
# most x_max: ngspice clips exp's argument at 227.96 (which made both terms equal and the clock
# drop to 0 in its high half), and (x_max + 1/2) / w = 200 stays under it at any time. The squeeze
# moves the ramp's ends by 2e-5 of an edge.
namespace eval codes {
    variable corner 0.01
    variable x_max 1.5
    # The records still run on the reference: with the smooth sources every whole-macro transient
    # tried stopped on 'timestep too small' within its first 0.2 us (doc/failures.md)
    variable record_kind reference
}

# the 0-to-1 ramp of `x` (an expression, in edges)
proc codes::ramp {x} {
    variable corner
    variable x_max
    set squeezed "($x)/pow(1+pow(($x)/[format %g $x_max],8),0.125)"
    return "[format %g $corner]*ln((1+exp(($squeezed+0.5)/[format %g $corner]))/(1+exp(($squeezed-0.5)/[format %g $corner])))"
}

# a 0-to-1 step of the record's edge, centred on t
proc codes::smooth_step {t} {
    variable edge
    return "([ramp "(time-[format %.9e $t])/[format %.4e $edge]"])"
}

# One source a bit; the value before launch 0 is the first code
proc codes::bit_sources {record vdd_name} {
    set lines {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {([lindex $record 0] >> $bit) & 1}]
        set terms [list $level]
        for {set n 1} {$n < [llength $record]} {incr n} {
            set next [expr {([lindex $record $n] >> $bit) & 1}]
            if {$next == $level} continue
            lappend terms "[expr {$next > $level ? "+" : "-"}][smooth_step [launch $n]]"
            set level $next
        }
        lappend lines "bd$bit dsrc$bit 0 v=\{$vdd_name\}*([join $terms {}])"
    }
    return [join $lines \n]
}

# CLK96 at the source: the ramp of a 96 MHz sine, rising through VDD/2 at clock_edge k and falling
# half a cycle later; the sine's gain t96 / (2 pi edge) gives the ramp's 100 ps there (the sine bends
# 0.015 % over the edge). It runs past any stop time.
proc codes::smooth_clock {{stop {}}} {
    variable t96
    variable first_edge
    variable edge
    set omega [expr {2.0 * acos(-1) / $t96}]
    set gain [expr {$t96 / (2.0 * acos(-1) * $edge)}]
    return "bclk clksrc 0 v=\{vdd\}*[ramp "[format %.6f $gain]*sin([format %.10e $omega]*(time-[format %.9e $first_edge]))"]"
}

proc codes::smooth_reset {} {
    variable release_edge
    return "brst rstsrc 0 v=\{vdd\}*[smooth_step [clock_edge $release_edge]]"
}

# The reference stimulus: the plain PWL sources with 100 ps edges that the records take, the
# stimulus bench's yardstick for the one above
proc codes::reference_bits {record vdd_name} {
    variable edge
    set lines {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {([lindex $record 0] >> $bit) & 1}]
        set points [list 0 [expr {$level ? "\{$vdd_name\}" : 0}]]
        for {set n 1} {$n < [llength $record]} {incr n} {
            set next [expr {([lindex $record $n] >> $bit) & 1}]
            if {$next == $level} continue
            set t [launch $n]
            lappend points [format %.6e [expr {$t - $edge / 2}]] [expr {$level ? "\{$vdd_name\}" : 0}]
            lappend points [format %.6e [expr {$t + $edge / 2}]] [expr {$next ? "\{$vdd_name\}" : 0}]
            set level $next
        }
        lappend lines "vd$bit dsrc$bit 0 pwl([join $points { }])"
    }
    return [join $lines \n]
}

proc codes::reference_clock {stop} {
    variable t96
    variable edge
    set points [list 0 0]
    for {set k 0} {[clock_edge $k] < $stop} {incr k} {
        set rise [clock_edge $k]
        set fall [expr {$rise + 0.5 * $t96}]
        lappend points [format %.6e [expr {$rise - $edge / 2}]] 0 [format %.6e [expr {$rise + $edge / 2}]] \{vdd\}
        lappend points [format %.6e [expr {$fall - $edge / 2}]] \{vdd\} [format %.6e [expr {$fall + $edge / 2}]] 0
    }
    return "vclk clksrc 0 pwl([join $points { }])"
}

proc codes::reference_reset {} {
    variable release_edge
    variable edge
    set release [clock_edge $release_edge]
    return "vrst rstsrc 0 pwl(0 0 [format %.6e [expr {$release - $edge / 2}]] 0 [format %.6e [expr {$release + $edge / 2}]] \{vdd\})"
}

# Every source of a record: `smooth` (breakpoint-free) or `reference` (the 100 ps PWL); the records
# take record_kind
proc codes::sources {record stop {kind {}}} {
    variable record_kind
    if {$kind eq ""} {
        set kind $record_kind
    }
    if {$kind eq "smooth"} {
        return [join [list [smooth_clock $stop] [smooth_reset] [bit_sources $record vdd]] \n]
    } elseif {$kind eq "reference"} {
        return [join [list [reference_clock $stop] [reference_reset] [reference_bits $record vdd]] \n]
    }
    error "codes::sources: kind is smooth or reference, not $kind"
}

# CLK96 and RST_N at the source as the records take them (the model bench's clk_gen run)
proc codes::clock_source {stop} {
    variable record_kind
    return [expr {$record_kind eq "smooth" ? [smooth_clock $stop] : [reference_clock $stop]}]
}

proc codes::reset_source {} {
    variable record_kind
    return [expr {$record_kind eq "smooth" ? [smooth_reset] : [reference_reset]}]
}

proc codes::write_include {path record comment {stop {}} {kind {}}} {
    if {$stop eq ""} {
        set stop [stop_time]
    }
    set out [open $path w]
    puts $out "* Generated by benches/codes.tcl; do not edit. $comment"
    puts $out "* codes: [join $record { }]"
    puts $out [sources $record $stop $kind]
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "codes.tcl"} {
    set here [file dirname [info script]]
    set count [expr {$codes::record_first + $codes::record_length + 1}]
    codes::write_include [file join $here codes_sine.inc] [codes::sine_record $count] \
        "1.875 MHz full-scale sine, 5 cycles in 64 samples at 24 MS/s."
    codes::write_include [file join $here codes_sine_2mhz.inc] [codes::sine_2mhz_record 63] \
        "2 MHz full-scale sine, 5 cycles in 60 samples at 24 MS/s." [codes::stop_time 62]
    set bits [codes::bits_record]
    codes::write_include [file join $here codes_bits.inc] $bits \
        "Code 0 alternating with each single bit." [codes::stop_time [expr {[llength $bits] + 1}]]
}
