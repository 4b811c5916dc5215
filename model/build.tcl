# make model-build: the Verilator build of the record bench around the model (four phases, eight
# bits) in build/model/obj_4_8, with the stamp of its sources and command; the model benches' runs
# use it while the stamp is that of their own sources (model::build), else build their own.
source [file join [file dirname [file normalize [info script]]] model.tcl]
model::build_shared 4 8
puts "model build: [file normalize [model::shared_obj 4 8]], stamp [model::build_stamp 4 8]"
