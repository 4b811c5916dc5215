# Design failures

Each failure met while building clofold, with its cause and the fix. Figures are schematic
simulations at the corner named.

Commits named here other than 44b6cec to c2fb569 and 9c1594a (9a21b87, a0516ec, 5565329, 324915f,
7f4dafe, 20d6b04, 6a46f2d, ced4d2b, e4068d5) were development commits folded into 9c1594a when the
work landed; they are not in this repository's history, and their runs cannot be repeated from it.
Their figures are kept as the record of the run that made them.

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
- **A linearity sample's DC point was a transient's end, not a DC solution** (R36). `signoff sim
  signoff/clofold.toml linearity --corner ss_cold --samples 16 --seed 2026`: at sample 20260007 the
  untrimmed point at code 255 (points.sp, trim word 16) failed dynamic gmin stepping, true gmin
  stepping (singular matrix at xbias.xoa.z, the rppd resistors past their vmax) and source
  stepping, and ngspice fell back to its transient op, 10 us from zero, which ended with VGB at
  0.595 V against VM's 0.527 V, the bias still settling (about 21 % of full scale). The bench's
  superposition check caught it (79 LSB) and the run failed, so nothing wrong was printed, but the
  row depended on the draw. The same point converged in a run of the same deck without `noopiter`
  (by hand), and in the trim search's deck (the netlist without its probes): which point fails
  depends on the path that gmin stepping takes from zero, and any change to the netlist reorders
  the draws. A second `op` in a session starts from zero again (ngspice's first iteration sets
  every device to its junction start), so the previous solution is no start. Fix: every DC deck
  (the trim search, the linearity points, the trim characteristic and drift, the model's DC run,
  the array bench) starts each operating point from a `.nodeset` of the bias loop's 13 nodes
  (`bench::loop_nodes`, named once in `benches/common.tcl`) at the converged solution of `loop.sp`:
  the bias chain and filter of the same netlist, in the same order and so with the same mismatch
  draws, and 16 master units at VM in place of the array (0.9 CPU seconds at ss_cold). ngspice
  holds the nodes there in its first iterations and then lets them go. With it, `signoff sim
  signoff/clofold.toml linearity --samples 16 --seed 2026` (schematic bias chain, extracted array,
  on dee0230 at tt and dc50c84 at ss_cold and ff_hot, the same linearity code) converged at every
  point of all 48 runs, with no transient op and no failed stepping in any log: sample 20260007 at
  ss_cold DNL 0.129 / 0.128 LSB untrimmed / trimmed, superposition within 0.00014 LSB; worst over
  the samples DNL 0.1755 / 0.2149 / 0.1500 LSB and INL 0.1244 / 0.1535 / 0.1060 LSB at tt / ss_cold
  / ff_hot. The seven ss_cold samples that had converged before (20260001 to 06 and 08) gave the
  same DNL, INL and trim words to the sixth digit. And a transient-op fallback is now a failed point: ngspice's note 'Transient
  op started' in a run's log or a session point's output fails the bench with the deck, the trim
  word and the code and the steppings that failed (`bench::op_check`; batch decks with several
  points echo a mark before each, and ngspice's stdout goes line by line so that its notes land
  after their mark), with tests on that sample's transcript and on ngspice itself
  (`tests/bench.test`, `op-*`). The transient decks (startup, powerdown, trim_settle) get the check
  and no nodeset: a nodeset also seeds the transient's own operating point, and would pull the
  forced-dead, zero-current and power-down starts towards the live state. Their operating points
  converged at tt, ss_cold and ff_hot (`signoff sim` on 1a3829c, 33 logs, no transient op, no failed
  stepping), with the figures of the CI run of ee25dbb. The trim bench at ss_cold with `--seed
  2026` (nominal and 16 samples, on abff6b3) converged at every point too: fs_error_trimmed 0.321 %
  as in that CI run, 0.497 % worst over the samples.
- **The whole-macro transient ran at 60 ps a time point** (3327 points and 190 s for 200 ns at tt)
  with reltol 1e-4 and a 0.25 ns step limit. Fix: reltol 1e-3 and a 1 ns limit for the transient
  decks (the DC benches keep 1e-4): 102 s for the same 200 ns.
- **Breakpoint-free stimulus stopped the whole-macro transient on 'timestep too small'** (open).
  The sine record's 15,352 time points at tt are set by the CLK96 PWL's 1,056 corners, so sources
  without breakpoints were tried over the first 0.3 us of the sine deck at tt (hand runs of the
  record.sp that `signoff sim` writes, extracted array, stimulus alone changed; ngspice `rusage all`,
  PWL: 1,631 points, 292 rejected, 242 s with the operating point). Every one stopped between 26
  and 187 ns, each time 0.1 to 0.4 ns before a CLK96 or D edge, with the step cut to 1e-21 s on a
  buffer node: a tanh edge with the ramp's slope (62 ns); the ramp with corners rounded over 2.5 %
  (26 ns), and with itl4=40 (72 ns), trtol=1 (31 ns), a 0.5 ns (104 ns) or 0.25 ns step limit
  (187 ns, and only 35 % fewer points there); the 1 % corners with a 0.25 ns limit (67 ns); a
  96 MHz sine through two more kit buffers (64 ns). Cause, as read from the logs: with no breakpoint
  the step runs up to its 1 ns limit between edges and lands inside the next one; Newton then fails
  and no smaller step recovers, where a PWL corner resets the integration order and cuts the step
  before the edge. One breakpoint 150 ps before each edge (a PWL of zeros on its own node) beside
  the smooth sources ran the window (1,080 points, 322 rejected, 208 s), but the whole record
  stopped the same way at 0.90 us (3,335 points, 1,027 rejected, 606 s). Fix, not made yet: the
  records keep the PWL (`codes::record_kind reference`); the smooth sources and the `stimulus`
  bench that holds them to the PWL's edges are in `benches/codes.tcl` and `benches/stimulus.tcl`.

## cs_array layout

Drawn by `layout/cs_array.tcl` (`make layout`); DRC and LVS by `signoff run signoff/cs_array.toml`,
capacitances from `signoff extract signoff/cs_array.toml` (extracted) and the array bench at tt.

- **M3.c1, 36 errors: metal3 endcap over via2.** The S buses and the VGB headers stopped flush with
  their last via. Fix: every metal line ends 0.05 um past its last via.
- **LU.a, 656 errors: p+ more than 20 um from an n-well tie.** The n-well tap ring alone leaves the
  middle columns of a 212 um wide array too far. Fix: five n-well tap strips between unit columns
  (before map rows 3, 6, 9, 12 and 15, 1.5 um each), placed symmetrically so that every group's
  centroid stays at the grid centre; the map's `site_xy` carries the gaps, so netlist, layout and
  the placement tests use the same coordinates.
- **S nets coupled 0.6 pF to VGB in the first cut** (extracted wiring, S to VDDA and VGB 663 fF in
  all). The eight metal2 drain tracks of each column ran over the unit gates' poly and gate
  contacts. Moving them to metal3 gained only 4 % (636 fF). Fix: a VSSA metal2 shield band under
  the tracks (348 fF); then each drain's metal1 stub over its channel, about 0.24 fF/um to the gate
  contacts beside it, became a metal2 stub from a via on the drain contact (215 fF). The array
  bench then read 582 fF from the S nets to VDDA, n-well and VGB with devices, against 408 fF for
  the schematic.
