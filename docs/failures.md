# Design failures

Each failure met while building clofold, with its cause and the fix. Figures are schematic
simulations at the corner named.

## Bias chain

- **Op-amp offset of 1.65 mV at ff_hot** (0.55 % of I_REF). The NMOS loads were 1 um long and the
  NMOS threshold is 0.12 V at 105 C, so node X sat at 0.14 V and M4 left saturation; the first stage
  gain fell to about 11. Fix: loads and M6 at 0.5/8 um, X now at 0.23 to 0.35 V, offset 0.28 mV.
- **Phase margin fell to 64 deg after that change**, from the longer devices' capacitance on X.
  Fix: zero-nulling resistor raised from 8k to 37k, giving 74 to 79 deg.
- **A plain L = 8 um NMOS sink moved 9.7 % over VM = 0.25 to 0.75 V.** Drain-induced barrier
  lowering moves a weak-inversion current exponentially, and it also compressed the trim step to
  1.245 %. Fix: a cascoded sink mirror.
- **The first cascode lost saturation at VM = 0.25 V at 105 C (-4.6 %).** Fix: bottom devices at
  W/L = 1 in deep weak inversion, cascodes at W/L = 4, cascode bias drop cut to 4.2k.
- **Trim step below 1.3 %** with a 60-unit base, because the mirror gain compresses as the word
  rises. Fix: a 58-unit base (1.338 % at tt) and R set so that word 16 gives 1.5686 uA at tt.
- **Start-up took 108.6 us at tt** (limit 100 us). The filter's 33.8 pF of cap_cmim was sized
  for 5 to 10 pF of array gates, but the 1020 units add 39 pF, so the 1.57 uA sink slewed about
  75 pF at 21 mV/us. Fix: two cap_cmim (16.8 pF, 56 pF on VGB in all) and R cut to 142k for the same
  20 kHz corner: 67.8 us at tt, 79.3 us at ss_cold.

## Array and switch cells

- **Full scale 5.4 % low in the first DC run.** The long unit gates leak about 6 pA each (5.9 nA
  out of VGB at tt) and the bench's 1 MOhm VGB resistor turned that into a gate offset. Fix in the
  block bench: 100 kOhm. In the macro the filter resistor carries the same leakage; the trim
  absorbs the resulting offset at 27 C, and the trim bench prints what is left as drift.
- **Flip-flop with plain output inverters crossed at 0.73 V**, above VDDD/2, because the falling
  slave node led the rising one by 20 to 50 ps. Fix: output inverters with a strong pull-down
  (NMOS 1.0 um) and a weak pull-up (PMOS 0.25 um), so the falling gate leads.
- **Cross-coupled NOR outputs** crossed low enough but skewed 75 to 146 ps (two PMOS in series and
  the cross-coupling load). Rejected.

## Clock generator

- **Output edges too slow** (266 ps at tt, CLK96 to PH0 1.1 ns at ss_cold). The slave nodes were
  written through the master keeper's two-transistor stack and 0.3 um transmission gates, and the
  output stages were small for 72 fF. Fix: static master output inverters write the slave through
  0.6 um gates; pre-driver 0.8/1.6 um, output 2.5/5.0 um with two fingers: 175 ps at ss_cold.
- **Bench clock period 50 ps long.** ngspice's `PWL(...) r=0` repeats from time r to the last
  listed point. Fix: the clock list runs from 0 to exactly one period.

## Whole macro

- **Full scale 118.8 uA instead of 100 uA, drifting 1.2 % across the record, 41 sample errors**
  (sine at tt, first run). The operating point with `.nodeset` on the sw_ff latches left the slave
  latches of sub-DACs 2 and 3 (clock low at t = 0) metastable, with Q = QB = 1.06 V: both switches
  off, their S nodes at VDDA and the units in triode. When the first clock edges resolved them, the
  units' channel charge kicked VGB down by 21.5 mV, which the 8 us filter then carried through the
  record as +19 % of full scale. The 20 % to 80 % check on Q and QB did not see it, because the skewed
  output inverters put a metastable slave at 88 % of VDDD. Fix: the latch nodes are held with `.ic`
  while the transient's operating point is found, Q and QB are read at the transient's first point,
  and a run also fails when Q equals QB. The bits run at tt then measured 100.32 uA.
- **Low-bit cells settle slowly** (bits run at tt: 6 of 64 quarter steps more than 25 % off, bit 0
  reaching 0.24 to 0.45 of its step 10 ns after its capture, bit 2 overshooting to 3.3 units). The
  same switch pair serves every bit, so a 98 nA bit-0 cell must charge the source node of an
  8 um isolation cascode (about 20 fF through 0.3 V) while the node it leaves discharges into the
  other output: tens of ns. Not fixed in this cut; the row `cell_steps` stays open.

## Benches

- **DC code sweep at 2.4 s a code.** With the switch gates driven through kit inverters, every code
  step left Newton short of convergence and ngspice fell back to dynamic gmin stepping (about 370
  iterations a code; 9.5 min a sweep at tt). Fix: the DC netlist sets the switch gates straight at
  the rails, which is the inverters' own DC output; a code then takes tens of iterations.
- **A transient staircase as a quasi-DC sweep** did not settle in 10 ns a code (steps off by more
  than an LSB), so it was dropped. The same slow settling of the low bits shows in the bits run.
- **The full 256-code sweep found a dead DC solution.** At tt, trimmed (word 17), from code 101 on
  both outputs sat at -2.3 mV: ngspice's gmin stepping landed on a zero-current solution and the
  sweep stayed there. The CI linearity bench reads three DC points a sweep and fails on a flat
  transfer; the start-up bench (ramps and forced dead state) found only the live solution. The cause
  is not found yet.
- **One linearity sample hung in gmin stepping for 16 minutes** (ss_cold, seed 7, the trimmed
  three-point `.dc` sweep from code 0 to 255 to 127). Fix: one fresh operating point a code
  (`alter` and `op`), 20 to 45 s a sample at every corner and seed.
- **The whole-macro transient ran at 60 ps a time point** (3327 points and 190 s for 200 ns at tt)
  with reltol 1e-4 and a 0.25 ns step limit. Fix: reltol 1e-3 and a 1 ns limit for the transient
  decks (the DC benches keep 1e-4): 102 s for the same 200 ns.
