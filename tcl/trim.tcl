# Full-scale trim: the tester's program, and its ngspice meter.

namespace eval trim {
    variable target 100e-6
    variable reset_word 16
    variable probe_distance 8
    variable last_word 31
    variable lowest_reading 50e-6
    variable highest_reading 200e-6
    variable step_range {1.0 2.0}
    variable tolerance_pct 1.0
    # wait after each TRIM write before a reading, in us, and the trim_settling row's limit:
    # a write settles to 0.1 % of its step in 88.6 us at ss_cold, the slowest corner
    variable settle_us 150
}

# A reading must be a finite current inside the meter's window.
proc trim::check_reading {word value} {
    variable lowest_reading
    variable highest_reading
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "trim: reading at word $word is not a number: '$value'"
    }
    if {$value <= 0} {
        error "trim: reading at word $word is not positive: $value A"
    }
    if {$value < $lowest_reading || $value > $highest_reading} {
        error "trim: reading at word $word is outside 50 to 200 uA: $value A"
    }
    return $value
}

proc trim::error_pct {value} {
    variable target
    return [expr {100.0 * ($value / $target - 1.0)}]
}

# Search the trim word. measure is a command prefix called with a word (0..31) and the wait in us
# (settle_us): it writes the word, waits, and returns the current into IOUTP's termination at
# code 255, in amperes. -start forces the walk's first word.
# Returns a dict: word error_pct untrimmed_pct step_pct readings.
proc trim::search {measure args} {
    variable target
    variable reset_word
    variable probe_distance
    variable last_word
    variable step_range
    variable tolerance_pct
    variable settle_us
    set options [dict merge {-start {}} $args]

    set readings [dict create]
    set read [list apply {{measure wait word} {
        upvar readings readings
        if {![dict exists $readings $word]} {
            dict set readings $word [trim::check_reading $word [{*}$measure $word $wait]]
        }
        return [dict get $readings $word]
    }} $measure $settle_us]

    # reset word, then the word 8 away towards the error
    set reset [{*}$read $reset_word]
    set untrimmed [error_pct $reset]
    set probe [expr {$untrimmed > 0 ? $reset_word - $probe_distance : $reset_word + $probe_distance}]
    set other [{*}$read $probe]
    set step [expr {($other - $reset) / double($probe - $reset_word) / $target}]
    set step_pct [expr {100.0 * $step}]
    lassign $step_range low high
    if {$step_pct < $low || $step_pct > $high} {
        error "trim: measured step [format %.3f $step_pct] % lies outside $low to $high %"
    }

    # ratio form: the word whose reading reaches the target
    if {[dict get $options -start] ne ""} {
        set word [dict get $options -start]
    } else {
        set word [expr {round($reset_word + ($target - $reset) / ($step * $target))}]
    }
    set word [expr {min(max($word, 0), $last_word)}]

    # walk one word at a time while |error| falls
    set here [{*}$read $word]
    while 1 {
        set direction [expr {$here > $target ? -1 : 1}]
        set next [expr {$word + $direction}]
        if {$next < 0 || $next > $last_word} {
            break
        }
        set there [{*}$read $next]
        if {abs($there - $target) >= abs($here - $target)} {
            break
        }
        set word $next
        set here $there
    }

    set final [error_pct $here]
    set outward [expr {$here > $target ? -1 : 1}]
    if {($word == 0 && $outward < 0 || $word == $last_word && $outward > 0) && abs($final) > $tolerance_pct} {
        error "trim: end word $word still reads [format %+.3f $final] %, outside the range"
    }
    if {abs($final) > $tolerance_pct} {
        error "trim: best word $word leaves [format %+.3f $final] %, more than $tolerance_pct %"
    }
    return [dict create word $word error_pct $final untrimmed_pct $untrimmed step_pct $step_pct readings $readings]
}

