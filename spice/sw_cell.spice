* sw_cell: one bit slice, flip-flop and one current switch pair, the same cell for all 32
* D = 1 puts the bit current on OUTP (Q = 1, QB = SP_N = 0).
* Every bit, 98 nA (bit 0) to 12.55 uA (bit 7), switches through one sw_pair: V(S) rises with the
* bit's current, and the group's cascode in cs_array (VCAS from bias_trim's replica) keeps the
* units' drains G{p}_{b} where they are, so V(S) no longer steps the MSB (systematic carry
* benches/msb_slice.tcl). Each cell is the glitch's unit: charge follows toggled cells.
* Latch nodes for .nodeset: xff.m, xff.mb, xff.s, xff.sb.
.subckt sw_cell VDDA VSSA VDDD VSSD D CK S OUTP OUTN
xff VDDD VSSD D CK q qb sw_ff  $ QB -> SP_N, Q -> SN_N
xsw VDDA VSSA S qb q OUTP OUTN sw_pair  $ the same pair for every bit
.ends sw_cell
