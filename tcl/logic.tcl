# Readers of the control logic's bench logs: the Verilator bench and the Icarus reset test.
namespace eval logic {}

proc logic::read_log {path} {
    if {![file exists $path]} {
        error "logic: no log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# The summary line of a log, once, with the count of its marked lines: {checks count lines}.
proc logic::summary {path pattern marker} {
    set text [logic::read_log $path]
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 3} {
        error "logic: $path: no single summary line"
    }
    lassign $found - checks count
    if {$checks < 1} {
        error "logic: $path: no checks ran"
    }
    set lines [regexp -all -inline -line "^$marker .*\$" $text]
    if {[llength $lines] != $count} {
        error "logic: $path: $count counted, [llength $lines] lines marked $marker"
    }
    return [list $checks $count $lines]
}

# Failed checks of the self-checking bench.
proc logic::bench_failures {path} {
    return [logic::summary $path {^logic bench: (\d+) checks, (\d+) failed$} FAIL]
}

# Output bits unknown in the reset test.
proc logic::unknown_outputs {path} {
    return [logic::summary $path {^reset test: (\d+) checks, (\d+) unknown output bits$} UNKNOWN]
}
