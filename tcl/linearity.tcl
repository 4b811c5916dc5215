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

# Differential output of every code from the group currents of two operating points: a group adds
# its current into IOUTP (read at the all-ones code) when its bit is set, and takes away its
# current into IOUTN (read at code 0) when not. on, off: dicts group -> A, groups named P_B for
# sub-DAC P and bit B; every bit from 0 up must be there, each group in both dicts.
proc linearity::from_groups {on off} {
    set bits {}
    dict for {group value} $on {
        if {![regexp {^\d+_(\d+)$} $group -> bit]} {
            error "group '$group' is not named P_B"
        }
        if {![dict exists $off $group]} {
            error "no current into IOUTN for group $group"
        }
        foreach v [list $value [dict get $off $group]] {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "group $group current '$v' is not a finite number"
            }
        }
        lappend bits [scan $bit %d]
    }
    if {[dict size $off] != [dict size $on]} {
        error "[dict size $off] groups into IOUTN against [dict size $on] into IOUTP"
    }
    set width [expr {[llength $bits] ? [tcl::mathfunc::max {*}$bits] + 1 : 0}]
    for {set bit 0} {$bit < $width} {incr bit} {
        if {$bit ni $bits} {
            error "no group of bit $bit"
        }
    }
    if {$width < 2} {
        error "a transfer needs groups of two bits or more"
    }
    set values {}
    for {set code 0} {$code < (1 << $width)} {incr code} {
        set total 0.0
        dict for {group value} $on {
            if {($code >> [scan [lindex [split $group _] 1] %d]) & 1} {
                set total [expr {$total + $value}]
            } else {
                set total [expr {$total - [dict get $off $group]}]
            }
        }
        lappend values $total
    }
    return $values
}
