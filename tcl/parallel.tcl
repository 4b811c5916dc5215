# Parallel kit devices of a netlist as one instance with m = their count.
#
# N transistors of one kit model whose four terminals sit on the same nets and whose parameters
# (w, l, ng, as, ad, ps, pd and the rest) are equal carry N times one device's currents and charges,
# and the kit's MOS subcircuits pass m on to the compact model as its multiplier. One instance with
# m = N is therefore the same circuit to the last digit on nominal models, and costs one device's
# evaluation a Newton iteration in place of N. The extracted array holds 1,282 transistors, most of
# them the units of a group sharing its VDDA, VGB and group node: 95 instances merged.
#
# On the kit's mismatch models every instance draws its own parameters, and N parallel devices
# average N draws while one instance with m = N carries one: merged there, the netlist would be
# another circuit. `netlist_file` therefore merges only under a header with no mismatch library.
#
# Capacitors, resistors and instances of the project's own subcircuits are left as they are; so are
# devices that differ in any parameter, such as the edge units whose diffusion is not shared.

namespace eval parallel {
    # the kit's MOS subcircuits (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib), which take m
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# The text with its continuation lines joined to the line they continue
proc parallel::join_continued {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# An instance line of a kit MOS device as {name nodes model params m}, params a sorted list of
# name=value words without m; or "" for any other line
proc parallel::device {line} {
    variable models
    if {![regexp -nocase {^\s*x} $line]} {
        return ""
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [lindex $words 5] ni $models} {
        return ""
    }
    set params {}
    set m 1
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> name value]} {
            return ""
        }
        if {[string tolower $name] eq "m"} {
            if {![string is double -strict $value]} {
                return ""
            }
            set m $value
        } else {
            lappend params [string tolower $name]=$value
        }
    }
    return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] [lsort $params] $m]
}

# The netlist text with each set of parallel kit devices inside a subcircuit (or at the top) as
# one instance, at the place of the first of them; returns {text devices_before devices_after}
proc parallel::merge {text} {
    # out: {line TEXT} or {device KEY}; devices: KEY -> {name nodes model params m} within the
    # current subcircuit (a key holds the subcircuit's number, so that no merge crosses .ends)
    set out {}
    set devices [dict create]
    set scope 0
    set before 0
    foreach line [join_continued $text] {
        if {[regexp -nocase {^\s*\.(subckt|ends)\y} $line]} {
            incr scope
            lappend out [list line $line]
            continue
        }
        set dev [device $line]
        if {$dev eq ""} {
            lappend out [list line $line]
            continue
        }
        incr before
        lassign $dev name nodes model params m
        set key [list $scope $nodes $model $params]
        if {[dict exists $devices $key]} {
            lassign [dict get $devices $key] first - - - total
            dict set devices $key [list $first $nodes $model $params [expr {$total + $m}]]
        } else {
            dict set devices $key $dev
            lappend out [list device $key]
        }
    }
    set lines {}
    foreach entry $out {
        lassign $entry kind payload
        if {$kind eq "line"} {
            lappend lines $payload
        } else {
            lassign [dict get $devices $payload] name nodes model params m
            lappend lines [join [concat [list $name] $nodes [list $model] $params [list m=$m]] " "]
        }
    }
    return [list [join $lines \n] $before [dict size $devices]]
}

# The netlist to include for a run: the given one under a header with a mismatch library, else a
# merged copy written into folder; returns {path devices_before devices_after}
proc parallel::netlist_file {netlist header folder} {
    set in [open $header r]
    set head [read $in]
    close $in
    set in [open $netlist r]
    set text [read $in]
    close $in
    if {[regexp -nocase {_mismatch\y} $head]} {
        set devices [llength [lsearch -all -not [lmap line [join_continued $text] {device $line}] ""]]
        return [list $netlist $devices $devices]
    }
    lassign [merge $text] merged before after
    set path [file join $folder cells_merged.spice]
    set out [open $path w]
    puts $out "* [file tail $netlist] with parallel kit devices merged (tcl/parallel.tcl): $before devices as $after"
    puts $out $merged
    close $out
    return [list $path $before $after]
}
