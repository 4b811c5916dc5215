# Runs every tcltest suite here and ends on 'N passed, N failed'. A failing case listed in
# tests/misses (one test name a line, with its reason) is printed as a listed miss and does not
# fail the run; any other failure does.
package require tcltest

set here [file dirname [file normalize [info script]]]
set listed {}
if {[file exists [file join $here misses]]} {
    set in [open [file join $here misses]]
    foreach line [split [read $in] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend listed [lindex $line 0]
        }
    }
    close $in
}

tcltest::configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [file join $here .. build tests]
set passed 0
set failed 0
set unlisted {}
set failed_names {}
foreach file [lsort [glob -directory $here *.test]] {
    set log [file join $here .. build tests [file rootname [file tail $file]].log]
    if {[catch {exec [info nameofexecutable] $file >& $log} message]} {
        if {![regexp {Total} [exec cat $log]]} {
            puts "[file tail $file]: did not run: $message"
            incr failed
            lappend unlisted [file tail $file]
            continue
        }
    }
    set text [exec cat $log]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "[file tail $file]: no summary line"
        incr failed
        lappend unlisted [file tail $file]
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach name [regexp -all -inline {==== (\S+) .*? FAILED} $text] {
        if {[string match "====*" $name]} continue
        lappend failed_names $name
        if {$name ni $listed} {
            lappend unlisted $name
        }
    }
    puts "[file tail $file]: $pass passed, $fail failed, $skip skipped"
    if {$skip > 0} {
        lappend unlisted "[file tail $file] skipped $skip"
    }
}
foreach name $failed_names {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        puts "FAILED: $name"
    }
}
foreach name $listed {
    if {$name ni $failed_names} {
        puts "listed miss now passes, take it off tests/misses: $name"
        lappend unlisted $name
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
