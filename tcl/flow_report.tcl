# Readers of the control logic's flow reports: routed DRC, antennas, the KLayout deck and slack.
namespace eval flow {}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "flow: no report $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Violations left after detailed routing: the router's last count, checked against its report.
proc flow::route_violations {log report} {
    set text [flow::read_text $log]
    if {![string match "*DRT-0198*Complete detail routing*" $text]} {
        error "flow: $log: detailed routing did not complete"
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "flow: $log: no violation count"
    }
    set from_log [lindex $counts end]
    set listed 0
    foreach line [split [flow::read_text $report] \n] {
        if {[string match "violation type:*" $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && !($listed > 0 && [regexp {^\s+\S} $line])} {
            error "flow: $report: unparsed line '$line'"
        }
    }
    return [expr {max($from_log, $listed)}]
}

# Antenna nets of the final check in the routing log.
proc flow::antenna_violations {log} {
    set text [flow::read_text $log]
    set nets [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $text]
    set pins [regexp -all -inline {ANT-0001\] Found (\d+) pin violations} $text]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "flow: $log: no antenna check"
    }
    return [expr {max([lindex $nets end], [lindex $pins end])}]
}

# Markers of the kit's KLayout deck, less the density rules, which hold for the whole chip.
proc flow::klayout_violations {lyrdb} {
    set text [flow::read_text $lyrdb]
    if {![string match "*<report-database>*</report-database>*" $text]} {
        error "flow: $lyrdb: not a report database"
    }
    set density {}
    foreach {- name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {density|coverage} $description]} {
            lappend density $name
        }
    }
    set count 0
    foreach {- category} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>([^<]*)</category>} $text] {
        if {[string trim $category '] ni $density} {
            incr count
        }
    }
    set items [regexp -all {<item>} $text]
    if {$items != [llength [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>} $text]]} {
        error "flow: $lyrdb: unparsed item"
    }
    return $count
}

# Slack tables of flow/timing.tcl: a dict of {setup|hold} {corner} -> worst slack over groups.
proc flow::slacks {path corners} {
    set text [flow::read_text $path]
    if {![regexp {check_setup\n(.*?)end check_setup\n} $text -> checks]} {
        error "flow: $path: no check_setup section"
    }
    if {[string trim $checks] ne ""} {
        error "flow: $path: constraints incomplete: [lindex [split [string trim $checks] \n] 0]"
    }
    if {![regexp {end check_setup\n(.*?)end slack\n} $text -> tables]} {
        error "flow: $path: no slack section"
    }
    set result {}
    set check ""
    foreach line [split $tables \n] {
        set line [string trim $line]
        if {[regexp {^(setup|hold) (\S+)$} $line -> check corner]} {
            if {[dict exists $result $check $corner]} {
                error "flow: $path: $check $corner twice"
            }
            continue
        }
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {$check eq "" || ![regexp {^(\S+)\s+(-?\d+(?:\.\d+)?)$} $line -> group slack]} {
            error "flow: $path: unparsed line '$line'"
        }
        if {![dict exists $result $check $corner] || $slack < [dict get $result $check $corner]} {
            dict set result $check $corner $slack
        }
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $result $check $corner]} {
                error "flow: $path: no $check slack at $corner"
            }
        }
    }
    return $result
}

# Worst of the corners, with the corner it came from.
proc flow::worst {slacks check} {
    set worst ""
    dict for {corner slack} [dict get $slacks $check] {
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}