- **M2.a, 260 errors, and M2.e, 1016 errors: slivers and spacing of the shield.** The holes around
  the drain stubs left 0.02 to 0.1 um of band at their ends, and a 0.2 um stub beside the band
  needs 0.24 um over a run longer than 1 um. Fix: band edges at -5.385 and -0.95 um from the cell
  centre, holes 0.24 um clear of each stub.
- **VGB against drain-gate coupling at 191 x, not 200 x** (array bench at tt, extracted: VGB 58.9 pF
  with bias_filter, S to VGB 308 fF, of which the schematic's devices give 241 fF, 245 x). What is
  left of the wiring, about 0.08 fF a unit whatever its bit, is the kit cell's own drain contact
  and gate contact metal beside the gate poly; the VGB headers were moved onto the ring rows, off
  the drain tracks (188 x before). Not fixed further.

## cs_array with cascoded groups

The array redrawn with one PMOS cascode a group (`layout/cs_array.tcl`, `make layout`): DRC and LVS
by `signoff run signoff/cs_array.toml --only drc,lvs` while drawing, figures by the array bench on
the extracted array (`signoff sim signoff/cs_array.toml array --corner tt --samples 0`, or the
nominal runs of `signoff run signoff/cs_array.toml`), all with a stand-in VCAS in an uncommitted
copy of `spice/bias_gen.spice` (two diode-connected PMOS from VDDA, rhigh to VSSA, 3 pF of
cap_cmim), since the bias chain's VCAS replica was not built yet. The signoff run of d07d5f6 with
the final stand-in (two 0.5/30 um diodes) ended SIGNOFF PASS in 734 s (`-j 2`): DRC no
violation, LVS 1238 devices and 37 ports, the bit-1 layout fault caught by LVS, 76 extracted
cascode devices, S nets within 2.48 % of their counterparts, ripple sum at most 0.963 pF
(ss_cold), array DNL at most 0.225 / 0.258 / 0.196 LSB at tt / ss_cold / ff_hot over 16 samples.

- **LVS: "the port VCAS has no label on a drawn shape of the top cell".** The label's height came
  from a variable that the VSSA shield's via loop reuses, so it landed on the top substrate-ring
  row, off the metal5 line, and Magic moved it to space. Fix: the VCAS line's height in a variable
  of its own.
- **M1.d, 84 errors: lone metal1 under 0.09 um².** The kit cell's bottom gate contacts (0.46 x 0.16
  um) and the stripes of the 0.3 um fingers (0.26 x 0.16 um). Fix: each cascode's bottom contacts
  joined by a metal1 bar (0.6 um long for one finger); the one-finger stripes carry via pads.
- **V1.c, 48 errors, and V1.c1, 8: via1 on a 0.3 um finger's stripe**, 0.16 um tall against the 0.19
  um cut. Fix: a one-finger cascode takes its via1s on metal1 pads beside its stripes, 0.35 um
  outward for S and inward (0.1 um lower) for G, where its gate bar does not pass.
- **M1.b, 48 then 24 errors: notches and corners** between those pads, the stripes, the top gate bar
  and the joined bottom contacts (0.07 um notches, 0.14 to 0.16 um corners). Fix: each pad abuts its
  stripe and stays 0.27 um clear of both bars.
- **Cnt.c, 4 errors:** the cascode columns' n-well tap strips ended their contacts flush with the
  diffusion. Fix: the contacts stop 0.1 um short of each end.
- **Units in triode with VCAS 0.52 V under VDDA** (`signoff sim` at tt with the array bench of
  685695f). The cascode's V_SG is 0.40 V at tt (0.3 um x 2^b by 0.5 um at 98 nA x 2^b), so with the
  stand-in first set 0.52 V under VDDA the group nodes sat 117 mV under VDDA: full scale 83.0 uA at
  trim word 16, and the units' gate-drain capacitance near its triode value (group nodes to VGB 13.5
  pF at 1 MHz). At 0.63 V under VDDA: 204 mV of unit headroom, full scale 96.9 uA, group nodes to
  VGB 2.03 pF and a ripple sum of 2.31 pF (S nets 0.104, group nodes 2.20) against 1.0 pF. At 0.74 V
  under VDDA: 299 mV, 98.2 uA, 0.444 pF and 0.957 pF (S nets 0.104, group nodes 0.853).
- **ripple_cap 1.55 pF at ss_cold with VCAS 0.74 V under VDDA at tt** (`signoff run
  signoff/cs_array.toml` on 685695f, stand-in of two 0.5/14 um diodes): the plain diode's V_SG does
  not track the cascode's V_SG plus the unit's V_dsat, so at ss_cold the group nodes sat 188 mV
  under VDDA and their coupling to VGB rose to 1.11 pF (0.44 pF at tt, 0.37 pF at ff_hot); full
  scale 88.8 uA at word 16. The rows held at tt (0.957) and ff_hot (0.860). Fix here: the stand-in's
  diodes 0.5/30 um, VCAS 0.86 / 0.77 / 0.98 V under VDDA at tt / ss_cold / ff_hot, the units'
  headroom then 397 / 260 / 585 mV and the cascodes' (V(G) - V(S)) 270 / 185 / 318 mV, the ripple
  sum 0.885 / 0.963 / 0.839 pF (nominal run of each corner in the signoff run of d07d5f6). Left to
  the bias chain: the ripple row needs the units about 0.26 V or more from VDDA at ss_cold, more
  than the unit-headroom budget's V_dsat + 30 mV (about 0.2 V), since the long unit's gate-drain
  capacitance leaves its triode value slowly (about 1.1 fF a unit at 188 mV, 0.4 fF at 260 mV or
  more); the VCAS replica must hold that at every corner while leaving the cascode its own V_dsat +
  30 mV.

## Switch cell glitch

The charge a switch cell adds to IOUTP - IOUTN when it turns on or off, from
`benches/glitch_slice.tcl` (bits 0, 2, 5 and 7 of one sub-DAC fed by real units from a 16-unit
master, schematic; q_on and q_off fitted over the eight steps with the output's delay fitted apart,
window as in the bits bench).

- **First cut: -2.99 fC a cell turning on, +2.62 fC a cell turning off** (slice at tt; the CI run of
  8767ff7 read -2.8 and +2.9 fC from the tt sine record, HD3 -44.7 dBc, and 6 / 6 / 4 missed
  `cell_steps`). The isolation cascode (8 um, ng=2) gives its source node several fF, and that node
  swings from the cascode's V_SG when on to the output level when off (0.27 to 0.48 V at tt); the
  switch (2 um) adds its channel and overlap charge. The side turning on takes that charge out of
  its own bit current (bit 0 reached 0.36 of its step 10 ns after the capture), the side turning off
  gives its charge to the other output.
- **Smaller devices alone: -1.44 / +1.59 fC** (switch 1 um, cascode 2/0.13 um, slice at tt). A
  4/0.13 um cascode with the 2 um switch left -3.1 fC at bit 2. Halving the node capacitance halves
  the part that follows the node's swing; the switch's own charge stays. Not enough.
