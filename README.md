# clofold

clofold is a 1.2 V, 8-bit, 24 MS/s current-steering DAC hard macro on IHP SG13G2. It drives the 1 to
2 MHz sine excitation of an inductive position sensor, 100 uA full scale differential into two 1 kOhm
terminations to ground, with no reconstruction filter. Four interleaved sub-DACs each carry a quarter of
every bit weight and capture the code on their own phase of a 96 MHz clock, so the output moves in
quarter-sample steps. That linear interpolation puts the first image about 42 dB under the carrier,
where a plain zero-order hold would leave it 21 dB down.

Every block is on transistors and every bench runs at all three corners. The current-source array,
the core of the macro, is drawn (`layout/cs_array.tcl`), signed off on its own (DRC, LVS, extraction
and its DNL, `signoff/cs_array.toml`) and simulated extracted in every bench that holds it; the other
blocks are simulated from their schematics.

## Block diagram

```
 VREF ──►[bias_opamp]──VG──►[bias_vi: pass PMOS, rppd R]         VDDA ─┬─────────────────┐
             ▲              │                                          │                 │
             └───── FB ─────┘                                          │   [cs_array]    │
              VG ──►[bias_trim: 5-bit PMOS mirror, NMOS sink]──VM──► 16 master units     │
 TRIM[4:0] ─────────────────▲                          [bias_filter] VM ─R─ VGB ─C─ VDDA  │
                                                       VGB ──► 1020 quarter-LSB units     │
                            VCAS (bias_trim's replica) ──► 32 group cascodes: G{p}_{b} ─► S{p}_{b}
 CLK96 ──►[clk_gen: clock gate, two-stage Johnson counter]──► PH0..PH3 (24 MHz, 90 deg apart)
 RST_N ──►                                                        │
 PD ────► clk_gen's clock gate; bias_gen and bias_filter: currents cut, VM, VGB and VCAS to VDDA
 D[7:0] ──► 32 x sw_cell = [sw_ff] ─Q/QB─► [sw_pair: switch + isolation] ─► IOUTP / IOUTN
            cell (p,b): D = D{b}, CK = PH{p}, S = S{p}_{b}                     2 x 1 kOhm to ground
```

| block | file | what it is |
|---|---|---|
| bias_opamp | `spice/bias_opamp.spice` | two-stage Miller op-amp, PMOS input, resistor-biased (no start-up device needed) |
| bias_vi | `spice/bias_vi.spice` | 64 pass PMOS units, each its own instance, and 56 kOhm rppd: I_REF = VREF/R = 5.4 uA |
| bias_trim | `spice/bias_trim.spice` | 58-unit base plus 16/8/4/2/1 binary segments (each segment unit four base units, two legs of two in series, for half the mismatch), cascoded 4:1 NMOS sink into VM; step 1.31 % at tt; VCAS, the cascodes' gate: a copy of the sink through a replica of one group's stack at the master current (cascode of 16 x CAS_W0 as a diode over a 3.5/10 um unit-type device in triode), 300 kOhm rppd and 3 pF of cap_cmim to VSSA, pulled to VDDA in power-down |
| bias_filter | `spice/bias_filter.spice` | 142 kOhm rppd and 16.8 pF of cap_cmim to VDDA (20 kHz with the array gates); the power-down pull-ups of VM and VGB with their PD inverter |
| cs_array | `spice/cs_array.spice` and `layout/cs_array.tcl`, both from the map in `tcl/array_map.tcl` | 1020 units 0.5/10 um, 16 masters, 170 dummies, common-centroid map, tap rings; ports VDDA VSSA VM VGB VCAS S0_0 ... S3_7; one PMOS cascode a group from the unit drains G{p}_{b} to S{p}_{b}, gate VCAS, 0.30 x 2^b / 0.5 um (bit 7 eight fingers of 4.8 um), 76 fingers in all, in a column beside each edge, 16 a side at the 6.48 um tile pitch under their S exits; drawn, 244.6 x 103.7 um, 0.0254 mm² with dummies and rings (budget 0.03; LVS of the signoff run of d07d5f6) |
| sw_ff | `spice/sw_ff.spice` | static master-slave flip-flop, falling output leads so SP_N/SN_N cross low |
| sw_pair | `spice/sw_pair.spice` | PMOS switch pair (1.5 um) with isolation cascodes (2/0.13 um, gates at VSSA) and cross-gated dummies on the drain nodes that cancel the switching charge, own n-well on S |
| clk_gen | `spice/clk_gen.spice` and `layout/clk_gen.tcl` | latch-based clock gate for power-down (enable latched while CLK96 is low), two dual-rail flip-flops, synchronous reset, four matched phase buffers; drawn, 82.8 x 21.3 um, 1762 um² (layout, clk_gen run of the CI run of aa18100), 108 devices in an NMOS and a PMOS row with a track channel between them, each flip-flop whole in one half (the right half the mirror image of the left), slave nodes and phase lines on fixed tracks between VSSD shields, PH0/PH1 leaving at the left edge and PH2/PH3 at the right; its own sign-off `signoff/clk_gen.toml` (DRC, LVS, extraction, `clock_phases`) |
| sw_cell | `spice/sw_cell.spice` | sw_ff driving one sw_pair, the same cell for all 32 (the group cascodes hold the unit drains whatever V(S) does) |
| bias_gen, clofold | `spice/*.spice` | parents; bias_gen's ports VDDA VSSA VREF TRIM4 ... TRIM0 PD VM VCAS (VCAS an output) |

D = 1 steers a bit's current to IOUTP (QB drives SP_N), so code 255 puts full scale on IOUTP.

## Results

Worst figure of every row at each corner, over every mismatch sample where the row has them, from
the clean-clone `.ci/run` of commit e8ae787 (2500 s, 42 minutes of wall time on 8 cores with
nothing else running, exit 0: clofold SIGNOFF PASS with 40 of 40 rows and 5 of 5 planted faults;
clk_gen SIGNOFF PASS, DRC, LVS, extraction, `clock_phases` at three corners and its PH3 fault;
cs_array SIGNOFF OPEN, 4 of its 5 rows met and its layout fault caught, the fifth, `ripple_cap`, a
design budget of the cascoded groups that is missed and listed in `signoff/pending`). Its clk_gen
has XNC2 mirrored (Known issues), which moved ck, nck and rb by at most 1.1 fF; against the CI run
of 7fe1688 the figures moved by less than 0.2 % but for the model's spur agreement (1.153 / 1.744
/ 1.517 dB against 1.165 / 1.711 / 1.515), the glitch per toggled cell (0.408 / 0.534 / 0.347 fC
against 0.406 / 0.543 / 0.347), phase_spacing (11.12 / 23.32 / 9.067 ps against 11.14 / 23.54 /
9.142), the ripple spur (-85.25 / -78.52 / -85.7 dBc against -84.95 / -79.09 / -85.62), the
power-down current at tt (0.0308 against 0.0319 uA), the model's image agreement (under 0.06 dB
in both) and the drift rows (under 0.01 % in both). The CI run of 7fe1688 against that of
aa18100: the simulation-time changes (Simulation time) moved the model's spur agreement (1.165 /
1.711 / 1.515 dB against 1.124 / 1.72 / 1.556, the shorter switch slice), the trimmed full-scale
error at 27 C (0.397 / 0.2074 / 0.4468 % against 0.3884 / 0.2303 / 0.4495) and the start-up end
error (0.0037 % at ss_cold against 0.113), both on the merged netlist (`doc/failures.md`, CI time).
The CI run of aa18100 against that of cca534e, with clk_gen from its schematic: phase_spacing 9.84
/ 18.89 / 5.93 to 11.14 / 23.54 / 9.14 ps at tt / ss_cold / ff_hot (the first drawn cell read 62 ps
at ss_cold before its slave path was resized, `doc/failures.md`); power at tt 169.7 to 213.9 uW,
since the drawn clock lines take clk_gen's VDDD current from 16.9 to 52.7 uA
(`budget_clk_gen_current`); the glitch per toggled cell 0.34 / 0.52 / 0.28 to 0.41 / 0.54 / 0.35 fC
(not separated by a run; the phase edges now rise in 117 ps at tt against 74 on the schematic, the
likely cause); the ripple spur at ss_cold -84.2 to -79.1 dBc, the sidebands within 0.4 dB;
model_spur_agreement at ss_cold 1.55 to 1.72 dB of its 2.0 (the model's glitch comes from its switch
slice, which holds no clock generator, `model_slice_glitch`); the first image within 0.1 dB; the rows of benches that hold no clk_gen (linearity, trim,
trim_settle, startup, opamp, the array) were those of cca534e to every digit. The view column says
what made each figure: "extracted array and clk_gen" where the bench lists both (sine, ripple, bits,
powerdown), with both extracted from `build/cs_array.gds` and `build/clk_gen.gds` and the other
blocks from their schematics; "extracted array" where it lists cs_array alone (linearity, trim,
trim_settle, startup); "extracted clk_gen" for the clock deck; "schematic" where the bench holds no
drawn block (opamp); "layout" for a drawn block alone, extracted (array_dnl, clock_phases); "model"
for the model's figures, from parameters of block runs at the same corner; "RTL" and "routed logic"
for the control logic. The next column is signoff's own tag of the run, which reads "schematic"
whenever any cell of a bench is simulated from its netlist.

