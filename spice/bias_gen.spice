* bias_gen: reference current loop and trim, sinks the master current from VM, gives the
* array's cascode bias VCAS (output, from its replica in bias_trim)
* PD (power-down, VDDD level, high = off) cuts the op-amp's bias and the sink, and turns the pass
* and trim units off (VG at VDDA); VCAS goes to VDDA
.subckt bias_gen VDDA VSSA VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VM VCAS
* FB on the non-inverting input: negative feedback through the PMOS pass device
XOA VDDA VSSA FB VREF PD VG bias_opamp
XVI VDDA VSSA VG PD FB bias_vi
XTR VDDA VSSA VG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VM VCAS bias_trim
.ends bias_gen
