* sw_cell, sw_cell2, sw_cell4: one bit slice, flip-flop and current switch pairs
* D = 1 puts the bit current on OUTP (Q = 1, QB = SP_N = 0).
* Bits 0 to 5 take sw_cell (one sw_pair), bit 6 sw_cell2 and bit 7 sw_cell4: two and four copies
* of the same pair in parallel on S, so that no pair carries more than bit 5's 3.14 uA. V(S) then
* stops at bit 5's level (0.64 V at ss_cold against 0.76 V for one pair at 12.55 uA), and the
* unit's output conductance no longer steps the MSB (systematic carry -0.04 LSB against -0.41 at
* ss_cold, benches/msb_slice.tcl). Each pair is the glitch's unit: charge follows toggled pairs.
* The copies are repeated instances (no m= on a subcircuit).
* Latch nodes for .nodeset: xff.m, xff.mb, xff.s, xff.sb.
.subckt sw_cell VDDA VSSA VDDD VSSD D CK S OUTP OUTN
xff VDDD VSSD D CK q qb sw_ff  $ QB -> SP_N, Q -> SN_N
xsw VDDA VSSA S qb q OUTP OUTN sw_pair  $ the same pair for every bit
.ends sw_cell

.subckt sw_cell2 VDDA VSSA VDDD VSSD D CK S OUTP OUTN
xff VDDD VSSD D CK q qb sw_ff  $ drives two pairs: no extra delay seen (glitch slice)
xsw VDDA VSSA S qb q OUTP OUTN sw_pair
xsw1 VDDA VSSA S qb q OUTP OUTN sw_pair
.ends sw_cell2

.subckt sw_cell4 VDDA VSSA VDDD VSSD D CK S OUTP OUTN
xff VDDD VSSD D CK q qb sw_ff  $ drives four pairs: fit residual under 0.1 fC (glitch slice)
xsw VDDA VSSA S qb q OUTP OUTN sw_pair
xsw1 VDDA VSSA S qb q OUTP OUTN sw_pair
xsw2 VDDA VSSA S qb q OUTP OUTN sw_pair
xsw3 VDDA VSSA S qb q OUTP OUTN sw_pair
.ends sw_cell4