<!-- results: generated by doc/results.tcl; do not edit by hand -->
| row | limit | tt | ss_cold | ff_hot | unit | view | signoff's tag | run |
|---|---|---|---|---|---|---|---|---|
| first_image | at most -38 | -42.15 | -42.13 | -42.14 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| first_image_stretch | at most -40 (stretch) | -42.15 | -42.13 | -42.14 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| sfdr | at least 44 | 54.79 | 54.8 | 55 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| sfdr_stretch | at least 50 (stretch) | 54.79 | 54.8 | 55 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| power | at most 500 | 213.8 | - | - | uW | extracted array and clk_gen | schematic | CI run of e8ae787 |
| function_typical | at most 0 | 0 | - | - | samples | extracted array and clk_gen | schematic | CI run of e8ae787 |
| function | at most 0 | 0 | 0 | 0 | samples | extracted array and clk_gen | schematic | CI run of e8ae787 |
| ripple_spur | at most -46 | -85.25 | -78.52 | -85.7 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| ripple_sideband_low | at most -46 | -55.66 | -54.17 | -57.93 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| ripple_sideband_high | at most -46 | -57.25 | -55.22 | -59.11 | dBc | extracted array and clk_gen | schematic | CI run of e8ae787 |
| dnl | at most 0.5 | 0.1726 | 0.2142 | 0.1522 | LSB | extracted array | schematic | CI run of e8ae787 |
| inl | at most 1.0 | 0.1009 | 0.1191 | 0.09028 | LSB | extracted array | schematic | CI run of e8ae787 |
| fs_error_trimmed | at most 1.0 | 0.397 | 0.2074 | 0.4468 | % | extracted array | schematic | CI run of e8ae787 |
| fs_error_untrimmed | printed (stretch) | -2.216 | -10.94 | 8.203 | % | extracted array | schematic | CI run of e8ae787 |
| fs_drift | printed (stretch) | 0.2852 | 0.4256 | 0.646 | % | extracted array | schematic | CI run of e8ae787 |
| opamp_phase_margin | at least 55 | 69.97 | 71.52 | 67.26 | deg | schematic | schematic | CI run of e8ae787 |
| startup | at most 100 | 70.53 | 82.32 | 60.03 | us | extracted array | schematic | CI run of e8ae787 |
| model_image_agreement | at most 2.0 | 1.694e-5 | 0.0318 | 0.003458 | dB | model | schematic | CI run of e8ae787 |
| model_image_long | at most -38 | -42.19 | -42.13 | -42.17 | dBc | model | schematic | CI run of e8ae787 |
| model_sfdr_long | at least 44 | 54.49 | 54.5 | 54.45 | dBc | model | schematic | CI run of e8ae787 |
| logic_bench | at most 0 | 0 | - | - | failures | RTL | configured | CI run of e8ae787 |
| logic_reset | at most 0 | 0 | - | - | outputs | RTL | configured | CI run of e8ae787 |
| logic_setup_slack | at least 0 | 2.517 | - | - | ns | routed logic | configured | CI run of e8ae787 |
| logic_hold_slack | at least 0 | 0.1941 | - | - | ns | routed logic | configured | CI run of e8ae787 |
| logic_routed | at most 0 | 0 | - | - | violations | routed logic | configured | CI run of e8ae787 |
| cell_steps | at most 0 | 0 | 0 | 0 | steps | extracted array and clk_gen | schematic | CI run of e8ae787 |
| glitch_per_cell | at most 0.7 | 0.408 | 0.5344 | 0.3471 | fC | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_current | at most 1 | 0.0308 | - | - | uA | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_current_all | printed (stretch) | 0.0308 | 0.01253 | 1.44 | uA | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_entry | at most 10 | 0.0601 | 0.05748 | 0.08541 | us | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_wake | at most 100 | 76.1 | 87.99 | 66.66 | us | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_wake_full_scale | at most 15 | 0.3968 | 8.628 | 10.89 | % | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_toggles | at most 0 | 0 | 0 | 0 | edges | extracted array and clk_gen | schematic | CI run of e8ae787 |
| pd_wake_phase_errors | at most 0 | 0 | 0 | 0 | edges | extracted array and clk_gen | schematic | CI run of e8ae787 |
| trim_settling | at most 150 | 84.4 | 89.87 | 78.83 | us | extracted array | schematic | CI run of e8ae787 |
| startup_end_error | at most 1 | 0.0002964 | 0.003732 | 0.0003499 | % | extracted array | schematic | CI run of e8ae787 |
| startup_full_scale | at most 15 | 2.216 | 11.02 | 8.063 | % | extracted array | schematic | CI run of e8ae787 |
| model_spur_agreement | at most 2.0 | 1.153 | 1.744 | 1.517 | dB | model | schematic | CI run of e8ae787 |
| model_short_function | at most 0 | 0 | 0 | 0 | samples | model | schematic | CI run of e8ae787 |
| model_image_2mhz | at most -38 | -40.97 | -40.92 | -40.95 | dBc | model | schematic | CI run of e8ae787 |
| sine_drift | at most 0.05 | 0.005436 | 0.009244 | 0.0001795 | % | extracted array and clk_gen | schematic | CI run of e8ae787 |
| ripple_drift | at most 0.05 | 0.001267 | 0.005295 | 0.004005 | % | extracted array and clk_gen | schematic | CI run of e8ae787 |
| trim_step | at least 1.0 at most 2.0 | 1.306 | 1.193 | 1.442 | % | extracted array | schematic | CI run of e8ae787 |
| phase_spacing | at most 50 | 11.12 | 23.32 | 9.067 | ps | extracted clk_gen | schematic | CI run of e8ae787 |
| fs_error_trimmed_mismatch | at most 1.0 | 0.6416 | 0.4801 | 0.6904 | % | extracted array | schematic | CI run of e8ae787 |
| array_dnl | at most 0.5 | 0.1726 | 0.2142 | 0.1482 | LSB | layout | layout | CI run of e8ae787 |
| s_cap_spread | at most 5 | 2.43 | 2.358 | 2.505 | % | layout | layout | CI run of e8ae787 |
| ripple_cap | at most 1.0 | 1.257 | 1.335 | 1.193 | pF | layout | layout | CI run of e8ae787 |
| cascode_devices | at most 160 | 76 | 76 | 76 | devices | layout | layout | CI run of e8ae787 |
| clock_phases | at most 0 | 0 | 0 | 0 | edges | layout | layout | CI run of e8ae787 |
<!-- end of results -->