- **Cross-gated dummies with the 2 um switch and 4/0.13 um cascode** (dummy 4 um, gate at the other
  side's switch gate, drain and source on the drain node): -0.09 / -0.14 fC at tt, but -0.69 / +0.05
  at ss_cold and +1.18 / -0.73 at ff_hot, where bit 0 overshot to 1.32 of its step (a miss of
  `cell_steps`). The dummy's charge follows the gate swing (VDDD), the charge it cancels follows
  the node's swing, which is 0.43 V at ss_cold and 0.13 V at ff_hot: with more node capacitance the
  two part more across corners.
- **Fix: switch 1 um, cascode 2/0.13 um, dummy 2 um**: slice -0.11 / -0.05 fC at tt, -0.40 / +0.13
  at ss_cold, +0.52 / -0.33 at ff_hot; bit 0 at 1.00, 1.02 and 1.08 to 1.15 of its step 10 ns after
  the capture. A 1 um dummy left -0.36 / +0.18 at tt. The cost is V(S): bit 7 at 0.762 V at ss_cold
  (slice) against 0.68 V before, inside the headroom limit of 0.81 V.
- **Whole macro with the fix** (schematic, `signoff sim signoff/clofold.toml BENCH --corner C` on
  commit 9a21b87): bits at tt 0 missed steps, glitch -0.127 / +0.022 fC (output delay 0.70 ns,
  worst single cell 0.25 fC); at ss_cold 0 missed steps, -0.291 / +0.064 fC (delay 1.06 ns, worst
  cell 0.57 fC). Sine SFDR 54.82 dBc at tt and 54.23 dBc at ff_hot (44.87 and 44.10 before), first
  image -42.12 and -42.16 dBc, power 166.9 and 193.2 uW, 0 sample errors.
  bits at ff_hot: 0 missed steps (worst 0.22 of a step), +0.356 / -0.303 fC (delay 0.55 ns, worst
  cell 0.60 fC). Sine at ss_cold: SFDR 54.41 dBc, first image -42.20 dBc, power 144.8 uW, 0 sample
  errors. Linearity at ss_cold, 2 samples: DNL 0.27 to 0.40 LSB, INL 0.14 to 0.25 LSB, least
  headroom 305 mV. Startup at tt: 67.8 us, end error 0.012 %. Ripple not rerun yet.

## Trim mismatch, the zero-current state and the crossings

- **Trim DNL up to 0.33 step with unit mismatch** (trim bench, 16 fixed-seed samples at tt,
  schematic; budget 0.2 step). Drawn one instance a unit, the 0.5/4 um units at 84 nA mismatch by
  about 1.7 %, and a carry swaps up to 15 units for 16. The trimmed full scale still met 1 % (worst
  0.65 %). Fix: each segment unit is four base units, two legs of two in series (same W/L and
  current, half the mismatch); the base stays single units, as its mismatch only moves the
  untrimmed full scale. Then 0.021 to 0.100 step at tt over the same 16 seeds, step 1.284 to
  1.336 %, phase margin 70 deg at tt. Rejected first: segment units of one 1/8 um device, whose step
  fell to 1.22 % (the wider device carries less than four 0.5/4 units), and all trim and pass units
  at 1/8 um, which left the op-amp 49 to 52 deg of phase margin (limit 55).
- **The trim characteristic on the whole DC netlist took 68 to 348 s a sweep**, in gmin stepping
  at the carries, even with the bits ramped in four sub-steps a word. Fix: the characteristic is
  the master current of the bias chain and filter with 16 master units at VM, in the DC netlist's
  own order so that the mismatch draws are the same (the bench fails unless the sink's gate voltage
  at word 16 equals that of the trim search's deck): 4 s. At tt (nominal, single units) its range
  (-21.44 % / +20.05 %) agrees with the whole netlist's sweep (-21.31 % / +19.93 %) within 0.13 %.
- **One trimmed sample read 5.09 % of drift over temperature** (tt, seed 4, single trim units):
  the `.dc temp` sweep jumped by up to 7 % between neighbouring 5 C points below 0 C, so this is
  not a drift. Not explained; with the segment units of four, the 16 samples at tt read 0.15 to
  0.81 % and smooth.
- **The zero-current DC state (both outputs at -2.3 mV) did not come back.** The first cut's own
  sweep (tt, word 17, 0 V ammeters, index-to-code PWL, `.dc` from code 0 to 255 on the unchanged
  cells) stayed on the live solution at all 256 codes (2105 s of CPU); operating points from
  `.nodeset` at the dead guesses (bias loop off; op-amp bias off too; outputs at -2.3 mV) at code
  101 both converged to the live state (VG 0.762 V, FB 0.300 V, op-amp PB 0.770 V, S 0.728 V, D1
  0.300 V, X 0.293 V, NC 0.287 V, NS 0.262 V, VM 0.668 V, VGB 0.669 V). No DC state of this
  circuit can hold both outputs below ground: 4.6 uA would have to leave the terminations into the
  macro, and no node of it lies below VSSA to take it, so the reported state was a false
  convergence of gmin stepping. A transient started from it (every bias node at its off rail, the
  op-amp's inner nodes, the 32 array drains at VSSA and both outputs at -2.3 mV) is the start-up
  bench's fourth run: it starts at -4.6 uA and settles at 98.946 uA in 73.7 us at tt, the same end
  as the ramps (startup at tt, schematic).

## Whole macro with the new switch cell and the extracted array

- **MSB DNL 0.745 LSB at ss_cold** (linearity, 16 samples, `.ci/run` on commit a0516ec,
  10 of 48 ss_cold values and one tt value over 0.5 LSB, all at code 127). The smaller switch and
  2/0.13 um isolation cascode of the glitch fix raise V(S) of bit 7 and give less output
  resistance, so the systematic MSB step of R3 grows; the two-sample check at ss_cold had read
  0.40 LSB. `benches/msb_slice.tcl` (one sub-DAC at DC, nominal devices, every pair on) puts the
  systematic carry to code 128 at -0.41 LSB at ss_cold, -0.21 at tt and -0.13 at ff_hot (the first
  cut's 2 um switch and 8 um cascode: -0.23 at ss_cold). V(S) runs from 0.49 V (bit 0) to 0.76 V
  (bit 7) at ss_cold: the switch's drop (0.11 V at 12.55 uA) and the cascode's V_SG both grow
  with the current of one pair, and the unit's g_ds/I (2.59 %/V) turns the 12.55 uA bit's higher
  V(S) into a current 0.4 LSB short. No pair of identical cells can hold both: the glitch wants
  small devices, an even V(S) wants devices scaled to the current. A longer cascode, the idea
  noted first, raises V_SG and does not help.
  Fix: the cell of bit 6 holds two and that of bit 7 four identical sw_pair segments in
  parallel on their S net (`sw_cell2`, `sw_cell4`), so no pair carries more than bit 5's 3.14 uA and
  V(S) stops at 0.64 V at ss_cold. Systematic carry -0.042 / -0.026 / -0.019 LSB at ss_cold / tt /
  ff_hot, -0.025 and -0.027 at the sf and fs crossings (msb_slice). Linearity at ss_cold over 16
  samples with the array extracted (`signoff sim ... linearity --corner ss_cold --samples 16` on
  commit 5565329): DNL 0.054 to 0.393 LSB, INL 0.058 to 0.201 LSB, least headroom 422 mV. The
  flip-flop drives the four pairs of bit 7 with no delay of its own: in the glitch slice
  (`benches/glitch_slice.tcl`, now with bit 7's four pairs) the fit of one charge a pair and one
  delay leaves at most 0.1 fC on any step. The glitch is now counted a pair (bits 6 and 7 turn
  two and four on or off): bits at ff_hot 0.454 fC, at ss_cold 0.388 fC, at tt 0.208 fC, with
  trtol=15 (below); 0 missed steps at all three.
  The copies were first an `m=` on the sw_pair instance, which the specification rules out for a
  subcircuit of our own (ngspice can drop it silently). Here ngspice kept it (V(S) of a 4-pair cell
  at 12.55 uA read 0.534 V, bit 5's level, against 0.668 V for one pair, tt), so the CI run of
  324915f stands for the circuit; the copies are now repeated instances (commit 7f4dafe), and
  msb_slice gives the same carries to four digits.
- **sine and ripple did not finish in 40 minutes** in the same CI run, with the array extracted and
  two crossings runs beside CI on the 8 cores. bits took 733 / 1027 / 746 s of CPU (355 / 412 /
  345 s on the first cut's schematic). Over the first 0.3 us of the sine record at ss_cold the
  extracted array costs no more than its schematic (233 against 225 s, `rusage` of ngspice, two
  runs side by side): the matrix load is 93 % of the time, 1,206 array devices are 60 % of the load,
  and the extracted netlist adds only 622 capacitors. The long CPU times in CI came from ten
  simulations sharing eight cores and 8 MB of L3. Tried: KLU instead of Sparse 1.3 (225 against
  272 s, the saving in the factor and solve), trap instead of gear (168 s) and trtol=15 (154 s).
  trtol=15 stopped the sine at tt on 'timestep too small' at 0.78 us (signoff sim on commit
  5565329); gear stays, as it is what SG13G2's 'timestep too small' asks for; KLU is not taken
  until a whole record has run with it. Fix: the whole-macro benches get 75 minutes (bits 40),
  and CI runs alone on the machine. The clean-clone CI run of 324915f then finished every record,
  but the sine and ripple at ss_cold took 67 minutes of their 75 (4047 and 4082 s of CPU, against
  2689 s at tt: the same 15,600 time points, more work at each at -40 C), so they now get 100.

## Control logic

- **The logic bench stopped on the model's parameter file**, which opens with a comment line: read
  as name-value pairs, '#' became a name and 'Design' its value. Fix: the bench reads whole lines,
  skips blank and '#' lines, and still fails unless all 35 values it needs were found.
- **Hold slack 0.096 ns at the fast corner in the first routed block**, on the shift register's own
  paths: the flow repaired to a 0.1 ns margin on its pre-extraction estimate, which the extracted
  block missed by 4 ps. Fix: HOLD_SLACK_MARGIN 0.2, then 0.19 ns at the fast corner.
- **Frame-length check after the frame grew to 15 bits** (control logic). With FRAME = 15, the old
  4-bit bit counter, which stopped at 15, would have taken a 16-bit frame as valid. Fix: the counter
  is 5 bits and stops at FRAME + 1; the logic bench's 16-bit frame check catches the old counter.
- **Reset used as data** (control logic). The first cut of the power-down sequencer read
  `rst_n_sync` as data beside using it as its reset, which `verilator --lint-only -Wall` flags
  (SYNCASYNCNET). Fix: the sequencer runs on `rst_n_sync` as its reset only, so after a pad reset the
  macro's RST_N now rises on the fourth CLK96 edge, two edges after the logic's own reset, as it
  does when leaving power-down.

## Model

- **Eight phases ran at half the sample rate.** The model first started a sample every P CLK96
  edges, so the 10-bit, eight-phase runs of `doc/model_sweeps.tcl` would have sampled at 12 MS/s.
  Cause: the number of phases stood in for the number of CLK96 periods a sample. Fix: a sample is
  four CLK96 periods whatever P (`EDGES` in `model/clofold.sv`, and the launch times of
  `model/record.sv`); seen in the code before the eight-phase runs were made.
- **The model's glitch is larger than the macro's at ff_hot** (open). The switch slice of the
  model bench reads +0.73 fC for a pair turning on at ff_hot, against +0.45 fC from the bits bench
  on the whole macro (-0.43 against -0.39 at ss_cold, -0.04 against -0.22 at tt). Cause: the slice
  is one sub-DAC on kit units from an ideal master current, without the extracted array's drain
  wiring or the clock generator. The spur agreement row still holds (0.55 dB at ff_hot), so the
  model is pessimistic there. Fix, not made yet: run the slice on the extracted array with the
  real bias chain, about 300 CPU seconds more a run.

## CI time and load

- **CI overloaded its own machine, and its short benches starved** (a clean-clone CI of e4ae72b with
  about one core of other work beside it: 121 minutes, SIGNOFF FAIL; the logic bench's 10-minute and
  the flow's 30-minute time-outs ran out, five rows unmeasured). Causes: the model bench ran four
  ngspice and its Verilator records inside one of signoff's eight slots (up to 17 runnable
  simulations on 8 cores); the logic bench and the flow ran every tool under `nice -n 19`, so under
  load they got almost no CPU (the logic bench's Verilator build took 8 minutes); the flow routed on
  two threads in one slot; and the two configurations ran one after another. Fix: every bench runs
  one simulation process at a time (the model bench's decks and records in turn, the flow on one
  thread), no bench runs under `nice`, and `make signoff` runs the configurations side by side with
  `-j` shares that add up to `nproc` (`cs_array.toml` one core, `clofold.toml` the rest). The logic
  bench then took 29 s and the flow 188 s of wall time beside other work (`signoff sim`), with the
  flow's slack unchanged on one thread (2.6047 and 0.1935 ns).
- **ss_cold cost 1.7 times tt a time point**, with the same time points. Over the first 0.3 us of the
  sine record (hand runs of the record deck, `rusage all`), ss_cold took 6.8 % more Newton
  iterations a point, but each LU factorisation cost 5.6 times as much: 35,650 fill-ins against
  4,298 at tt. ngspice orders the matrix once, at the first transient iteration, and takes a
  diagonal entry as a pivot only above `pivtol` (1e-13 S by default); at the slow process and -40 C
  some diagonal entries sit between 1e-16 and 1e-13 S at that moment, so Sparse pivots off the
  diagonal for the whole run (ss at 27 C, or tt at -40 C, alone do not do it). Fix: `pivtol=1e-20`
  in the whole-macro transient (`benches/macro_tran.sp`): the same points and iterations, the output
  within 4 nV, the ss_cold window's transient 275 -> 176 CPU seconds; in the model bench's clk_gen
  run 203 -> 126 s with the same edges. It did not speed the clock bench or trim_settle at ss_cold,
  and moved trim_settle's settling time by 0.15 us, so those keep the default. KLU (7 % faster
  than pivtol at ss_cold) moves the output by 0.004 LSB and is not taken.
- **Every DC operating point started with a failed Newton run.** From zero, ngspice's plain Newton
  start does not converge on the DC netlist: every point of the linearity and trim decks then fell
  back to dynamic gmin stepping. `.option noopiter` goes to gmin stepping at once: 12 to 45 % less
  CPU a deck (linearity at tt and ss_cold, `signoff sim` with other work beside), DNL and INL equal
  to their sixth digit, group currents within 2e-5 LSB. Source stepping alone (gminsteps=0) took
  2.4 times as long, and `pivtol` did not help the DC decks.
- **The DC benches' error-line check never matched.** `bench::ngspice_finish` and
  `trim::read_current` looked for `^\s*(Error|ERROR|Fatal)\b`, and in a Tcl regular expression `\b`
  is a backspace, not a word boundary: an `Error:` line passed, and a failed run was caught only by
  ngspice's exit status or a missing reading. It showed when a session (pipe mode, no exit status a
  command) loaded a deck with an unknown subcircuit and the check passed. Fix: `\y`, the word
  boundary, in the shared `bench::ngspice_check` and in `trim::read_current`, with tests of an error
  line (`session-bad-deck`, `session-error-line`, `error-line-log`). None of 481 bench logs at hand
  (sine, bits, clock, opamp, startup, stimulus, model, trim, trim_settle, linearity and the array's
  runs) holds such a line, so no bench that passed is expected to fail on it.
- **Two planted power-down faults stretched CI's tail by 12 minutes.** signoff gives each planted
  fault `-j` divided by the number of faults, so with five faults on seven slots each gets one core,
  and the PH3 fault's rerun of the model bench (short transistor record included) runs its three
  corners in turn: 38 minutes (13.2, 12.8 and 11.8) in the clean-clone CI run of ee25dbb, against
  25.6 minutes on two cores with three faults (a3c48eb); the whole run took 5106 s against 4906 s,
  though the rows fell from 55 to 47 minutes. Fix, once the lock moved the image agreement's figure
  to `model_short.image_error_db`: the long records have a bench of their own (`model`: block runs
  and the model, no transistor record) beside `model_short` (block runs, the short transistor
  record and the model on its codes), one code path in `model/bench.tcl`. The PH3 rerun of `model`
  took 367 s at tt (`signoff sim` on a scratch checkout of dee0230 with the fault applied, image
  -29.01 dBc), against 13.2 minutes; not yet timed in CI. In the clean-clone CI run of cca534e it
  took 17.3 minutes for its three corners (6.6, 5.4, 5.4), still the faults' tail.
- **CI at 153 minutes on six cores, and near 120 on eight, on a slow day** (clean clones of
  05ef412 and 754d446, 25 December 2026; on eight cores clofold's rows ended at 5052 s, and the run
  was not followed to its end): the machine ran each sine record in about 2400 CPU s against
  1355 to 1420 in the run of cca534e, so the same work took about 1.7 times as long; the planted
  faults' tail is the PH3 rerun, whose model bench spends 60 to 70 % of its time in the switch
  slice, a 739 ns transient at a fixed 0.02 ns step. Tried, not taken: the same deck (tt) with a
  0.1 or 0.25 ns maximum step ran in 120 or 83 s against about 350 s, but moved the integrated
  glitch windows by up to 5.6e-14 V s (0.056 fC into the 1 kOhm terminations) against a fitted
  glitch of about 0.2 fC, and the model's spur agreement, which those glitch figures feed, sits at
  1.59 dB of 2.0; open under `simulation_time` until the slice's step is studied against the model
  rows. Fix made for the cores the faults leave idle: `make signoff` gives clofold every core and
  starts the short configurations when its faults begin.

- **The CI run of the drawn clk_gen did not finish in CI's 120 minutes** on the machine that runs CI
  (the submission of 8b1ebac, the circuits of aa18100, whose clean-clone run here had taken 103
  minutes; the record shows the sign-off cut off after the layouts). Cause: the same work as here on
  a slower machine; every whole-macro record evaluates about 2,600 device instances at each of its
  15,000 to 17,000 time points, 1,282 of them the extracted array's transistors, and the PH3
  fault's three reruns of the model bench come after all the rows. Fixes, each checked against the
  figures it could move:
  - Parallel kit devices as one instance (`tcl/parallel.tcl`, used by `bench::preamble` on the
    nominal models): the units of a group share their four nets and every parameter, and the kit's
    MOS subcircuit passes m to the compact model as its multiplier, so the extracted array's 1,282
    transistors become 95 instances. The first 0.4 us of the sine record at tt (hand runs of the
    record deck of a `signoff sim`, side by side): the same 2,467 accepted time points, 318 against
    563 CPU seconds, IOUTP - IOUTN within 7.8 uV (a full-scale difference of 7.8e-5, 0.02 LSB, the
    same at reltol 1e-4). That difference is VGB 8 uV apart: the array's VGB current, the units'
    gate leakage through the filter's 142 kOhm, reads 9.47 nA with the 1,020 units apart and
    9.39 nA merged (a DC deck of the array alone with VGB, VCAS, VM and the S nets held), while the
    group currents at held nodes agree within 1.4e-9. One unit alone carries exactly 1/128 of a
    merged m = 128 instance's gate current, and 128 separate units 0.07 % less each; why ngspice sums
    separate gate currents a little low was not found. Under a mismatch library every instance draws
    its own parameters, so the linearity, trim and array samples keep every device.
    The whole sine bench at tt (`signoff sim ... sine --corner tt`, seven other simulations
    beside it): image -42.152 dBc, SFDR 54.79 dBc, power 213.92 uW, 0 sample errors, the CI run of
    aa18100's figures to their printed digits, in 1740 CPU seconds against 2676.
  - The records' operating point: from zero ngspice's plain Newton start fails on the whole macro
    and falls back to dynamic gmin stepping, whose 650 to 900 iterations each cost several
    transient iterations (124 CPU seconds at tt on the merged netlist). `.option noopiter` with the
    bias loop's solution at the record's trim word as a nodeset (`bench::record_options`, the DC
    decks' guess for VCAS and the group nodes): 31 s, the same solution within 1 uV. A nodeset of
    every node took 4.6 s, but only a converged run can give it. Static gmin stepping
    (gminsteps=4 or 10) failed on the DC deck.
  - The model's switch slice, a transient at a fixed 0.02 ns step, took a step every sample
    period (739 ns); it now takes one every two CLK96 periods (374 ns), the measures unchanged (one
    CLK96 period after each capture). Parameters (`signoff sim ... model`, both slices, merged
    netlist): settling within 1.5 %, glitch charges within 0.009 fC at tt and ss_cold, 0.026 and
    0.08 fC at ff_hot (on +0.47 -> +0.45, off -0.49 -> -0.41 fC); the long records' image and
    SFDR within 0.01 dB; the short record's spur agreement at ss_cold 1.711 dB against 1.721 with
    the longer slice (both on the merged netlist), 1.165 at tt and 1.515 at ff_hot (1.124 and
    1.556 in the CI run of aa18100).
  - The model's Verilator build (55 s of each model run) is made once before the sign-off (`make
    model-build`) and used while its stamp (the sources and the command) matches.
  Not taken: KLU (the factor and solve are 9 % of the merged record), optran (the pseudo-transient
  must run as long as the 2.4 us filter takes to settle).
  Result: the clean-clone CI run of 7fe1688 took 6019 s, 100 minutes (rows 5066 s, faults 868 s),
  against 103 for aa18100, on a day the machine ran slower (KLayout's DRC of clk_gen 159 s against 54;
  the merged records at 0.12 to 0.15 CPU s a point with eight simulations at once). Still over the
  60 minutes: the mismatch runs, 40 % of the rows' slot time, keep every device (open as
  `simulation_time`).

## Power-down

- **The VGB pull-up had nothing to drive its gate.** bias_filter's ports were VDDA, VM and VGB: a
  PMOS pull-up to VDDA is on with its gate low, so it needs PD inverted, and an inverter needs a low
  rail. An NMOS pull-up on PD would stop a threshold under VDDA, with the units still on. Fix:
  bias_filter takes VSSA too (VDDA VSSA VM PD VGB) and holds its own PD inverter, which drives both
  pull-ups (VM and VGB).
- **The first power-down bench took 683 CPU seconds at tt** (341 s each deck, `signoff sim` on
  the first cut of the bench, before eff780d): the analog deck at 50 ns a step over 242 us, the digital deck at 50 ps a
  step over 50 periods of power-down. Fix: the analog deck at stop / 1000 a step as the start-up
  bench (74 s at tt, 44 s at ff_hot) and with the whole-macro transient's pivtol=1e-20 (ss_cold
  269 -> 95 s, the same entry and wake to 0.001 us), the digital deck at 100 ps a step with 30
  periods of power-down and 20 averaged (217 s at tt). The VDDD figure is the charge that the CLK96 gates couple in and out of
  the gate's held nodes plus leakage, and it reads 24 nA at tt at 100 ps against 17 nA at 50 ps:
  the step moves it by a few nA, far under the 1 uA budget.
- **Power-down current at ff_hot is 1.34 uA, over the 1 uA that holds at tt** (a printed row there,
  so no row fails; kept here as the figure a chip team will ask about; `signoff sim` of the
  powerdown bench on 5e63107, array extracted, against 0.029 uA at tt and 0.006 uA at ss_cold): 1.10 uA of it is VDDD leakage of the 32 flip-flops and clk_gen at 105 C on the fast
  process; VDDA's 0.24 uA is 150 nA of off pass and trim units (bias_gen), 47 nA through the
  filter's pull-ups (the off sink's leakage at VM and the units' gate leakage at VGB) and 46 nA of
  array leakage into the outputs (a hand run of the bench's analog deck at ff_hot with one VDDA
  source a block and PD high). No fix: the budget is set at tt.
- **The first planted power-down fault was caught only by the bench stopping.** With the VGB
  pull-up's gate on PD, full scale dies while the macro runs, and the power-down bench's first cut
  stopped with an error ("live DC full scale ... more than 15 % from 100 uA"). signoff counts a
  planted fault as caught only when a row fails on a measured figure; a bench that cannot measure
  leaves its rows in error, so the fault would have gone uncaught. Fix: the bench prints
  wake_fs_error_pct, |IOUTP at code 255 at the end of the wake record - 100 uA|, judged by the
  row pd_wake_full_scale (at most 15 %, the start-up row's bound), and the fault aims at that row:
  99.999 % with the patch at tt, and pd_wake then reads 200 us (`signoff sim` of the powerdown
  bench on a patched copy). A second planted fault, clk_gen's clock gate left off, fails
  pd_current (3.04 uA at tt) and pd_toggles (58 edges).

## Cascoded groups and identical cells

Figures from the schematic (nominal devices in the slices; `signoff sim ... --schematic` for the
benches), on the commits named.

- **Bit 7's cascode kept 13 mV over its V_dsat at ss_cold with the 1 um switch** (first cut,
  `tclsh benches/msb_slice.tcl ss_cold` on faee96f's cascodes with the old sw_pair): V(S) 0.760 V
  at 12.4 uA leaves 0.32 V for unit and cascode, the unit needs its V_dsat (0.168 V) and the
  cascode, 39.68/0.5 um in weak inversion, 0.10 V; the unit kept 39 mV, and the carry to code 128
  read -0.053 LSB (budget 0.05). A shorter cascode gives back 15 mV of V_dsat (0.13 um) but halves
  its gain. Fix: the switches of sw_pair from 1 to 1.5 um, V(S) 0.728 V (2 um: 0.709 V):
  unit 40 mV, cascode 45 mV, carry -0.039 LSB. 2 um would have left the cascode 64 mV, but the
  glitch slice (`tclsh benches/glitch_slice.tcl CORNER build/... PAIR`) put a cell's turn-on
  charge at -0.66 fC at ss_cold (1.5 um: -0.57, 2 um with 2.5 and 3 um dummies: -0.64, -0.58,
  and +0.40 fC at ff_hot for 2.5 um), against the 0.7 fC budget.
- **The cascode's output resistance misses its budget: bit 7's group current moves 0.116 % for
  V(S) from 0.45 to 0.80 V at ss_cold** (budget 0.02 %; `tclsh benches/msb_slice.tcl ss_cold` on
  cc6727b, VCAS from the replica). Three tries, each the group of 128 units at the master current
  with VCAS swept from 0.25 to 0.50 V by a source (hand decks, mos_ss at -40 C): L = 0.5 um at
  best 0.109 %, L = 1 um 0.13 %, L = 2 um 0.20 %; none reaches 0.05 %. Cause: at V(S) = 0.80 V the
  supply leaves 0.28 V for both devices, while the unit needs its V_dsat plus 30 mV (0.198 V) and
  the cascode about 0.10 V, so near 0.80 V one of the two leaves saturation whatever VCAS is; and
  within the range the cascodes use (0.45 to 0.73 V at ss_cold), the unit 40 mV over its V_dsat
  has a g_ds/I of about 16 %/V, six times its 2.59 %/V at 0.3 V, so even a cascode gain of 80
  (V(G) moves 3.5 mV) leaves 0.057 %. No fix within the headroom budget: the units' V_dsat sets
  it. What the output resistance is for, the carry at code 128, holds: -0.039 LSB at ss_cold and
  at most 0.046 LSB over the nine corners (msb_slice), DNL 0.038 LSB on the linearity bench at
  ss_cold (nominal devices).
- **The group nodes follow VDDA at -13.8 dB at 5.25 MHz** (msb_slice's AC deck at tt on cc6727b:
  VCAS -22.8 dB, G0_7 -13.8 dB against VDDA). VCAS is held to VSSA as planned, but the cascodes
  sit in the array's n-well at VDDA: V(G) follows the well by g_mb / (g_m + g_mb), about 0.2.
  The G tracks then steer about a fifth of what R32 feared (3 to 5.6 pF, so 0.6 to 1.1 pF of
  the 1.0 pF ripple budget). VCAS itself is held at -22.8 dB only: the cascodes' gate-to-well
  capacitance against the 3 pF filter capacitor. A cascode well tied to G (one well a group)
  would remove the larger term; it is the array's drawing, outside this step. The ripple bench
  on the schematic (`signoff sim signoff/clofold.toml ripple --corner tt --schematic` on faee96f's
  circuits, the benches of cc6727b) reads sidebands of -56.2 / -58.2 dBc against -60.0 / -62.1 dBc
  in the CI run of ee25dbb (array extracted, no cascodes), and -55.0 / -56.4 at ss_cold, -57.7 /
  -60.1 at ff_hot (same run, `--corner ss_cold,ff_hot`; -59.7 / -59.3 and -62.9 / -62.8 in the CI
  run): still 9 dB inside -46 dBc, but the
  schematic array carries no wire loads, so the G tracks' 3 to 5.6 pF are not in it; at -13.8 dB
  they would add about 0.7 to 1.2 pF's worth (23 to 40 nA/mV) on the extracted array. Open until
  the array is drawn with its cascodes.
- **Linearity at ss_cold, mismatch sample 13: no operating point at trim word 24** (`signoff sim
  signoff/clofold.toml linearity --corner ss_cold --schematic -j 1` on a30184a: 15 of 16 samples
  DNL at most 0.227 LSB, INL 0.125 LSB; sample 13 stopped in its trim search, "Transient op failed,
  timestep too small", trouble at the op-amp's bias node). From zero, dynamic gmin stepping, source
  stepping and the transient op all gave up on the bias chain with its new replica. A hand run of
  the sample's trim deck at word 24 converged with a first guess for VCAS and VCD (IOUTP 100.097 uA,
  VCAS 0.358 V, the same to 5e-6 with either guess). With that guess alone (e96c739) sample 9
  sat in gmin stepping at word 26 for over 4 minutes; a hand run of its deck converged in 9 s
  with the 32 group nodes guessed too. Fix: the DC netlist sets `.nodeset v(vcas)={vdd - 0.68}
  v(xbias.xtr.vcd)={vdd - 0.68}` and `v(xarray.g{p}_{b})={vdd - 0.22}` for every group (a498bb4).
- **The ripple sum and bit 7's cascode headroom pull against each other at ss_cold** (open as
  `cs_array:spec:ripple_cap`). The ripple sum of the extracted array (S and G nets to VDDA, n-well,
  VGB and VM at 5.25 MHz) is 1.257 pF at tt and 1.335 pF at ss_cold against 1.0 pF with the
  replica's VCAS (array bench, `signoff sim signoff/cs_array.toml array --samples 0` on 6b87420):
  0.79 and 0.85 pF of it is the units' drain-gate coupling on the group nodes, which is large
  while the units sit 40 to 50 mV over their V_dsat and falls about twofold for each 50 mV more.
  Three tries: (1) the replica as built (unit 41.9 mV and cascode 40.0 mV over their V_dsat at
  ss_cold, trimmed, linearity bench on the schematic): ripple sum missed at every corner; (2) VCAS
  0.74 to 0.86 V under VDDA at tt (a stand-in in place of the replica, signoff run of
  signoff/cs_array.toml on 685695f and d07d5f6): 0.957 / 0.885 pF at tt, but at ss_cold the units
  need about 0.26 V of V_SD for it, which leaves bit 7's cascode, with V(S) at 0.729 V, about
  0.09 V against its V_dsat of 0.10 V plus 30 mV; (3) a wider sw_pair to lower bit 7's V(S)
  (`tclsh benches/msb_slice.tcl ss_cold FOLDER PAIR 0.11` and `tclsh benches/glitch_slice.tcl`,
  nominal devices, on 22180bd's circuits): 2 um switches with 4 um isolation bring V(S) to 0.691 V
  and the cascode to 82 mV over its V_dsat (3 um with 6 um: 0.658 V, 114 mV), enough for about
  50 mV more of unit headroom, but the turn-on charge at ss_cold is -0.75 fC a cell with 2 um
  dummies, -0.80 with 1.5 um, -0.83 with 3 um and -1.20 with 1 um (ff_hot: -0.28 with 1.5 um),
  against 0.7 fC. Kept: (1), which holds the carry, both headroom budgets and the glitch; the
  ripple rows keep 9 dB and more of margin on the schematic (sidebands -55.0 / -56.4 dBc at
  ss_cold), and the budget stays open with its figures.
- **The headroom budgets of the cascoded groups hold on nominal devices but not over the mismatch
  samples** (open as `budget_cascode_headroom`). At ss_cold, trimmed, the least unit sits 40.9 mV
  and the least cascode 40.5 mV over its V_dsat on nominal devices (`signoff sim
  signoff/clofold.toml linearity --corner ss_cold --samples 0` on c3831dd, extracted array), but
  the 16 mismatch samples of the CI run of cca534e read down to 31.4 mV for a unit and 26.0 mV for
  a cascode (samples 5 and 13 under the 30 mV budget, trimmed to words 26 and 24). The two margins
  share the 0.32 V that VDDA leaves under bit 7's V(S), and they move apart from sample to sample
  (sample 11: unit 31.7, cascode 41.3 mV; sample 5: 38.4 and 26.0), so no common shift of VCAS
  holds both in every sample. Not fixed: more room needs a lower V(S), that is a wider sw_pair,
  whose turn-on charge exceeds the 0.7 fC glitch at ss_cold (try (3) above). The rows the budget
  guards hold over the same samples: DNL at most 0.214 LSB, trimmed full scale within 0.69 %.
- **At the ss_hot crossing bit 7's cascode leaves saturation** (open as `budget_cascode_headroom`;
  `make crossings` and `tclsh benches/msb_slice.tcl ss_hot` on 05ef412, schematic). Trimmed, with
  the output at 110 mV, the least cascode reads -29.7 and -27.1 mV against its V_dsat on the two
  mismatch samples (bit 7 in all four sub-DACs; -18.3 mV on nominal devices at 50 mV), while the
  least unit keeps 45 mV. Cause: at 105 C, ss and 1.08 V the unit's V_dsat rises to 0.234 V (0.168
  at ss_cold) and the cascode's, in weak inversion, to about 0.15 V, while bit 7's V(S) stays at
  0.666 V: VDDA leaves 0.414 V for both, 0.030 V short of their V_dsat plus 30 mV each, so no VCAS
  holds both; the replica tracks the unit's V_dsat and gives the unit the room. Effect: bit 7's
  group current moves 0.79 % for V(S) from 0.45 to 0.80 V (0.12 % at ss_cold), the carry to code
  128 reads -0.0467 LSB (budget 0.05, the closest of the nine corners), DNL 0.164 LSB and the
  superposition check 0.009 LSB. Not fixed: it needs a lower V(S) for bit 7 (a wider sw_pair, whose
  turn-on charge exceeds the 0.7 fC glitch at ss_cold, try (3) of the ripple note above) or units of
  a smaller V_dsat (a larger W/L at the unit's current, which costs matching for the same area: a new
  array); the budget is set at ss_cold, where it holds on
  nominal devices.
- **`doc/model_sweeps.tcl` read `short.params`, which the model bench no longer writes** once the
  model's long records had a bench of their own (`model` writes `long.params`, `model_short`
  `short.params`): the sweep from the CI run of cca534e's model folder stopped on the missing file.
  Fix: it reads `long.params` and falls back to `short.params`.

## clk_gen layout

Drawn by `layout/clk_gen.tcl` (`make layout`); DRC, LVS and extraction by
`signoff run signoff/clk_gen.toml --only drc,lvs,pex`, capacitances from
`signoff extract signoff/clk_gen.toml clk_gen` (wiring capacitance summed over each net's couplings),
phase errors from the clock bench on the extracted cell (`signoff sim signoff/clk_gen.toml clock`,
nominal devices). Each entry's figures come from the commit that fixed it, in this order: 4169cc0
(vias, tap strip), dd345e8 (PH tracks), 59ab395 (M2.b), 6069f15 and 09c2d35 (re-placement, reset
buffer, Cnt), 670ed55 (PH gap), f2375a1 (phase mismatch), b935ed5 (M1.e).

- **V1.c, 236 errors, and V1.c1, 59: via1 on 0.2 um metal1 pads.** Magic's 0.2 um via1 box is a
  0.19 um cut, so a 0.2 um pad left 0.005 um beside it against 0.01 um. Fix: the drain and source
  via pads 0.26 um wide (0.3 um long for the 0.05 um endcaps).
- **NW.e, 2 errors: n-well tap strip 0.2 um from the n-well's edge** at both ends, against 0.24 um.
  Fix: the strip starts 0.3 um in.
- **PH nets 24 % apart (5.3 to 6.6 fF).** PH0's track ended at its own chain, PH1's ran on over
  PH0's chain, and each had other neighbours. Fix: the PH tracks of a side end together, PH0/PH2
  beside the VSSD track and PH1/PH3 under a VSSD line of the same length; 10 % left (6.37 against
  6.99 fF): PH1's PMOS stub crosses the s1 and a0 tracks, which start beside its chain, where
  PH0's crosses none. Not fixed further; 0.6 fF is under 1 % of the 80 fF that a PH output drives.
- **M2.b, 1 error, in the clock-gate fault's layout only:** XNG1's metal2 stub up to the VDDD track
  ended 0.19 um under XPG1's gate pad. Fix: the PMOS gate line 0.9 um above the VDDD track (0.8).
- **Phase error, first cut: +75 / -61 / +44 / -58 ps (PH0..PH3) at tt, +130 / -107 / +63 / -86 at
  ss_cold; CLK96 to PH 1148 ps at tt, 1968 at ss_cold (schematic 0.3 ps, 276 ps).** The halves held
  the Q sides of both flip-flops against the /Q sides, so every slave node crossed the centre to its
  twin's keeper (34 to 42 fF of wire) and s1 ran on to flip-flop 2's NAND: FF1's slave nodes 7 fF
  heavier, ~17 ps a fF at tt. And ck/ckb, drawn at 56 fF, hung on drivers sized for 10 fF. Fix:
  each flip-flop whole in one half, Q and /Q sides mirrored about the slave keepers, D gate and
  pre-driver beside the slave node they read; slave nodes, pre-driver outputs and PH lines on fixed
  tracks between VSSD shields; the ck driver 1.2 / 2.4 um. Slave nodes 20.0 to 20.4 fF, errors
  under 5 ps at tt and ff_hot.
- **Keeper stack nodes across the cell (a try, not kept).** With the keeper a slave node gates moved
  into its own cluster, the slave nodes were local but the keepers' stack nodes ps1a.. crossed the
  cell at 15 to 31 fF, more than the slave node they are switched onto as the clock falls: a charge
  share of half the supply. Fix: the cross-coupled pair side by side (each flip-flop in one half).
- **RST_N release a CLK96 period late at ss_cold** (first_edge 2, clock_phases missed 16 edges) with
  the masters at the outer end of each half: d1, d1b ran 40 to 56 um from flip-flop 2's D gates and
  the released reset no longer reached the master in the 2.6 ns the bench leaves. Fix: the masters
  toward the middle (d nets 21 to 27 fF). Still 2.84 ns to the first PH0 edge at ss_cold (one
  clock_phases edge late) with the drawn rb/r (27/31 fF) on the 0.3/0.45 um reset buffer. Fix: the
  reset buffer 0.6/0.9 then 0.9/1.35 um: 1.2 ns earlier.
- **CNT.f, Cnt.g1, Cnt.g2, 10 errors: a 2.0 um one-finger NMOS** (the NAND clock driver widened)
  reached the substrate tap strip under the NMOS row. Fix: the NAND kept at 1.2 um, the widest one
  finger that fits; the ck inverter 1.2 / 2.4 um.
- **Slave nodes 1.2 fF and pre-driver outputs 1.5 fF apart** with free tracks: the allocator put a0
  beside s1 and long single nets (d2b, rb) beside one twin and not its image; PH0/PH3 16 to 20 ps
  late at tt. Fix: fixed, reserved tracks for s and a_k between VSSD shields (27 tracks, 21.3 um).
- **PH nets 5.3 % apart (26.56 / 27.77 / 27.96 / 26.81 fF, PH0..PH3)**, over the 5 % budget, with
  each PH track between one VSSD line and its twin. PH0's and PH3's chains have the cell edge on
  their outer side; the inner chains' (PH2 in the left half, PH1 in the right) output stubs stood
  0.53 um from the master output's stubs (q1m, q2mb: 1.3 to 1.4 fF). Fix: an empty 1.0 um stretch
  between the inner chain and the master (82.8 um wide): 27.27 / 27.54 / 27.65 / 27.51 fF, 1.4 %;
  slave nodes unchanged (20.00 to 20.42 fF), a1/a2 0.1 fF lighter. Phase error at tt 5.3 ps (4.7).
- **Phase spacing over 16 mismatch samples: 62.0 ps at ss_cold (sample 13) against 50**, with
  9.6 ps on nominal devices (`signoff sim signoff/clofold.toml clock --corner ss_cold` on c435cd3,
  clk_gen extracted; tt 27.2 ps, ff_hot 19.5 ps on the layout before the PH gap). Once drawn, each
  slave node carries 20 fF written through a 0.6 um transmission gate from a 0.6/1.2 um driver
  (sized for 8 fF), so the phase path is slow and every small device's V_T draw moves its edge: the
  mismatch grows with the path delay. Widening groups of devices in the extracted netlist of eight
  ss_cold samples (hand runs of their decks; junction areas not rescaled) gave the worst error as
  62.0 (as drawn), 39.4 (gates 2x), 53.3 (drivers 2x), 54.4 (pre-drivers 2x), 54.7 (clock drivers
  2x), 62.3 (slave keepers 2x), 25.1 (gates, drivers and pre-drivers 2x) and 26.7 ps (gates and
  drivers 2x, pre-drivers 1.5x). Fix: the last of these in the schematic and the layout table
  (gates 1.2 um, drivers 1.2/2.4 um, pre-drivers 1.2/2.4 um), within the rows as drawn.
- **M1.e, 1 place at (39.99, 2.18): XNC1's nck pad and XNC2's ck pad 0.2 um apart** over a 1.06 um
  run, both 0.465 um wide, against 0.22 um beside a metal1 line wider than 0.3 um over a run of more
  than 1.0 um. Two 1.2 um one-finger devices in adjacent slots, unflipped, face each other's pads.
  The kit's KLayout deck (run_drc.py, deep and flat) marks no M1.e there, so the sign-off's DRC
  passed. Fix: XNC2 mirrored, its VSSD strip facing the nck pad (0.405 um); the script stops on any
  two such pads within 0.22 um. Extracted: nck 7.28 fF (8.36), ck 71.64 (71.76), rb 34.29 (33.32);
  phase_spacing at tt 11.12 ps over 16 samples (11.14).
