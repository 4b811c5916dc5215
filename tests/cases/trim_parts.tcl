# Stand-in parts for the trim tests: full scale at code 255 against the trim word. A search also
# passes the wait since the word's write, in us; only parts::settling depends on it.

namespace eval parts {
    variable target 100e-6
}

# untrimmed error and step, both as fractions of the target
proc parts::linear {untrimmed step word {wait_us {}}} {
    variable target
    return [expr {$target * (1.0 + $untrimmed + $step * ($word - 16))}]
}

# words from 16 up fall back by 1.3 steps, so word 16 reads below word 15
proc parts::kinked {untrimmed step word {wait_us {}}} {
    variable target
    set kink [expr {$word >= 16 ? 1.3 * $step : 0.0}]
    return [expr {$target * (1.0 + $untrimmed + $step * ($word - 16) - $kink)}]
}

# The word a search should return: least |error| over all words
proc parts::best {part} {
    variable target
    set best -1
    set least 1e9
    for {set word 0} {$word <= 31} {incr word} {
        set off [expr {abs([{*}$part $word] - $target)}]
        if {$off < $least} {
            set least $off
            set best $word
        }
    }
    return $best
}

proc parts::constant {value word {wait_us {}}} {
    return $value
}

proc parts::scaled {factor part word {wait_us {}}} {
    return [expr {$factor * [{*}$part $word]}]
}

# A part whose output settles with one time constant after each write, from where the last
# reading left it (the next write follows the reading at once); part gives the settled value of
# each word. It starts settled at the reset word 16; parts::power_up starts it again.
proc parts::settling {name tau_us part word wait_us} {
    variable output
    if {![info exists output($name)]} {
        set output($name) [{*}$part 16]
    }
    set settled [{*}$part $word]
    set output($name) [expr {$settled + ($output($name) - $settled) * exp(-double($wait_us) / $tau_us)}]
    return $output($name)
}

proc parts::power_up {name} {
    variable output
    unset -nocomplain output($name)
}