What sets the tightest figures (CI run of cca534e): DNL at ss_cold (0.214 LSB of 0.5) is the MSB
transition, code 127 to 128, of one mismatch sample (sample 11, the worst at every corner; 28 of the
32 untrimmed and trimmed figures at ss_cold read at most 0.16 LSB); the systematic carry there is
-0.0185 to -0.0467 LSB over the corners and crossings (`benches/msb_slice.tcl` on 05ef412, nominal
devices), nearest its 0.05 LSB budget at the ss_hot crossing, where bit 7's cascode sits under its
V_dsat (`doc/crossings.md`). SFDR
(54.76 to 54.87 dBc) now sits at the 64-sample record's own quantisation spur at every corner (the
model with ideal parameters gives 54.84 dBc on the same codes, `doc/next_version.md`), so the
glitch (0.34 / 0.52 / 0.28 fC a toggled cell) no longer sets it. The glitch's largest single-cell
step reads 0.66 fC at ss_cold (glitch_cell_max_fc, printed, against the fitted row's 0.52 and the
0.7 budget), near the budget, and 0.79 fC at the ss_hot crossing, over it (`doc/crossings.md`;
the fitted row reads 0.20 fC there). The ripple sidebands (-54.25 dBc at ss_cold against -46) are 4 to
6 dB above the run before the cascodes: the group nodes carry the units' drain-gate coupling to VGB,
which follows VDDA (ripple sum 1.34 pF at ss_cold against the 1.0 pF budget, `ripple_cap`). The
trimmed full scale at ff_hot (0.45 %, and 0.69 % worst over the mismatch samples) sits within half
of a 1.44 % trim step of the target, as the step allows. The wake's full scale at ff_hot (10.9 % of
15) is the process spread at the one trim word the powerdown bench holds (18, giving 110.9 uA
there), not a wake error: the wake settles within 1 % of that word's DC full scale (pd_wake). The
model's spur agreement (1.59 dB of 2.0 at ff_hot, 1.55 at ss_cold) is met by a small margin: the
short record's largest spur is its codes' own quantisation, two spurs of nearly equal size whose
order moves with small phase differences, while no bin of the two spectra lies further apart than
-61 dBc of the carrier (spur_distance_dbc, ss_cold). The headroom of the cascoded groups at
ss_cold, trimmed (linearity bench, extracted array): on nominal devices the least unit sits 40.9 mV
and the least cascode 40.5 mV over its V_dsat (budget 30 mV each; `signoff sim
signoff/clofold.toml linearity --corner ss_cold --samples 0` on c3831dd), but over the 16 mismatch samples the
least figures are 31.4 mV for a unit and 26.0 mV for a cascode (samples 5 and 13 under 30 mV), so
the budget holds on nominal devices and not with mismatch (`budget_cascode_headroom` in
`signoff/pending`).

## Known issues

Misses of the kit's rules or of the specification's limits that the sign-off command does not show,
each by its name and with its figure (what the command shows, and what is not built yet, is in
`signoff/pending`). None is open.

- `clk_gen:drc:clk_gen/M1.e` (at least 0.22 um of metal1 space beside a line wider than 0.3 um over
  a run of more than 1.0 um) is met: XNC2 is mirrored in `layout/clk_gen.tcl`, and the script
  stops on any two one-finger drain or source pads within 0.22 um of each other over such a run
  (`doc/failures.md`, clk_gen layout).
