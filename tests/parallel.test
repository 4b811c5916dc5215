# Tests of tcl/parallel.tcl: parallel kit devices as one instance with m = N, and the netlist a
# bench includes under nominal and mismatch headers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl parallel.tcl]

# four units of one group, one of them with its diffusion not shared, a cascode, a capacitor, an
# instance of a subcircuit of our own, and the same unit in a second subcircuit
set netlist [join {
    "* test netlist"
    ".subckt grp VDDA VGB G S VCAS"
    "X0 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u"
    "X1 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u"
    "X2 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p pd=1.68u"
    "+ as=0.17p ps=1.68u w=0.5u l=10u"
    "X3 VDDA VGB G VDDA sg13_lv_pmos ad=0.34p pd=3.36u as=0.17p ps=1.68u w=0.5u l=10u"
    "X4 S VCAS G VDDA sg13_lv_pmos ad=0.9p pd=5u as=0.9p ps=5u w=4.8u l=0.5u m=2"
    "X5 S VCAS G VDDA sg13_lv_pmos ad=0.9p pd=5u as=0.9p ps=5u w=4.8u l=0.5u"
    "C0 G VDDA 1.5f"
    "xpair S G VDDA sw_pair"
    ".ends"
    ".subckt other VDDA VGB G"
    "X0 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u"
    ".ends"
} \n]

test merge-counts {seven kit devices as four, none across a subcircuit's end} {
    lassign [parallel::merge $netlist] text before after
    list $before $after
} {7 4}

test merge-lines {merged instances carry m = the sum, at the first one's place; the rest unchanged} {
    lindex [parallel::merge $netlist] 0
} [join {
    "* test netlist"
    ".subckt grp VDDA VGB G S VCAS"
    "X0 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p as=0.17p l=10u pd=1.68u ps=1.68u w=0.5u m=3"
    "X3 VDDA VGB G VDDA sg13_lv_pmos ad=0.34p as=0.17p l=10u pd=3.36u ps=1.68u w=0.5u m=1"
    "X4 S VCAS G VDDA sg13_lv_pmos ad=0.9p as=0.9p l=0.5u pd=5u ps=5u w=4.8u m=3"
    "C0 G VDDA 1.5f"
    "xpair S G VDDA sw_pair"
    ".ends"
    ".subckt other VDDA VGB G"
    "X0 VDDA VGB G VDDA sg13_lv_pmos ad=0.17p as=0.17p l=10u pd=1.68u ps=1.68u w=0.5u m=1"
    ".ends"
} \n]

test device-other {a line that is not a kit MOS instance is left alone} {
    list [parallel::device "C0 a b 1f"] [parallel::device "xpair S G VDDA sw_pair"] \
        [parallel::device "X1 a b c d sg13_lv_pmos w=1u l=1u m=n"]
} {{} {} {}}

# writes a header and the test netlist into a fresh folder; returns {header netlist folder}
proc files {name library} {
    set folder [makeDirectory parallel_$name]
    set header [file join $folder header.spice]
    set out [open $header w]
    puts $out ".lib \$PDK/cornerMOSlv.lib $library"
    close $out
    set cells [file join $folder cells.spice]
    set out [open $cells w]
    puts $out $::netlist
    close $out
    list $header $cells $folder
}

test netlist-nominal {on nominal models the bench includes a merged copy} {
    lassign [files nominal mos_tt] header cells folder
    lassign [parallel::netlist_file $cells $header $folder] path before after
    list [file tail $path] $before $after
} {cells_merged.spice 7 4}

test netlist-mismatch {under a mismatch library every device keeps its own draw: no merge} {
    lassign [files mismatch mos_tt_mismatch] header cells folder
    lassign [parallel::netlist_file $cells $header $folder] path before after
    list [expr {$path eq $cells}] $before $after
} {1 7 7}

# The same four units and two cascodes on the kit's nominal models, as they stand and merged: the
# operating point's currents agree to 1e-9 of their size and 1 fA (the Newton iteration's floor).
test merge-operating-point {merged and unmerged devices carry the same currents} -body {
    set folder [makeDirectory parallel_op]
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
    set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
    set currents {}
    foreach {name text} [list plain $netlist merged [lindex [parallel::merge $netlist] 0]] {
        set deck [file join $folder $name.sp]
        set out [open $deck w]
        puts $out [join [list "* $name" ".lib $lib mos_tt" \
            [string map {"xpair S G VDDA sw_pair" ""} $text] \
            "vdda vdda 0 1.2" "vgb vgb 0 0.55" "vcas vcas 0 0.45" "vg g 0 0.75" "vs s 0 0.6" \
            "xg vdda vgb g s vcas grp" "xo vdda vgb g other" \
            ".control" "pre_osdi $osdi" "option numdgt=12" "op" "print i(vg) i(vs)" ".endc" ".end"] \n]
        close $out
        set log [exec ngspice -b $deck 2>@1]
        foreach probe {i(vg) i(vs)} {
            if {![regexp "(?m)^\\s*[string map {( \\( ) \\)} $probe]\\s*=\\s*(\\S+)" $log -> value]} {
                error "no $probe in $name: $log"
            }
            lappend currents $name,$probe $value
        }
    }
    set diffs {}
    foreach probe {i(vg) i(vs)} {
        set a [dict get $currents plain,$probe]
        set b [dict get $currents merged,$probe]
        lappend diffs [expr {abs($a - $b) <= 1e-9 * abs($a) + 1e-15 && abs($a) > 1e-8}]
    }
    set diffs
} -result {1 1}

cleanupTests
