# DNL and INL of a DC transfer, end-point LSB.

namespace eval linearity {}

# transfer: output at codes 0..N-1 (N >= 3). Returns a dict of the lists dnl and inl, in LSB.
proc linearity::transfer {values} {
    set count [llength $values]
    if {$count < 3} {
        error "a transfer needs at least three codes, got $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "transfer value '$value' is not a finite number"
        }
    }
    set first [lindex $values 0]
    set lsb [expr {([lindex $values end] - $first) / double($count - 1)}]
    if {$lsb == 0} {
        error "the transfer does not move: end points are equal"
    }
    set dnl {}
    set inl {}
    set previous $first
    set code 0
    foreach value $values {
        lappend inl [expr {($value - $first) / $lsb - $code}]
        if {$code > 0} {
            lappend dnl [expr {($value - $previous) / $lsb - 1.0}]
        }
        set previous $value
        incr code
    }
    return [dict create dnl $dnl inl $inl lsb $lsb]
}

# Largest magnitude of a list, with its index: {index value}
proc linearity::worst {values} {
    set best_index -1
    set best 0.0
    set index 0
    foreach value $values {
        if {$best_index < 0 || abs($value) > abs($best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best_index $best]
}
