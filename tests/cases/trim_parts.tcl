# Stand-in parts for the trim tests: full scale at code 255 against the trim word.

namespace eval parts {
    variable target 100e-6
}

# untrimmed error and step, both as fractions of the target
proc parts::linear {untrimmed step word} {
    variable target
    return [expr {$target * (1.0 + $untrimmed + $step * ($word - 16))}]
}

# words from 16 up fall back by 1.3 steps, so word 16 reads below word 15
proc parts::kinked {untrimmed step word} {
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

proc parts::constant {value word} {
    return $value
}

proc parts::scaled {factor part word} {
    return [expr {$factor * [{*}$part $word]}]
}