# One ngspice run a word. write_deck is a command prefix called with (path, word) that writes a deck
# which prints `ifs = <A>`: the current into IOUTP's termination. A DC operating point has nothing to
# wait for, so wait_us goes unused. Any failure to run or read fails. The benches measure in one
# session a search instead (session_measure), which spares a load of the netlist a word.
proc trim::ngspice_measure {folder write_deck word wait_us} {
    set deck [file join $folder trim_w$word.sp]
    set log [file join $folder trim_w$word.log]
    {*}$write_deck $deck $word
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "trim: ngspice failed at word $word: [string range $message 0 300]"
    }
    return [read_current $log $word]
}

# One reading from a running ngspice session. solve is a command prefix called with the word: it
# sets the word in the session, solves the operating point and returns the session's output for it,
# which prints `ifs = <A>`; it fails if the session ends. That output is kept as the word's log
# (trim_w<word>.log) and read as a run's log is. A DC operating point has nothing to wait for.
proc trim::session_measure {folder solve word wait_us} {
    set log [file join $folder trim_w$word.log]
    file delete -force $log
    if {[catch {{*}$solve $word} text]} {
        error "trim: ngspice failed at word $word: [string range $text 0 300]"
    }
    set out [open $log w]
    puts $out $text
    close $out
    return [read_current $log $word]
}

proc trim::read_file {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# The printed current of a log, or an error naming what is wrong with it.
proc trim::read_current {log word} {
    if {![file exists $log]} {
        error "trim: no simulator output at word $word"
    }
    set text [read_file $log]
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "trim: ngspice at word $word: [string trim $line]"
        }
    }
    set found [regexp -all -inline {(?m)^\s*ifs\s*=\s*(\S+)} $text]
    if {[llength $found] != 2} {
        error "trim: simulator output at word $word has [expr {[llength $found] / 2}] readings of ifs, expected one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "trim: unparsed reading at word $word: '$value'"
    }
    return $value
}

# The readings at whole words 0..count-1 out of a sweep with sub-steps: one point a word, within
# 0.01 of it. A missing or repeated word, or lists of unequal length, fail.
proc trim::whole_words {sweep values count} {
    if {[llength $sweep] != [llength $values]} {
        error "trim: [llength $sweep] sweep points against [llength $values] readings"
    }
    set found [dict create]
    foreach x $sweep value $values {
        if {![string is double -strict $x] || ![string is double -strict $value]} {
            error "trim: unparsed sweep point '$x' '$value'"
        }
        set word [expr {round($x)}]
        if {abs($x - $word) > 0.01 || $word < 0 || $word >= $count} {
            continue
        }
        if {[dict exists $found $word]} {
            error "trim: word $word appears twice in the sweep"
        }
        dict set found $word $value
    }
    set readings {}
    for {set word 0} {$word < $count} {incr word} {
        if {![dict exists $found $word]} {
            error "trim: the sweep holds no reading at word $word"
        }
        lappend readings [dict get $found $word]
    }
    return $readings
}

# Largest |DNL| of the trim characteristic, in steps of its end-point line (readings at words 0, 1,
# ...). A characteristic that does not rise from its first word to its last fails.
proc trim::dnl_steps {readings} {
    set count [llength $readings]
    if {$count < 3} {
        error "trim: a characteristic needs 3 words or more, not $count"
    }
    foreach value $readings {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "trim: unparsed reading '$value' in the characteristic"
        }
    }
    set span [expr {([lindex $readings end] - [lindex $readings 0]) / double($count - 1)}]
    if {$span <= 0} {
        error "trim: the characteristic does not rise from word 0 to word [expr {$count - 1}]"
    }
    set worst 0.0
    for {set word 1} {$word < $count} {incr word} {
        set gap [expr {([lindex $readings $word] - [lindex $readings [expr {$word - 1}]]) / $span - 1.0}]
        set worst [expr {max($worst, abs($gap))}]
    }
    return $worst
}
