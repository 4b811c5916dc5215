* bias_gen: reference current loop and trim, sinks the master current from VM
.subckt bias_gen VDDA VSSA VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VM
* FB on the non-inverting input: negative feedback through the PMOS pass device
XOA VDDA VSSA FB VREF VG bias_opamp
XVI VDDA VSSA VG FB bias_vi
XTR VDDA VSSA VG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VM bias_trim
.ends bias_gen
