# Writes the datasheet's plots doc/dnl_tt.png, doc/inl_tt.png and doc/trim_words.png from a sign-off run.
# usage: tclsh doc/datasheet_plots.tcl RUN_NAME SPEC_FOLDER ?-linearity RUN? ?-data DIR?
#   SPEC_FOLDER holds the run's bench folders (build/signoff/clofold/spec); -linearity names the
#   linearity run at tt (default tt_sample_1); -data is where the plots' data go (default build/plots).
#   Needs gnuplot.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spectrum.tcl]
source [file join $root tcl linearity.tcl]
source [file join $root tcl trim.tcl]

if {[llength $argv] < 2 || [llength $argv] % 2} {
    puts stderr "usage: tclsh doc/datasheet_plots.tcl RUN_NAME SPEC_FOLDER ?-linearity RUN? ?-data DIR?"
    exit 1
}
set options [dict merge [dict create -linearity tt_sample_1 -data [file join $root build plots]] [lrange $argv 2 end]]
lassign $argv run spec
set work [dict get $options -data]
file mkdir $work

proc read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the group currents of one DC point: dict P_B -> A
proc group_currents {path} {
    set data [spectrum::read_columns $path]
    set currents {}
    foreach name [dict keys $data] {
        if {[regexp {^i\(vprobe(\d+_\d+)\)$} $name -> group]} {
            set values [dict get $data $name]
            if {[llength $values] != 1} {
                error "$path holds [llength $values] operating points, expected one"
            }
            dict set currents $group [lindex $values 0]
        }
    }
    if {[dict size $currents] != 32} {
        error "$path holds [dict size $currents] group currents, expected 32"
    }
    return $currents
}

# printed figures of a bench's log, in order
proc printed {text name} {
    return [lmap {- value} [regexp -all -inline "(?m)^$name = (\\S+)$" $text] {set value}]
}

# DNL and INL at tt: each transfer rebuilt from its group currents, as the bench built it
set folder [file join $spec linearity [dict get $options -linearity]]
set log [read_text [file join $folder command.log]]
set shapes {}
foreach name {untrimmed trimmed} printed_dnl [printed $log dnl_lsb] printed_inl [printed $log inl_lsb] {
    if {$printed_dnl eq "" || $printed_inl eq ""} {
        error "$folder/command.log does not hold dnl_lsb and inl_lsb twice"
    }
    set transfer [linearity::from_groups [group_currents [file join $folder ${name}_255.txt]] \
        [group_currents [file join $folder ${name}_0.txt]]]
    set shape [linearity::transfer $transfer]
    foreach figure {dnl inl} bench [list $printed_dnl $printed_inl] {
        set worst [expr {abs([lindex [linearity::worst [dict get $shape $figure]] 1])}]
        if {abs($worst - $bench) > 1e-5 * max($bench, 1e-3)} {
            error "$name $figure rebuilt at [format %.6g $worst] LSB, the bench printed $bench"
        }
    }
    dict set shapes $name $shape
}
set words [printed $log trim_word]
set out [open [file join $work linearity.dat] w]
for {set code 0} {$code < 256} {incr code} {
    set line [list $code]
    foreach name {untrimmed trimmed} {
        lappend line [lindex [dict get $shapes $name inl] $code] \
            [if {$code} {lindex [dict get $shapes $name dnl] [expr {$code - 1}]} else {string cat NaN}]
    }
    puts $out [join $line " "]
}
close $out

# full scale against the trim word at each corner's process, 27 C and 1.2 V: the master current of
# the characteristic's deck, scaled to the tester's reading at word 16, and the tester's readings
set trim_plots {}
set spread {}
foreach corner {tt ss_cold ff_hot} {
    set folder [file join $spec trim ${corner}_temp_27_vdd_1.2]
    set sweep [spectrum::read_columns [file join $folder words.txt]]
    set master [trim::whole_words [spectrum::column $sweep v(word)] [spectrum::column $sweep i(vmasters)] 32]
    set readings {}
    foreach path [lsort -dictionary [glob -nocomplain -directory $folder trim_w*.log]] {
        regexp {trim_w(\d+)\.log$} $path -> word
        dict set readings $word [trim::read_current $path $word]
    }
    if {![dict exists $readings 16]} {
        error "$folder holds no reading at word 16"
    }
    set scale [expr {[dict get $readings 16] / [lindex $master 16]}]
    set out [open [file join $work trim_$corner.dat] w]
    for {set word 0} {$word < 32} {incr word} {
        puts $out "$word [expr {1e6 * $scale * [lindex $master $word]}]"
    }
    close $out
    set out [open [file join $work trim_${corner}_read.dat] w]
    dict for {word value} $readings {
        puts $out "$word [expr {1e6 * $value}]"
        lappend spread [expr {100.0 * abs($scale * [lindex $master $word] / $value - 1.0)}]
    }
    close $out
    lappend trim_plots $corner
}

set title "clofold at [string map {_sample_ {, mismatch sample }} [dict get $options -linearity]], $run\\narray extracted, bias chain and switch pairs from their schematics"
set script [file join $work datasheet_plots.gp]
set gp [open $script w]
puts $gp "set terminal pngcairo size 640,360 font 'sans,9'
set termoption noenhanced
set datafile missing 'NaN'
set grid
set key top right
set xrange \[0:255\]
set xtics 32
set xlabel 'code'
set output '[file join $root doc dnl_tt.png]'
set title \"$title\"
set ylabel 'DNL (LSB)'
plot '[file join $work linearity.dat]' using 1:3 with steps lw 1.2 title 'untrimmed (word 16)', \\
     '' using 1:5 with steps lw 1.2 dt 2 title 'trimmed (word [lindex $words 0])'
set output '[file join $root doc inl_tt.png]'
set ylabel 'INL (LSB)'
plot '[file join $work linearity.dat]' using 1:2 with lines lw 1.2 title 'untrimmed (word 16)', \\
     '' using 1:4 with lines lw 1.2 dt 2 title 'trimmed (word [lindex $words 0])'
set output '[file join $root doc trim_words.png]'
set title \"clofold full scale against TRIM at 27 C and 1.2 V, $run\\nlines: bias chain (schematic), scaled at word 16; points: trim search (array extracted)\"
set xrange \[0:31\]
set xtics 4
set xlabel 'TRIM word'
set ylabel 'full scale, IOUTP at code 255 (uA)'
set key bottom right
plot 100 with lines lc 'black' dt 3 title '100 uA', \\"
set items {}
foreach corner $trim_plots color {'#1f77b4' '#d62728' '#2ca02c'} {
    lappend items "'[file join $work trim_$corner.dat]' using 1:2 with lines lw 1.2 lc rgb $color title '$corner at 27 C, 1.2 V'"
    lappend items "'[file join $work trim_${corner}_read.dat]' using 1:2 with points pt 7 ps 0.8 lc rgb $color notitle"
}
puts $gp "     [join $items ", \\\n     "]"
close $gp
exec gnuplot $script
puts "wrote doc/dnl_tt.png, doc/inl_tt.png and doc/trim_words.png from $spec ($run); the scaled characteristic lies within [format %.3f [tcl::mathfunc::max {*}$spread]] % of the tester's readings"
