* sw_cell: one bit slice, flip-flop and current switch pair
* D = 1 puts the bit current on OUTP (Q = 1, QB = SP_N = 0).
* Latch nodes for .nodeset: xff.m, xff.mb, xff.s, xff.sb.
.subckt sw_cell VDDA VSSA VDDD VSSD D CK S OUTP OUTN
xff VDDD VSSD D CK q qb sw_ff  $ QB -> SP_N, Q -> SN_N
xsw VDDA VSSA S qb q OUTP OUTN sw_pair  $ same pair for every bit
.ends sw_cell
