# Writes the electrical characteristics of doc/datasheet.md from sign-off runs' values.csv files.
# usage: tclsh doc/datasheet.tcl VALUES_CSV RUN_NAME ?VALUES_CSV RUN_NAME ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl datasheet.tcl]

if {[llength $argv] < 2 || [llength $argv] % 2} {
    puts stderr "usage: tclsh doc/datasheet.tcl VALUES_CSV RUN_NAME ?VALUES_CSV RUN_NAME ...?"
    exit 1
}
set config [datasheet::configuration $root]
set figures [datasheet::collect $argv]
set known [lmap row [dict get $config rows] {dict get $row name}]
foreach name [dict keys $figures] {
    if {$name ni $known} {
        puts stderr "left out: $name is no row of the configurations"
    }
}
set path [file join $root doc datasheet.md]
set text [datasheet::fill [datasheet::read_text $path] [datasheet::table $config $figures]]
set out [open $path w]
puts -nonewline $out $text
close $out
set run [llength [lmap row [dict get $config rows] {expr {[dict exists $figures [dict get $row name]] ? 1 : [continue]}}]]
puts "wrote [llength $known] rows into doc/datasheet.md, $run with figures"
