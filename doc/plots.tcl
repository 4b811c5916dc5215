# Writes the README's plots from a sine run at one corner: the spectrum of the 64-sample record and
# the differential output over three samples beside the four-phase staircase. Needs gnuplot.
# usage: tclsh doc/plots.tcl ?RUN_FOLDER? (default: the folder that `make sim` leaves)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spectrum.tcl]
source [file join $root benches codes.tcl]

set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff clofold.sim.sine spec sine tt]}]
set data [spectrum::read_columns [file join $run record.txt]]
set work [file join $root build plots]
file mkdir $work

set times [spectrum::column $data time]
set diff [lmap p [spectrum::column $data v(ioutp)] n [spectrum::column $data v(ioutn)] {expr {($p - $n) / 1000.0}}]
lassign [codes::record_window] start stop
set uniform [spectrum::resample $times $diff $start $stop 4096]
set carrier [spectrum::bin $uniform 5]

set out [open [file join $work spectrum.dat] w]
for {set k 1} {$k <= 64} {incr k} {
    puts $out "[expr {$k * 0.375}] [spectrum::dbc [spectrum::bin $uniform $k] $carrier]"
}
close $out

# three samples from the record's start: the output and the expected quarter steps
set record [codes::sine_record [expr {$codes::record_first + $codes::record_length + 1}]]
set first $codes::record_first
set out [open [file join $work steps.dat] w]
set t0 [codes::launch $first]
set t1 [codes::launch [expr {$first + 3}]]
foreach t $times y $diff {
    if {$t >= $t0 && $t <= $t1} {
        puts $out "[expr {($t - $t0) * 1e9}] [expr {$y * 1e6}]"
    }
}
close $out
set full_scale [spectrum::mean $times [lmap p [spectrum::column $data v(ioutp)] n [spectrum::column $data v(ioutn)] {expr {($p + $n) / 1000.0}}] $start $stop]
set out [open [file join $work staircase.dat] w]
set steps [spectrum::staircase $record $first 4]
for {set i 0} {$i < 12} {incr i} {
    set n [expr {$first + $i / 4}]
    set edge [expr {([codes::clock_edge [codes::capture_edge $n [expr {$i % 4}]]] - $t0) * 1e9}]
    set next [expr {$edge + $codes::t96 * 1e9}]
    set level [expr {1e6 * $full_scale * (2.0 * [lindex $steps [expr {$i + 1}]] / 255.0 - 1.0)}]
    puts $out "$edge $level\n$next $level"
}
close $out

set script [file join $work plots.gp]
set gp [open $script w]
puts $gp "set terminal pngcairo size 640,360 font 'sans,9'
set output '[file join $root doc sine_spectrum_tt.png]'
set title 'clofold sine record at tt, array extracted: IOUTP - IOUTN, 64 samples, rectangular window'
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-90:15\]
set grid
set key top right
plot '[file join $work spectrum.dat]' using 1:(-90):(0):(\$2 + 90) with vectors nohead lw 2 title 'DFT bins (carrier 1.875 MHz, image 22.125 MHz)'
set output '[file join $root doc quarter_steps_tt.png]'
set title 'clofold at tt, array extracted: output over three samples and the four-phase staircase'
set xlabel 'time from the launch of sample 2 (ns)'
set ylabel 'IOUTP - IOUTN (uA)'
set autoscale y
plot '[file join $work steps.dat]' using 1:2 with lines lw 1.5 title 'transistors', \\
     '[file join $work staircase.dat]' using 1:2 with lines dt 2 title 'ideal quarter steps'"
close $gp
exec gnuplot $script
puts "wrote doc/sine_spectrum_tt.png and doc/quarter_steps_tt.png from $run"
