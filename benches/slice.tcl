# Shared parts of the design-aid decks (glitch_slice.tcl, msb_slice.tcl): the kit's corners as
# these decks name them, the run folder with its .spiceinit, the ngspice run and its printed values.

namespace eval slice {
    variable kit $::env(PDK_ROOT)/ihp-sg13g2
    # name -> MOS, resistor and capacitor libraries, VDD, temperature (sf and fs as the crossings)
    variable corners {
        tt      {mos_tt res_typ cap_typ 1.2 27}
        ss_cold {mos_ss res_wcs cap_wcs 1.08 -40}
        ff_hot  {mos_ff res_bcs cap_bcs 1.32 105}
        sf      {mos_sf res_typ cap_typ 1.2 27}
        fs      {mos_fs res_typ cap_typ 1.2 27}
    }
}

# {mos res cap vdd temp} of a corner; an unknown name fails with the usage
proc slice::corner {name usage} {
    variable corners
    if {![dict exists $corners $name]} {
        error "usage: $usage"
    }
    return [dict get $corners $name]
}

# The kit's model lines of a corner
proc slice::models {mos res cap} {
    variable kit
    return [list ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib $mos" \
        ".lib $kit/libs.tech/ngspice/models/cornerRES.lib $res" \
        ".lib $kit/libs.tech/ngspice/models/cornerCAP.lib $cap"]
}

# Make the run folder with the .spiceinit that loads the kit's compiled models
proc slice::folder {folder} {
    variable kit
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck"
    foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
        puts $out "osdi $kit/libs.tech/ngspice/osdi/$lib.osdi"
    }
    close $out
}

# Write the deck into the folder, run ngspice there and return the log; an error line fails
proc slice::run {folder name lines} {
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out [join $lines \n]
    close $out
    cd $folder
    catch {exec ngspice -b $deck >& $name.log}
    set in [open $name.log]
    set log [read $in]
    close $in
    if {[regexp {(?m)^.*(Error|aborted|too small).*$} $log line]} {
        error "ngspice failed: $line"
    }
    return $log
}

# A value printed as "name = value" in the log
proc slice::value {log name} {
    if {![regexp -nocase "(?m)^[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $log -> value]} {
        error "no value of $name in the log"
    }
    return $value
}