- The kit's KLayout deck, which the sign-off's DRC runs, marked no M1.e between XNC1's and XNC2's
  pads, both 0.465 um wide, 0.2 um apart over 1.06 um (the kit's `run_drc.py`, deep and flat, on
  the layout before b935ed5). Its rule measures metal1 against the layer's own part wider than
  0.3 um; in a KLayout session that measure found the narrow gate pads beside those pads, not the
  two pads. So such a pair is not shown by `signoff run`. In the layout of b935ed5 a
  KLayout script of the rule as written (M1.e, and Mn.e's 0.24 um beside a line wider than 0.39 um
  on Metal2 to Metal5; a hand run, not one of the project's checks) finds no such pair in
  build/clk_gen.gds or build/cs_array.gds.

## Use

`make sim` runs the sine bench at the typical corner and prints its figures; like every target that
simulates, it first builds the layouts that the configurations list (`build/cs_array.gds`,
`build/clk_gen.gds`). `make test` builds them (`make layout`, Magic), then runs `signoff run` on
every configuration in `signoff/`, side by side: `clofold.toml` (the whole macro, kind models),
`clk_gen.toml` (the drawn clock generator, kind analog) and `cs_array.toml` (the drawn array, kind
analog); the unit tests of the measurement code (`make unit`, ending on 'N passed, N failed') run
on clk_gen's lane after its run, and their output ends `build/signoff-clk_gen.log`. CI (`.ci/run`) does the same and prints
the open items. `make bench BENCH=opamp CORNER=ss_cold` runs one bench at one corner. Outside CI,
`make linearity-full` runs the full 256-code DC sweep, `make crossings` the crossings and `make
crossings-clk_gen` the clock generator's benches alone at the crossings (`doc/crossings.md`).

Cores. Every bench runs one simulation process at a time (the model benches run their ngspice
decks and their Verilator records one after another; the flow routes on one thread), so a configuration's
`-j` is the number of simulations it runs at once. clofold's run has two parts, its rows and then
its five planted faults, which signoff runs one core each and which leave the other cores idle.
So `make signoff` gives `clofold.toml` every core of `nproc` (which follows `taskset`), and the
short configurations (`clk_gen.toml`, `cs_array.toml`) wait until clofold's faults begin (signoff
makes `build/signoff/clofold/faults` then; they start anyway if clofold's run ends first) and share
the cores the faults leave, the remainder to the last: on 8 cores clofold's rows run 8 at once and
then clk_gen runs with `-j 1` and cs_array with `-j 2` (the CI run of e8ae787: rows 1871 s, then
clk_gen 147 s, the unit tests 20 s and cs_array 601 s beside the faults' 586 s). Where the cores do not outnumber the faults by one a short configuration,
each short configuration gets one core from the start and clofold the rest. Either way the machine
never has more runnable simulations than cores. No bench runs under `nice`. This order was set after
the last whole CI run below (cca534e gave clofold 7 cores and cs_array 1 from the start); its saving
is estimated from that run's times, not measured by a whole run: clofold's rows on 8 slots in place
of 7 (48.4 minutes of rows at 7 slots, about 42 at 8), with cs_array's 19 minutes and the unit tests
moved beside the 17-minute faults. On a clean clone of 754d446, on a day the machine ran about 1.7 times slower
(the six-core run under Simulation time), clofold's rows ended at 5052 s on 8 slots, against 6872 s on 5 that day,
and cs_array started then with `-j 3` beside the five faults; that run was not followed to its end.

Order. signoff queues a configuration's runs in the order of its `[[spec]]` rows, the locked file's
rows first and the project's after; a bench's runs (corner by corner, each corner's mismatch samples
in turn) join the queue at the first row that names the bench, and start in that order as `-j` slots
free up. The planted faults run after every row has been judged, each fault's rerun on `-j` divided
by the number of faults (one core each here: eight cores, five faults), so the model bench that the
PH3 fault reruns runs its three corners one after another; since the split it holds block runs and
the model only (about 6 minutes a corner at tt against 13.2 with the transistor record, below).
So the sine and ripple records (the lock's first rows) start first, then linearity, trim, opamp,
startup, model_short, model, logic and flow; then the project's rows, ordered for this queue: the
benches of a few long runs first (bits, powerdown, trim_settle), the clock's and the trim's 48-run
mismatch samples last, so that short runs fill the cores at the end (in the CI run of 7fe1688, before
this order, the power-down bench came last and ran alone on three cores for six minutes). The order
of the locked rows is fixed by the locked file.

The project needs `signoff`, the tested sign-off command of this workplace, with ngspice, Magic,
netgen, KLayout, Verilator, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` (Yosys,
OpenROAD) and the IHP SG13G2 kit under `PDK_ROOT`. signoff's last line is its verdict, and only
SIGNOFF PASS is signed off. While `signoff/pending` lists open parts and missed rows, the clofold
run ends SIGNOFF OPEN with them.

## Benches

| bench | what it runs | figures |
|---|---|---|
| sine | trim at the corner, then the whole macro: 64 samples of 1.875 MHz full scale after two samples of pre-roll | image_dbc, sfdr_dbc, power_uw, sample_errors, drift_pct |
| ripple | the same with 10 mV peak of 5.25 MHz on VDDA | spur_dbc, sideband_low_dbc, sideband_high_dbc |
| bits | the whole macro with code 0 alternating with each single bit | step_errors (each cell's quarter step against its weight), glitch_on_fc, glitch_off_fc, glitch_fc (charge a switch pair turning on or off adds to IOUTP - IOUTN) |
| linearity | bias, filter, array and the 32 cells' switch pairs at DC, untrimmed then trimmed, 16 seeds a corner | dnl_lsb, inl_lsb, headroom_mv |
| trim | the tester's procedure at 27 C and 1.2 V, the 32-word characteristic of the master current, the trimmed part from -40 to 105 C; 16 mismatch samples a corner, each running the procedure alone (fs_error_trimmed_mismatch reads nothing else) | fs_error_pct, fs_untrimmed_pct, fs_drift_pct, step_pct, trim_dnl_step |
| trim_settle | a TRIM write from word 16 to 24 through kit buffers, on the trim bench's DC netlist at code 255, 200 us of record against the DC point at word 24 | settle_us (to 0.1 % of the step: read to 2 %, then the fitted time constant), step_pct, tau_us |
| opamp | the V-to-I loop broken with an L-C at the op-amp's input, bias_trim's gates as load | pm_deg |
| startup | 10 us and 1 ms supply ramps, a forced dead state, a start from the zero-current state (outputs at -2.3 mV) and a start from power-down (PD released), each against the live DC solution | settle_us, end_error_pct, fs_error_pct |
| powerdown | two decks whose currents add up: the analog side (bias, filter, array and the 32 cells' switch pairs at code 255, trim word 18) with PD high from 2 to 42 us, and the digital side (clk_gen and the 32 switch cells' flip-flops with their wire loads) with CLK96 at 96 MHz throughout, D changing until PD rises and held after, RST_N low two edges before PD rises and released two edges after it falls, as the control logic sequences them | pd_current_ua (VDDA plus VDDD in power-down, averaged in the transients after entry), pd_entry_us, pd_wake_us, wake_fs_error_pct, pd_toggles, pd_wake_phase_errors, ck_min_high_ns |
| clock | clk_gen extracted, each phase line loaded by its eight cells' CK inputs (`benches/ck_load.spice`: sw_ff's clock inverter and the gates it drives, m = 8) and its 30 fF wire estimate, 16 CLK96 periods after RST_N rises; 16 mismatch samples a corner in clofold's configuration, nominal devices in clk_gen's | phase_err_ps (each PH rising edge against its place about the mean of the four), phase_errors (PHk's n-th rising edge after the release must come within 2.6 ns after CLK96 edge 4n + k + 1; a missing, extra or late edge counts), ck2ph_ps, idd_ua |
| stimulus | the breakpoint-free sources and the records' 100 ps PWL, each through the kit buffers into clk_gen and the 32 flip-flops' D and CK loads, codes 0, 255, 0 | clk_rise_change_pct, clk_fall_change_pct, clk_shift_ps, arrival_change_ps |
| model | block runs for the model's parameters (DC, clk_gen, switch slice), 16 mismatch draws of long records on the model; no transistor record | image_dbc, sfdr_dbc, image_2mhz_dbc |
| model_short | the same block runs, a 16-sample record on transistors and on the model | image_error_db, spur_error_db, short_sample_errors |
| array (`cs_array.toml`) | the extracted array at DC, S nets into their cells' switch pairs and the terminations, VM fed by the bias chain, VCAS from it, VGB through bias_filter; 16 mismatch samples a corner; in each corner's nominal run an AC deck with every node of the array held at its operating point, the group nodes through a copy of the extracted array with them as ports | dnl_lsb, the units' and cascodes' headroom, the cascode device count; each S net's capacitance and their worst spread (s_cap_spread_pct), the ripple sum at 5.25 MHz (ripple_cap_pf) with its S and G parts, VGB's capacitance |
| logic | `benches/logic.tcl`: clofold_ctrl around the model in Verilator (`benches/logic_bench.sv`), then clofold_ctrl alone in Icarus (`benches/logic_reset.sv`); no corners | failures, unknown_outputs |
| flow | `flow/flow.tcl`: clofold_ctrl through the stock ORFS flow, then `flow/timing.tcl` on the routed block at the slow and fast corners; no corners | violations, setup_slack_ns, hold_slack_ns |
| clock (`clk_gen.toml`) | the clock deck on the extracted clk_gen alone, nominal devices | phase_errors (`clock_phases`) |

`benches/` holds the benches and their decks. The arithmetic they share is product code in `tcl/`,
each file with its tcltest cases in `tests/`: the spectrum, power, drift, sample and glitch
arithmetic of the records (`tcl/spectrum.tcl`), the DNL and INL (`tcl/linearity.tcl`), the
tester's trim (`tcl/trim.tcl`), the settling fit (`tcl/settle.tcl`), the array map
(`tcl/array_map.tcl`) and the datasheet's tables (`tcl/datasheet.tcl`).

The tester's procedure (`trim::search`) waits 150 us (`trim::settle_us`) after each TRIM write
before it reads, and the `trim_settling` row holds every corner's settling time to that wait; the DC
benches' meter has nothing to wait for.

The DC benches load a netlist once and solve all its points in one ngspice session: pipe mode
(`ngspice -p`) keeps the deck loaded while the bench sends commands and reads the output up to an
echoed mark (`bench::session_open` and `session_ask` in `benches/common.tcl`). The trim search sets
each word on the vtrim sources with `alter` in one session on `trim.sp` (each word's output kept as
`trim_w<word>.log`), and the linearity bench's untrimmed and trimmed points go through a second
session on `points.sp`, the netlist with its 32 probes; the search keeps the netlist without probes,
which move the code-255 output by 4e-6 of itself, within reltol. A load of the kit's models and a DC
netlist costs about 4 s, so a linearity run starts ngspice twice where it started it six times, and
a trim search once where it started it once a word. The linearity bench of tt sample 1, run by hand
on the decks of a `signoff sim` run with other work on the machine, took 96.0 and 78.4 s of wall
time before and 67.5 and 70.2 s after; the ss_cold nominal run 106.4 s before and 94.8 s after;
`signoff sim` of trim at tt with 2 samples (three runs, two at a time) 77.4 s before and 60.1 s
after. Each operating point starts in dynamic gmin stepping (a second `op` in a session starts
from zero again, not from the last solution), with the same result as one run a deck: every
figure of linearity and trim at tt (2 mismatch samples) and at ss_cold (the nominal run) equalled
that of one run a deck to its printed digits, with the same trim words. From zero alone, one point
of one draw found no DC solution (`doc/failures.md`, R36), so every DC deck (the trim search, the
linearity points, the trim characteristic and drift, the model's DC run, the array bench) starts
each point from a `.nodeset` of the bias loop's nodes (`bench::loop_nodes`) at a converged
solution of the same corner and sample: `loop.sp` in the run folder, the bias chain and filter of
the same netlist (the same mismatch draws) with 16 master units at VM in place of the array, whose
operating point takes about a second. An ngspice error line, an aborted analysis, an operating
point that fell back to ngspice's transient op (its note 'Transient op started'), a missing
reading or a session that ends early fails the bench, naming the deck, trim word and code of the
point.

Every input of the whole-macro benches reaches the macro through a kit buffer (`sg13g2_buf_1`) from
PWL sources with 100 ps edges; codes come from `benches/codes.tcl`, whose output
(`benches/codes_sine.inc`, `benches/codes_sine_2mhz.inc`, `benches/codes_bits.inc`) is committed
and checked by the benches. The PWL corners, four a CLK96 period, set the records' time step
(15,352 time points in the sine record at tt, about the same at every corner): ngspice cuts its
step to a tenth of the last one at each corner. `codes.tcl` also writes breakpoint-free sources
(`codes::sources ... smooth`: B sources of time whose edges are the 100 ps ramp with its corners
rounded over 1 % of the swing); the `stimulus` bench runs them and the PWL through the same buffers
into clk_gen and the 32 flip-flops' D and CK loads and prints the largest change of CLK96's 10-90 %
times (`clk_rise_change_pct`, `clk_fall_change_pct`), of its VDD/2 crossings (`clk_shift_ps`) and
of the code's arrival before each phase edge (`arrival_change_ps`). The records do not take them
yet: every whole-macro transient tried with them stopped on 'timestep too small'
(`doc/failures.md`). Against the PWL (stimulus bench, `signoff sim` on a846ec5, tt / ss_cold /
ff_hot): 10-90 % rise 5.5 / 5.4 / 8.8 % and fall 8.5 / 5.6 / 10.0 % slower, crossings 1.4 / 3.9 /
0.6 ps and the code's arrival 0.8 / 1.8 / 0.8 ps off, so their fall at ff_hot already misses the
10 % that a stimulus standing in for the PWL must keep.
The switch-cell latches are held at the first code while the operating point is found, and a run with
any Q or QB between 20 % and 80 % of VDDD at t = 0, or with Q equal to QB, fails (`bench::latch_hold`
and `bench::latch_check` in `benches/common.tcl`, for the sine, ripple and bits records and the
model bench's short record alike).

On the kit's nominal models every command bench includes the cells with each set of parallel kit
transistors (one kit model, the same four nets, every parameter equal) as one instance with m = N
(`tcl/parallel.tcl`, `bench::netlist`): the kit's MOS subcircuit hands m to the compact model as its
multiplier, so the extracted array's 1,282 transistors become 95 instances and the whole-macro record
costs about 55 % of its CPU (the same time points; IOUTP - IOUTN within 7.8 uV over the first 0.4 us of
the sine record at tt, `doc/failures.md`, CI time). Under a mismatch library every instance draws its
own parameters, so the mismatch samples (linearity, trim, the array bench, the clock bench's deck)
keep every device. The whole-macro records (sine, ripple, bits, the model's short record) find their
operating point by gmin stepping from the bias loop's solution at their trim word
(`bench::record_options`), not from zero after a failed Newton start: 31 against 124 CPU seconds at
tt, the same solution.

`sample_errors` counts, of the 256 quarter-sample instants, those whose IOUTP - IOUTN is more than
one LSB off I_FS (2 s/255 - 1), where s is the staircase of the four sub-DACs' codes and I_FS the
measured mean of IOUTP + IOUTN: one offset is free and the gain is not, so a stopped clock, a stuck
phase, swapped outputs and half gain all count (tests in `tests/spectrum.test`).

The linearity bench does not sweep 256 DC points in CI. A DC point of this netlist costs 5 to 10 s
of CPU (a `.dc` sweep from code to code was slower still, as ngspice fell back to gmin stepping at
most steps and once spent 16 minutes on one sample), and the row asks for 16 seeds at three corners.
So the bench finds one fresh operating point at each of code 0, code 255 and the major carry (127),
reads the 32 group currents through a 0 V ammeter in each drain (each group at its own V(S)), builds
the transfer of every code from them, and fails if the measured output at any of the three codes
differs from that sum by more than 0.05 LSB (at most 0.0008 LSB was seen). At tt with nominal devices
the full `.dc` sweep (`make linearity-full`, since moved to one operating point a code) gave DNL
0.1405 LSB and INL 0.0712 LSB untrimmed, against 0.1409 and 0.0705 from the group currents.

## Model

`model/clofold.sv` is a real-number SystemVerilog model of the macro, run in Verilator, with the
number of phases P and bits B as parameters (4 and 8 here). Sub-DAC p captures D on its phase edge
and each of its B group currents moves to the new side after its bit's cell delay, exponentially
with the bit's time constant. Every switch pair that toggles adds its glitch charge to IOUTP - IOUTN,
one charge for turning on and one for turning off. Full scale is the bias gain times VREF times
(1 + trim step (TRIM - 16)). The outputs hold the exact mean currents between two rising edges of
the `strobe` input, so a bench that strobes 16 times a sample reads the spectrum within 0.05 dB at
the first image. Parameters are read at time 0 from the file given by `+clofold_params=FILE`, one
`name value` a line; `model/nominal.params` holds design values (written by
`tclsh model/model.tcl nominal`, no simulation).

| parameter | meaning | taken from (model bench, same corner and sample) |
|---|---|---|
| weight_P_B | share of full scale of sub-DAC P's bit-B group | the 32 group currents at code 255, DC netlist with the array |
| full_scale_per_volt | full scale over VREF at TRIM 16 | the same operating point |
| trim_step, trim_reset | full scale per trim word, reset word 16 | operating points at words 16 and 24 |
| phase_edge_P | PH P's rising edge after the CLK96 edge that starts the sample | clk_gen (extracted) with its eight cells' CK inputs (`benches/ck_load.spice`, as the clock bench) and the wire estimate on each phase |
| cell_delay_B, settle_tau_B | start and time constant of bit B's step after its capture | switch-slice transient, 50 % and 90 % crossings of bits 5 to 7 (bits 0 to 4 take bit 5's) |
| glitch_on, glitch_off | charge a switch pair adds to IOUTP - IOUTN turning on and off | the same slice, fitted as the bits bench fits its record |
| pairs_B | switch pairs in bit B's cell | spice/clofold.spice |

Two benches run the model, each one simulation at a time, so that it takes one core beside
signoff's own parallel runs, and each with its own block runs: the DC run, the clk_gen run and the
switch slice that give the parameters (printed in its log), then the model's Verilator build (one
job). Both run the same code, `modelbench::blocks` in `model/bench.tcl`. The `model` bench
(`tclsh model/bench.tcl long`, `make model CORNER=tt`) then runs the model's long records and holds
no transistor record, so the planted PH3 fault, aimed at its `image_dbc`, reruns block runs and the
model alone. The `model_short` bench (`tclsh model/bench.tcl short`, `make model-short CORNER=tt`)
runs one short record on transistors (one 1.5 MHz cycle in 16 samples after two of pre-roll, trim
word 16) and the model on the same codes: `image_error_db` and `spur_error_db` are the differences
of the first image and of the largest in-band spur, and `short_sample_errors` counts the record's
quarter-sample instants off the staircase, as the sine bench does. The
clk_gen run ends one sample after the CLK96 edge of the sample it measures (the third), the latest
phase edge the bench takes, and the slice half a period after its last measured step. Runs four
samples (clk_gen) and half a period (slice) longer gave the same parameters and figures to every
printed digit (`signoff sim` at tt on 8f9400d against its parent e4ae72b, array extracted), and
the clk_gen deck alone the same phase edges at ss_cold and ff_hot. The slice takes a step every two
CLK96 periods, D changing one CLK96 period before each capture; at the sample period (a step every
four) it ran twice as long for settling within 1.5 % and glitch charges within 0.009 fC at tt and
ss_cold and 0.08 fC at ff_hot, the long records' figures within 0.01 dB (`doc/failures.md`, CI
time). Its long records draw the 32
group weights 16 times with fixed seeds by Pelgrom's law (kit lv PMOS A_VT 2.2 mV um and A_beta
0.33 % um, the unit's g_m/I from the same DC run, a group of n units moving by sigma_u / sqrt(n)),
and run 4096 samples of 1.875 MHz (`image_dbc`, `sfdr_dbc`) and 4080 samples of 2 MHz, 340 cycles
(`image_2mhz_dbc`), each the worst of the draws. The model's own tests (`tests/model.test`) check
the ideal model against the four-phase formula (-42.11 dBc), two coinciding captures (about
-29 dBc), the full scale against VREF and TRIM, and the sign and size of the glitch charge.
`doc/model_sweeps.tcl` plots the model's image against excitation frequency and writes the
10-bit, eight-phase table of `doc/next_version.md`.

From the model benches in the CI run of cca534e (array extracted, tt / ss_cold / ff_hot): the
model's image agrees with the transistors' within 0.059 / 0.045 / 0.016 dB, the largest in-band
spur within 1.10 / 1.55 / 1.59 dB, and no in-band bin of the two spectra lies further apart than
-69.0 / -61.2 / -62.8 dBc of the carrier (`spur_distance_dbc`). The long records give at worst
-42.16 / -42.17 / -42.13 dBc of image and 54.49 / 54.50 / 54.44 dBc of SFDR over the 16 draws, and
-40.94 / -40.96 / -40.91 dBc of image at 2 MHz. The 2 MHz record on transistors (`make sine-2mhz`,
5 cycles in 60 samples, `signoff sim` at tt on a development commit folded into 9c1594a, array
extracted, 1662 CPU seconds, not rerun since, so before the cascoded groups) gives -40.93 dBc of
image and 54.36 dBc of SFDR, within 0.01 dB of the model's image at tt then. The spur agreement
(1.55 and 1.59 dB at ss_cold and ff_hot) is close to its 2 dB: the short record's largest spur is
its codes' own quantisation, so small phase differences between two spurs of nearly equal size
move it, while the spectra themselves agree within -61 dBc. The slice that gives the glitch is one
sub-DAC on kit units through their groups' cascodes, VCAS from the bias chain, with no array
wiring; it reads -0.21 / -0.62 / +0.47 fC for a pair turning on and -0.04 / +0.10 / -0.49 fC
turning off, against the bits bench's -0.34 / -0.52 / +0.23 and -0.03 / +0.09 / -0.28 fC on the
whole macro (CI run of cca534e), so the model carries a larger glitch than the macro at ff_hot
(`model_slice_glitch` in `signoff/pending`). Applied
to a copy, the planted fault `tests/faults/ph3_from_q1.patch` (PH3's buffer fed from /Q1) puts PH3
on PH2's edge, and the long-record image rises to -29.01 dBc at tt.

## Control logic

`rtl/clofold_ctrl.sv` sits beside the macro on CLK96 (96 MHz), one clock domain. RST_N from the pad
is released through two flops (asserted at once, released on the second CLK96 rising edge) into the
logic's own reset `rst_n_sync`; the macro's RST_N is the output `macro_rst_n`, low at once on the pad
reset and released two edges after `rst_n_sync` (the fourth CLK96 rising edge after the pad releases),
so the clock generator leaves reset cleanly. The output `pd` drives the macro's PD. SCK, SDI and CS_N
pass two-flop synchronisers and are read at CLK96, SDI on SCK's rising edge, so SCK runs at most at
CLK96/8 (12 MHz). A frame is 15 bits, MSB first, while CS_N is low; CS_N rising loads it into the
holding register only after exactly 15 SCK edges, and any other count leaves the register as it was.
The registers are reset by `rst_n_sync` alone, never by the power-down sequence: the trim word holds
through a power-down, and a frame received in power-down takes effect (CLK96 keeps running).

| bit (first sent = 14) | field | reset | drives |
|---|---|---|---|
| 14 | pd | 0 | 1 enters power-down, 0 leaves it (sequences below) |
| 13 | test_enable | 0 | D = test_code when 1, else the synthesizer's code (D = 0 while pd is high) |
| 12 to 8 | trim[4:0] | 16 | TRIM4..TRIM0, full scale in steps near 1.35 %; held through power-down |
| 7 to 0 | test_code[7:0] | 0 | D7..D0 while test_enable is 1 |

Power-down sequences, CLK96 rising edge by edge, edge e being the one that loads the frame (the
logic bench checks each edge; CS_N rising reaches edge e about three edges after it, through the
synchronisers):

| edge | entering (pd written 1) | leaving (pd written 0) |
|---|---|---|
| e+1 | RST_N low; PD low, D the code | PD low, D back to the code; RST_N low |
| e+2 | RST_N low, PD low (second edge with RST_N low: clk_gen at Q1 = Q2 = 0) | RST_N low, PD low (second edge) |
| e+3 | PD high, D = 0; RST_N stays low | RST_N high: PH0 rises on the next edge |

So clk_gen sees RST_N low with PD low on two CLK96 edges in each direction: its counter is reset
before the gate closes, and is still held when the gate opens.

The code mux in front of D is combinational: the synthesizer launches its code on the CLK96 falling
edge, half a cycle before the macro's PH0 capture, so each capture stays 5.2 ns from a change.
The logic bench checks the reset values, trim words 24 and 9 against the model's own trim step (full
scale within 0.01 %), the test code and its enable against the model's differential output, frames of
14 and 16 bits (ignored), the synchronised release, both power-down sequences edge by edge (RST_N,
PD and D at every CLK96 edge, the trim word on every edge), the model's outputs at exactly 0 in
power-down with D at 0 even with the test code enabled, a frame received in power-down (trim 24)
taking effect, full scale after the wake, and a pad reset during power-down; the Icarus test holds
RST_N low with SCK, SDI and CS_N unknown and counts output bits left unknown. `make logic` and `make flow` run the two benches.

The flow (`flow/config.mk`, `flow/constraint.sdc`) repairs both the slow (1.08 V, 125 C) and the
fast (1.32 V, -40 C) corner with a 5 % derate and 0.1 ns of clock uncertainty. Its work folders go
in the bench's run folder (`build/flow` by hand). The code-to-D path sets the setup slack: the code
arrives 1 ns after the falling edge and D must be there 1 ns before PH0's edge. The kit's KLayout
deck (sg13g2_minimal) finds only its density rules on the block alone; those hold for the whole chip
and are left out of the count.

| figure | value | where |
|---|---|---|
| logic bench failures | 0 of 64 checks | Verilator, nominal model parameters |
| unknown outputs after reset | 0 of 15 bits | Icarus, 15 looks in and after reset, four release edges |
| routed violations | 0 | detailed router, antenna check, KLayout deck less density |
| setup slack | 2.52 ns | slow corner, code to D (2.87 ns at the fast corner) |
| hold slack | 0.19 ns | fast corner, shift register (0.22 ns at the slow corner) |
| block | 48 flip-flops, 153.5 x 153.5 um die | 38 % utilisation after repair buffers |

The table's figures are from the clean-clone CI run of 92c9eaf (routed logic; RTL for the two
benches). Setup slack fell from 2.60 ns as D's mux took the power-down term.

Before power-down: from `signoff sim` on 6a07828, the development commit that added the logic (folded into 9c1594a): the logic bench took 26 s of wall time
(27 CPU seconds, nearly all Verilator's build), the flow 123 s (172 CPU seconds, two threads); the flow now routes on one thread, 188 s of wall time
beside other work with the same slack (`signoff sim` on 2dfa0b7). The
planted fault `tests/faults/trim_reset_zero.patch` (trim register reset to word 0) fails 9 of the
64 checks now (a hand run of the logic bench on the patched logic).

## Simulation time

Each whole-macro run: accepted time points (ngspice's time points less its rejected steps) and CPU
seconds of the transient's ngspice (`Total analysis time`), tt / ss_cold / ff_hot, in four runs.
Before the CI-time work: CPU from the clean-clone CI run of 6daf811 (8 cores, 4575 s of wall time),
time points of the sine from the clean-clone CI run of e4ae72b (the same decks), of the bits at tt
from a `signoff sim` of e4ae72b. After it: the clean-clone CI run of a3c48eb (the same circuits as
6daf811, every figure the same but for the trim rows' fourth digit). With power-down: the
clean-clone CI run of ee25dbb, whose circuits hold the power-down devices; the decks' stimulus and
step control are those of a3c48eb. With the cascoded groups: the clean-clone CI run of cca534e
(`.ci/run`, 8 cores, nothing else running, 3942 s), whose array holds 76 extracted cascode devices
and whose 32 cells hold one sw_pair each (bits 6 and 7 had two and four before).

| run | points before (e4ae72b) | CPU s before (6daf811) | points a3c48eb | CPU s a3c48eb | points ee25dbb | CPU s ee25dbb | points cca534e | CPU s cca534e | points aa18100 | CPU s aa18100 | points 7fe1688 | CPU s 7fe1688 | points e8ae787 | CPU s e8ae787 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sine | 15,353 / 15,463 / 15,368 | 1461 / 2731 / 1522 | 15,352 / 15,462 / 15,367 | 1578 / 1721 / 1620 | 15,225 / 15,283 / 15,362 | 1326 / 1393 / 1334 | 15,163 / 15,233 / 15,290 | 1355 / 1420 / 1348 | 17,232 / 16,886 / 16,281 | 2676 / 2772 / 2334 | 17,232 / 16,886 / 16,291 | 2501 / 2420 / 2012 | 17,144 / 16,877 / 16,293 | 959 / 971 / 832 |
| ripple | (as the sine) | 1513 / 2681 / 1473 | 15,352 / 15,462 / 15,367 | 1585 / 1741 / 1618 | 15,226 / 15,283 / 15,362 | 1334 / 1373 / 1344 | 15,163 / 15,232 / 15,290 | 1343 / 1423 / 1373 | 17,234 / 16,886 / 16,281 | 2805 / 2815 / 2368 | 17,234 / 16,886 / 16,291 | 2290 / 2409 / 2211 | 17,144 / 16,878 / 16,293 | 956 / 978 / 822 |
| bits | 4,647 at tt | 513 / 928 / 509 | 4,647 / 4,667 / 4,635 | 531 / 580 / 499 | 4,615 / 4,611 / 4,646 | 504 / 505 / 511 | 4,608 / 4,604 / 4,614 | 436 / 446 / 405 | 5,274 / 5,166 / 5,009 | 900 / 911 / 705 | 5,274 / 5,166 / 5,009 | 808 / 779 / 608 | 5,255 / 5,159 / 5,011 | 285 / 295 / 251 |
| short whole-macro record (model bench, then model_short) | - | 613 / 864 / 554 | 4,257 / 4,277 / 4,260 | 492 / 538 / 475 | 4,223 / 4,227 / 4,257 | 473 / 500 / 448 | 4,211 / 4,216 / 4,241 | 411 / 445 / 408 | 4,800 / 4,697 / 4,543 | 920 / 855 / 756 | 4,800 / 4,697 / 4,543 | 733 / 722 / 594 | 4,771 / 4,692 / 4,545 | 273 / 271 / 242 |
| model bench's ngspice, all four decks (before the split) | - | 1275 / 1750 / 1171 | - | 756 / 817 / 728 | - | 732 / 760 / 711 | - | - | - | - | - | - | - | - |
| model bench's ngspice after the split (DC, clk_gen, slice) | - | - | - | - | - | - | - | 352 / 404 / 324 | - | 528 / 545 / 451 | - | 369 / 482 / 385 | - | 124 / 161 / 124 |
| model_short's ngspice (DC, clk_gen, slice, record) | - | - | - | - | - | - | - | 771 / 863 / 760 | - | 1397 / 1535 / 1243 | - | 1131 / 1213 / 988 | - | 405 / 437 / 369 |
| powerdown bench, both decks | - | - | - | - | - | 265 / 249 / 213 | - | 191 / 194 / 166 | - | 343 / 334 / 298 | - | 369 / 343 / 397 | - | 201 / 194 / 201 |

The clean-clone CI run of e8ae787 (8 cores, nothing else running, empty HOME), whose clk_gen has
XNC2 mirrored (M1.e, Known issues; ck, nck and rb within 1.1 fF of their extraction before): exit 0
after 2500 s, 42 minutes, every configuration's verdict as in 7fe1688's run. clofold's
configuration took 2448 s, its faults beginning 1871 s in; clk_gen's 147 s, the unit tests 20 s
and cs_array's 601 s ran beside the faults. No bench deck changed between the two runs (the order
of clofold's own rows did, 14ef84f). The records' time points lie within 0.6 % of 7fe1688's and
their CPU seconds are 35 to 42 % of that run's: the machine gave each simulation much more that
day, so 42 against 100 minutes is no like-for-like comparison either.

After the CI time-out (7fe1688 against aa18100): the submission of 8b1ebac (the circuits of aa18100)
did not finish within CI's 120 minutes on the machine that runs CI. Four changes followed, each
checked against the figures it could move (`doc/failures.md`, CI time): parallel kit devices merged
on the nominal models (`tcl/parallel.tcl`; the extracted array's 1,282 transistors as 95
instances), the records' operating point from the bias loop's solution (`bench::record_options`),
the model's switch slice a step every two CLK96 periods, and one Verilator build for every model
run (`make model-build`). The clean-clone CI run of 7fe1688 (8 cores, nothing else running, empty
HOME): exit 0 after 6019 s, 100 minutes, with every configuration's verdict as before (clofold and
clk_gen SIGNOFF PASS, cs_array OPEN on ripple_cap). The results table's figures are aa18100's within
a few units of their fourth digit, except: the model's spur agreement 1.165 / 1.711 / 1.515 dB
against 1.124 / 1.72 / 1.556 (the shorter slice), the trimmed full-scale error at 27 C 0.397 /
0.2074 / 0.4468 % against 0.3884 / 0.2303 / 0.4495, and the start-up end error 0.0003 / 0.0037 /
0.0003 % against 0.0073 / 0.113 / 0.0168 (the transient's end and the DC solution, both on the
merged netlist, now agree more closely; the VGB gate-leakage sum, `doc/failures.md`). clofold's rows took 5066 s and its five faults 868 s
(the PH3 fault's rerun of the model bench 784 s: tt and ss_cold side by side, 310 and 560 s, then
ff_hot 455 s, each on the shared Verilator build; vgb_pullup_polarity's powerdown rerun 866 s,
clock_gate_left_off 394 s); clk_gen's configuration 326 s and the unit tests 33 s on its lane,
cs_array's 919 s, both beside the faults. The time points are those of aa18100, and the records
took 2012 to 2501 CPU s against 2334 to 2805: the same day, hand runs of the first 0.4 us of the sine
record side by side took 0.083 CPU s a transient point merged against 0.156 unmerged, while in CI,
eight simulations at once, the merged record took 0.12 to 0.15 s a point; and KLayout's DRC of
clk_gen took 159 s against 54 in aa18100's run. So that day's machine gave each simulation much less
than on the day of aa18100, and 100 minutes is that day's figure, not a like-for-like comparison.
Slot time of the rows (the sum of each run's wall time, 38,426 s on 8 slots): linearity 8394 (48
mismatch runs), sine 6984, ripple 6963, clock 3651 (48 mismatch runs of the extracted clk_gen at a
fixed 20 ps step), model_short 3389, trim 3236 (51 runs), bits 2289, model 1482, powerdown 1142,
startup 454, flow 198, trim_settle 156, logic 64, opamp 24; the mismatch runs, 40 % of it, keep every
device. The powerdown bench came last and ran alone on three of the eight cores for its last six
minutes; clofold's own rows are now ordered for the scheduler (after this run, so not timed).

With clk_gen drawn (aa18100 against cca534e): the clean-clone CI run of aa18100 (8 cores, nothing
else running, 6190 s), every bench that holds clk_gen simulating its extraction (116 device instances,
the eight output devices' two fingers apart, and 703 capacitors, 492 fF of wiring, in place of the
schematic's 108 devices with no wiring). The time points of every
whole-macro record rose: the sine 15,163 / 15,233 / 15,290 to 17,232 / 16,886 / 16,281 (+13.6 /
+10.9 / +6.5 % at tt / ss_cold / ff_hot), the bits and the short record by 7 to 14 %; the drawn
clock lines slow clk_gen's internal edges (ck and ckb 71 and 74 fF), and ngspice takes more steps
on them. So "a drawn leaf adds capacitors, not devices" holds for the netlist but not for the time
points. The CPU seconds are not comparable with cca534e's: the machine ran slower that day, about
as in the unfinished eight-core run of 754d446 on the same clk_gen schematic (sine 15,163 / 15,233
/ 15,290 points in 2752 / 2914 / 2533 CPU s, 0.17 to 0.19 s a point, against 0.14 to 0.16 here and
0.09 in the run of cca534e). The model bench's ngspice fell from 657 / 824 / 700 CPU s (754d446) to
528 / 545 / 451: its clk_gen run now loads each phase with the clock bench's eight CK inputs
(`benches/ck_load.spice`) in place of eight whole flip-flops, 19 CPU s at tt against 179.

Where the CI run of aa18100's time went: clofold's rows took 4759 s (79 minutes) on 8 slots, the
sine and ripple records the first 46 minutes; its five planted faults 1425 s (24 minutes): the
PH3 fault's rerun of the model bench 1424 s (its ss_cold and tt runs side by side, 574 and 1013 s
of wall time, then ff_hot 831 s; image -29.14, -29.13 and -29.08 dBc, the model's switch slice the
largest part of each), vgb_pullup_polarity's rerun of the powerdown bench 1263 s, clock_gate_left_off
393 s (pd_current 22.5 uA at tt). clk_gen's configuration (236 s with -j 1, the unit tests 64 s after
it on its lane) and cs_array's (874 s with -j 2) ran beside the faults. 6190 s in all, 103 minutes:
over the 60 minutes aimed at and inside CI's 120 by 17 minutes (`simulation_time` in
`signoff/pending`); on the slow day of 754d446 the same work would take about 120.

With the cascoded groups (cca534e against ee25dbb): the time points of every whole-macro record
moved by under 1 % (sine -0.4 / -0.3 / -0.5 %); the CPU of the sine and ripple records by +1.0 to
+3.6 %, inside the 5 % that R34 allows. The bits record and the short record took 9 to 21 % less
CPU on the same points; their netlists lost 16 switch pairs (bits 6 and 7 now one pair a cell) and
gained 76 cascode devices, which these runs do not separate from the machine's other load. The
model's switch slice grew from 135 CPU s at tt to 223 (and 291 at ss_cold in model_short): its
units now reach the pairs through their groups' cascodes, with VCAS from the bias chain. The
powerdown bench's two decks took 22 to 28 % less CPU.

What moved: ss_cold now costs what tt does. It had the same time points as tt at 1.7 times the
CPU: ngspice orders the matrix at the first transient iteration and takes a diagonal pivot only above
`pivtol` (1e-13 S); at the slow process and -40 C some diagonal entries sit below that then, and
Sparse pivots off the diagonal for the whole run (35,650 fill-ins against 4,298 at tt, each LU 5.6
times the work). `pivtol=1e-20` in `benches/macro_tran.sp` and the model bench's clk_gen run keeps
the diagonal: the same points and iterations, the output within 4 nV. The tt and ff_hot records did
not get much cheaper. Their step is set by the CLK96 PWL's 1,056 corners, and every breakpoint-free
source tried stopped the transient on 'timestep too small' (`doc/failures.md`, open as
`stimulus_breakpoints`). The power-down devices changed the points by under 1 %; the CPU a point
of the sine fell by 15 % from the a3c48eb run to the ee25dbb run with the same step control, which
these runs do not explain (the runs' other load differed: the DC benches now run one ngspice session
each); the time points are the repeatable measure. The model benches run their decks one after
another; the clk_gen run stops one sample after its edges and the slice half a period after its
last step (the same figures).

The model's two benches, split (`signoff sim signoff/clofold.toml model model_short --corner tt
-j 2` on 504dccd, the two side by side with other work on the machine, array extracted):
`model` took 370 s of wall time, 290 CPU seconds of ngspice (DC 24, clk_gen 131, slice 135), a
29 s Verilator build and its 32 long records; `model_short` 808 s, 763 CPU seconds of ngspice,
472 of them the record; 1180 CPU seconds in all for the command. Their figures equal those of the single bench
in the CI run of ee25dbb: image_error_db 0.07598, spur_error_db 0.04288, short_sample_errors 0,
image_dbc -42.16, sfdr_dbc 54.44, image_2mhz_dbc -40.94. Rerun on ffc90ad, with the DC run's
nodeset (the DC notes above): the same figures (spur_error_db 0.0428792 against 0.0428787), `model`
381 s and `model_short` 807 s of wall time. The planted PH3 fault, applied to a
scratch checkout of dee0230 (`signoff sim ... model --corner tt -j 1`, other work on the
machine): image_dbc -29.01 dBc, so model_image_long fails as before, in 367 s of wall time and
364 CPU seconds, against 13.2 minutes at tt for the whole bench's rerun in that CI run. The other
two corners' reruns are not timed here.

Where the CI run's time went (cca534e, start and end of each run read from its run folder):
clofold's rows took 48.4 minutes on 7 slots: the sine and ripple records the first 24 minutes, the
48 linearity samples one slot behind them (about 1 minute each, up to minute 27), then trim, opamp
and startup (26 to 31), model_short (27 to 42, its ss_cold run the longest of the second half at
15 minutes), the model bench (27 to 38), logic and flow (31 to 33), the bits records (33 to 44), the
clock's and the trim's mismatch samples (38 to 44), trim_settle, and the powerdown bench last (44 to
48). cs_array's configuration took 19.2 minutes and the unit tests 40 s on its one core beside
them. Then the five planted faults, 17.3 minutes: signoff gives each one core, and the PH3 fault's
rerun of the model bench (long records and block runs, no transistor record since the split) ran
its three corners one after another in 6.6, 5.4 and 5.4 minutes (ss_cold, tt, ff_hot; PH3 image
-29.07, -29.01 and -28.96 dBc), against 38 minutes in the CI run of ee25dbb; vgb_pullup_polarity
reran the powerdown bench in 13.2 minutes and clock_gate_left_off was caught at tt in 3.7. The
whole run took 3942 s, 66 minutes (rows 2903 s, faults 1037 s): 19 minutes less than ee25dbb's
5106 s, but over the 45 to 60 minutes aimed at (`simulation_time` in `signoff/pending`). The
ngspice analyses of clofold's rows add up to 18,536 CPU seconds (the largest `Total analysis time`
of each log), about 1,000 more than before from model_short's own block runs.

Where the CI run of ee25dbb's time went: clofold's rows took 47 minutes on 7 slots, the planted
faults 38 (the PH3 fault's rerun of the whole model bench, transistor record included, 13.2, 12.8
and 11.8 minutes at tt, ss_cold and ff_hot on its one core; vgb_pullup_polarity 17 minutes), the
whole run 5106 s with both configurations SIGNOFF PASS; 17,570 CPU seconds of ngspice analyses in
clofold's rows.

Pinned to six cores (`taskset -c 0-5 bash .ci/run` with an empty HOME, a clean clone of 05ef412,
the circuits of cca534e, on 25 December 2026, with the order of that time: clofold 5 cores, cs_array
1): exit 0 after 9153 s, 153 minutes, clofold SIGNOFF PASS (40 of 40 rows, 5 of 5 faults) and
cs_array SIGNOFF OPEN as in the eight-core run, and every figure of the results table the same
(`doc/results.tcl` on its values.csv writes the same table). clofold's rows took 6872 s on 5
slots and its faults 2276 s (the PH3 rerun 1541 / 706 / 1557 s at ss_cold / tt / ff_hot,
vgb_pullup_polarity 24 minutes, clock_gate_left_off 6); cs_array took 2068 s and the unit tests 85
s beside them. That is 33 minutes over CI's 120. The machine ran slower that day than in the
eight-core run: the sine records took 2320 / 2538 / 2444 CPU s against 1355 / 1420 / 1348, the unit
tests 85 s against 40, and two more simulations ran on cores 6 and 7 for the whole run (the
crossings, the seeded linearity runs and `make sim`, whose sine record at tt took 1985 CPU s with
one other simulation beside it). At the eight-core run's speed the same work is about 90 minutes
(9153 s / 1.7); the six-core run of e9f84fe, before the cascoded groups, took 6300 s. The order set
since (clofold on all 6 cores, cs_array with 1 once clofold's faults begin) is not timed on six
cores.

## Plots

Both are from the sine record at tt of the CI run of commit cca534e (array extracted, the other
blocks from their schematics), written by `tclsh doc/plots.tcl RUN_FOLDER` (`make plots` takes the
last `make sim`; needs gnuplot).

![Spectrum of the 64-sample record at tt](doc/sine_spectrum_tt.png)

![Output over three samples against the four-phase staircase at tt](doc/quarter_steps_tt.png)

The drawn array, written by `doc/layout_png.py` (`make layout-png`) from the GDS of `make layout`:
units in columns of one sub-DAC row of the map each, eight metal3 group tracks a column over a VSSA
shield (they carry the group nodes G{p}_{b}), the VGB grid and the tap rings; outside the rings a
column of cascodes on each side (sub-DACs 0 and 1 left, 2 and 3 right), bit b in the slots 2b and
2b + 1 from the bottom at the 6.48 um tile pitch, each fed by its group's metal4 bus across the array
and leaving as a short metal4 S stub to its exit at the block edge; the two VCAS lines meet in metal5
along the bottom edge.

![The drawn cs_array](doc/cs_array_layout.png)

The drawn clock generator, from the same script's GDS: the NMOS row at the bottom over its substrate
tap strip, the PMOS row at the top in one n-well under its tap strip, and between them the metal3
tracks (red), reached by metal2 stubs from the NMOS row and metal4 stubs (green) from the PMOS row.
Flip-flop 1 fills the left half and flip-flop 2, its mirror image, the right. Each half holds two
phase chains, one at the cell's edge (PH0 left, PH3 right) and one beside its flip-flop's master
(PH2 left, PH1 right); the four PH tracks have the same length, PH0 and PH1 leaving at the left
edge and PH2 and PH3 at the right.

![The drawn clk_gen](doc/clk_gen_layout.png)

## Documents

- `doc/datasheet.md`: the datasheet: pins, operating conditions, electrical characteristics, interface
  timing, the trim procedure, the model and the main curves.
- `doc/next_version.md`: the 10-bit, eight-phase version on paper, from the model.
- `doc/design_review.rst`: every finding of the design reviews, with the test or run that closes it.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: each block's shortest bench at the crossings of process, supply, temperature
  and passives.
- `signoff/pending`: every open row, part and case, with its reason.
