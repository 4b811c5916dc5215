Design review of clofold
========================

The plan was read against the specification and the locked limits before any circuit existed, with
concrete cases worked through it by hand (R1 to R12). The first cut was then read again with its CI
run and the tt sine record in hand (R13 to R18), the plan of the next steps once more (R19 to R23),
and the landed drawn array, model and logic with their CI (R24 to R26), and the plan for
power-down (R30, and R31 on the drawn clock generator's row; R27 and R28 concern the drawn switch
cells, not built yet, and stand in ``signoff/pending``; R29, the CI budget, stands there as
``simulation_time``), a
DC point that did not converge in a run with another seed (R36), and the plan of the cascoded array
groups (R32 to R35; R33, the planted faults of the drawn clock generator, closed with its
layout). Two cases of our own were
added after the first cut (X1, X2). Each row gives the failing case, its severity, the fix (or why
there is none), the test or run that covers it, and where it stands. Open parts are also rows of
``signoff/pending``, which CI prints.

Commits named in this table other than 44b6cec to c2fb569 and 9c1594a (9a21b87, a0516ec, 5565329,
324915f, 7f4dafe, 20d6b04, 6a46f2d, ced4d2b, e4068d5) were development commits folded into 9c1594a
when the work landed; they are not in this repository's history, and their runs cannot be repeated
from it. Their figures are kept as the record of the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Nothing fixes the output polarity: with Q driving the IOUTP-side gate the macro is inverted,
       every magnitude row still passes, and the tester's trim reads about 0 uA at code 255.
     - high
     - D = 1 steers to IOUTP; gates SP_N and SN_N are active low and QB drives SP_N.
     - sample_errors with the gain fixed; ``inverted-record`` and ``half-gain-record`` in
       ``tests/spectrum.test``
     - closed: the tests pass and no sine run counts a sample error
   * - R2
     - A stopped clock, a stuck phase or swapped outputs pass a fit with free gain and offset.
     - high
     - Sample errors at all 256 quarter-sample instants against the four-phase staircase, gain
       fixed by the measured IOUTP + IOUTN, offset free.
     - ``stopped-record``, ``stuck-phase-record`` and ``inverted-record`` in ``tests/spectrum.test``
     - closed
   * - R3
     - Identical cells put V(S) about 170 mV apart from bit 0 to bit 7, so finite unit output
       resistance steps the MSB by about -6 V/V_A LSB.
     - medium
     - Unit g_ds/I at most 2.2 %/V at tt and ss_cold; cells stay identical.
     - linearity bench (DNL at the MSB with nominal devices)
     - closed, with the 32 cells identical again: each group's PMOS cascode (architecture,
       "Cascoded groups and identical cells") holds the unit drains whatever V(S) does, so every
       cell holds one sw_pair. Systematic carry at code 128 -0.0185 to -0.0467 LSB over the three
       corners and six crossings (``benches/msb_slice.tcl`` on 05ef412, nominal devices, figures
       in ``doc/crossings.md``; -0.0467 at ss_hot, where bit 7's cascode sits under its V_dsat); DNL at most 0.214 LSB over 16 samples at ss_cold (CI run of cca534e,
       extracted array). Before, bits 6 and 7 switched through two and four copies of the pair
       (-0.04 LSB, DNL 0.262). The cascode's output resistance, the unit budget's successor, misses
       its 0.02 % (pending ``budget_unit_gds``), and the headroom budgets of unit and cascode hold
       on nominal devices, not over the mismatch samples (pending ``budget_cascode_headroom``)
   * - R4
     - Latches with no DC state at t = 0 resolve during the record and kick VGB, which relaxes over
       the filter's time constant.
     - high
     - Latches held at the first code with ``.ic`` while the operating point is found; a run fails
       on a Q or QB between 20 % and 80 % of VDDD, or Q equal to QB, at t = 0; drift between the
       record's halves is a row.
     - sine and ripple runs (``sine_drift``, ``ripple_drift``)
     - closed
   * - R5
     - The trim cannot hold 1 %: the step grows with rppd at bcs, a one-shot estimate misses by
       1.5 words, and bad readings still return a word.
     - high
     - Step 1.3 to 1.4 %; measured step from two words, ratio estimate, walk while the error
       falls; bad, out-of-range and non-finite readings fail.
     - ``tests/trim.test``; trim bench
     - closed
   * - R6
     - Supply ripple couples through the S nodes' capacitance to VDDA, n-well and VGB, and the code
       steers it to the output.
     - medium
     - S nets at most 1.0 pF in all; drain tracks kept off the n-well where the layout allows.
     - ripple bench at every corner, on the extracted array
     - closed: S nets 576 fF at tt extracted (array bench); ripple on the extracted array (CI run of
       324915f): spur at most -79.3 dBc, sidebands at most -59.2 dBc (limit -46) at every corner
   * - R7
     - The start-up bench passes a dead bias: it judges settling against its own end value, and a
       fast ramp can kick a dead loop alive.
     - high
     - A 1 ms ramp and a forced dead state beside the 10 us ramp, each held to the live DC solution
       and to 100 uA within 15 %.
     - startup bench (``startup_end_error``, ``startup_full_scale``)
     - closed
   * - R8
     - Four master units sink only 0.39 uA, so VGB slews too slowly and start-up misses 100 us at
       ss_cold.
     - medium
     - 16 master units (1.57 uA) and at most 56 pF on VGB.
     - startup bench at ss_cold
     - closed
   * - R9
     - Plus or minus 100 ps on each phase costs 0.93 dB of image.
     - medium
     - Each PH edge within 50 ps of its place; /Q taps through the same buffer depth as Q; drawn,
       the twin latch nodes with the same wiring and the four phase lines within 5 % of each other.
     - clock bench (``phase_spacing``) at every corner, on the extracted clk_gen since it is drawn;
       the PH nets' extracted capacitances
     - closed: 11.1 / 23.5 / 9.1 ps at tt / ss_cold / ff_hot over 16 mismatch samples with clk_gen
       extracted (``signoff sim signoff/clofold.toml clock`` on f2375a1; 9.8 / 18.9 / 5.9 ps on the
       schematic in the CI run of cca534e); the first drawn cell read 62 ps at ss_cold, fixed by
       the layout and the slave path's sizes (``doc/failures.md``, clk_gen layout). Slave nodes
       20.36 to 20.78 fF, PH nets 27.44 to 27.83 fF (1.4 %; extraction of the signoff run of
       ``signoff/clk_gen.toml`` on f2375a1); the master outputs q1m..q2mb 12.9 to 16.4 fF and the
       gate latch's en/enb 17.4/12.7 fF are not alike (en drives the NAND as well); the nominal
       phase errors with them are 3.1 / 5.0 / 2.3 ps at tt / ss_cold / ff_hot (same run)
   * - R10
     - No run reaches the headroom case: at ss_cold with the reset word the array runs at 92 uA,
       not the trimmed 100 uA.
     - medium
     - Whole-macro and linearity benches trim at their own corner first; linearity prints the
       least headroom; the ss MOS, bcs passives, 1.08 V, -40 C crossing is run.
     - sine, ripple and linearity runs; ``make crossings`` (``doc/crossings.md``)
     - closed: ss_bcs crossing (``make crossings`` on commit 5565329): least headroom 426 mV,
       trimmed full scale 0.21 %, DNL 0.381 LSB (``doc/crossings.md``); with the cascoded groups
       (``make crossings`` on 05ef412): least headroom 336 mV, trimmed 0.14 %, DNL 0.157 LSB
   * - R11
     - About 2,400 devices at about 24 ms a time point make a 2.8 us run take 12.5 min.
     - medium
     - Budget 13 min a run; every deck logs its CPU time; no planted fault aims at a whole-macro
       bench.
     - CPU times in the README
     - budget missed (pending ``simulation_time``)
   * - R12
     - cs_array has no VSSA port, yet its drawn p+ ring is a VSSA net.
     - medium
     - Ports VDDA VSSA VM VGB S...; the rings as ntap1 and ptap1 in the schematic.
     - LVS in ``signoff/cs_array.toml``
     - closed: LVS match in ``signoff/cs_array.toml``
   * - R13
     - Every toggled cell makes the same glitch whatever its weight (-2.8 fC turning on, +2.9 fC
       turning off, in the first cut's tt record), so the glitch follows the number of toggled
       cells, a nonlinear function of the code: HD3 -44.7 dBc, SFDR 44.10 dBc at ff_hot, and the
       low bits' quarter steps miss (``cell_steps``).
     - high
     - At most 0.7 fC per toggled cell at every corner, with the 32 cells identical; the off-side
       cascode node and the gate feedthrough mended at their cause.
     - bits bench (``glitch_per_cell``, ``cell_steps``); sine at every corner (SFDR and its
       stretch row); glitch read-back tests in ``tests/spectrum.test``
     - the smaller cell raised the MSB DNL at ss_cold to 0.745 LSB (CI run of a0516ec); while bits
       6 and 7 were made of two and four pairs the budget held a pair, not a cell. Closed with one
       pair in every cell (CI run of cca534e, extracted array): glitch 0.34 / 0.52 / 0.28 fC a
       toggled cell at tt / ss_cold / ff_hot, the largest single-cell step 0.39 / 0.66 / 0.44 fC
       (``glitch_cell_max_fc``, printed), cell_steps 0 at every corner, SFDR 54.77 / 54.76 /
       54.87 dBc (stretch 50 met, the record's own quantisation); at the six crossings, see
       ``doc/crossings.md``
   * - R14
     - A ``.dc`` sweep at tt once landed on a zero-current state (both outputs at -2.3 mV); the
       forced-dead start-up run did not reach it, so a dead power-up was not excluded.
     - high
     - Find the state; show that a transient from it recovers, or remove the state.
     - the start-up bench's fourth run, from the zero-current state
     - closed: the first cut's own ``.dc`` sweep rerun stayed live at every code; a transient from the recorded state recovers (73.7 us at tt) at every corner of the CI run
   * - R15
     - Only linearity drew mismatch: clk_gen's phase spacing and the tester's trim were judged on
       nominal devices, and the trim and pass units were ``m`` copies sharing one draw.
     - medium
     - 16 fixed-seed samples on the phase spacing and on the trimmed full-scale error; trim and
       pass units as separate instances.
     - ``phase_spacing`` and ``fs_error_trimmed_mismatch`` with 16 samples a corner; trim and pass units as separate instances
     - closed: phase spacing at most 15.3 ps, trimmed error at most 0.65 % over the samples (trim and clock benches, schematic)
   * - R16
     - The crossings had not been run, so the corners could not count as closed.
     - medium
     - Each block's shortest bench at ss/1.08 V/105 C, ff/1.32 V/-40 C, sf, fs, and passives
       against transistors, from a configuration outside ``signoff/``.
     - ``make crossings``; the table in ``doc/crossings.md``
     - closed: all 34 runs of ``make crossings`` (commit 5565329) ended with exit code 0, and every
       row with a limit is met at every crossing (62 results, ``doc/crossings.md``); not rerun on
       9c1594a
   * - R17
     - The pending list held a garbled row and duplicate keys, and the documents sat in two folders.
     - low
     - One row a key; one ``doc/`` folder.
     - CI's printed list
     - closed
   * - R18
     - The model's agreement cannot read another bench's figure, and the model fault reruns the
       model row at every corner, so a full sine record inside the model bench would cost an hour
       of CPU a fault run.
     - medium
     - The model bench runs its own short record (one 1.5 MHz cycle in 16 samples) on transistors
       and on the model, on the same codes.
     - ``model_image_agreement`` at every corner
     - closed: the model bench's short record agrees within 0.02 / 0.11 / 0.01 dB at tt /
       ss_cold / ff_hot (-46.28 / -46.37 / -46.24 dBc on transistors; ``signoff sim`` of the model
       bench, array extracted). The bench took 1020 / 1534 / 1022 CPU seconds of ngspice, 560 /
       800 / 548 of them the short record, and about 6 minutes of model runs
   * - R19
     - The transistors' image sits 0.07 dB from the ideal formula, so a model with no skew, glitch
       or settling still agrees within 2 dB, and without the per-cell glitch its SFDR is about
       10 dB optimistic.
     - high
     - The model carries each toggled cell's glitch charge, signed by direction; a project row
       holds the largest in-band spur of model and transistors within 2 dB on the same record.
     - spur agreement row at every corner; the model's parameters in its log
     - closed: ``model_spur_agreement`` 0.06 / 1.82 / 0.55 dB at tt / ss_cold / ff_hot (SFDR
       58.64 / 57.98 / 56.22 dBc on transistors). The 1.82 dB at ss_cold is met by a small margin
       and is read as a finding: the largest spur of the 16-sample record (bin 7, -58 dBc) is the
       codes' own quantisation, and the model's and transistors' spectra differ by at most
       -65.0 dBc of the carrier at any in-band bin (-68.0 at tt, -56.6 at ff_hot, printed as
       ``spur_distance_dbc``), so two spurs of nearly equal size move 2 dB apart with small phase
       differences. With no glitch at all the model reads 57.54 dBc at ss_cold. On the same parameters with the first cut's 2.8 fC a cell the model reads
       49.95 dBc, 8.7 dB off, so the row catches a model or a circuit with that glitch; with no
       glitch at all it reads 57.62, 1.0 dB off, because today's glitch (0.2 fC a pair) is small
       beside the record's own quantisation (``doc/model_sweeps.tcl`` parameters, model runs)
   * - R20
     - The kit's mismatch has no position term and LVS ignores placement, so a map with every bit-7
       unit in one half passes every check, while a 0.3 %/100 um gradient adds -0.40 LSB at
       127 to 128 on silicon.
     - high
     - Tests on the map: each group's centroid and second moment, and the DNL from linear and
       quadratic gradients (at most 0.1 LSB); the layout script reads its placed origins back
       against the map.
     - ``tests/array_map.test``; ``make layout`` reads the 1206 placed origins back
     - closed: gradient DNL 0.0041 LSB at most
   * - R21
     - A bit-7 unit moved to the neighbouring sub-DAC's bit-7 track moves a group by 0.78 %, inside
       LVS's 1 % after parallel merging, and leaves the DC transfer unchanged.
     - medium
     - The planted layout fault changes the topology or moves a group by more than 1 %.
     - the ``[[fault]]`` of ``signoff/cs_array.toml``
     - closed: a bit-1 unit on the bit-2 track, caught by lvs in the CI run of 324915f (cs_array
       faults 1 of 1, SIGNOFF PASS)
   * - R22
     - PH2 and PH3 crossed moves no model figure, since the four sub-DACs carry equal weights and
       capture the same code.
     - medium
     - The model-moving fault changes the set of capture times (PH3 from /Q1).
     - the model fault, failing ``model_image_long``
     - closed: ``tests/faults/ph3_from_q1.patch`` (PH3's buffer fed from /Q1). Applied to a copy,
       the model bench at tt reads PH3 at 21.23 ns, with PH2, and ``model_image_long`` misses at
       -29.01 dBc (the 2 MHz image -28.29 dBc, the short transistor record 16 sample errors), while
       model and transistors still agree within 0.01 dB on the faulty circuit's image (-31.33
       against -31.34 dBc) (``signoff sim``, extracted array)
   * - R23
     - A TRIM write settles with a time constant near 12 us, so a reading 10 us after the write
       sees about half the 8-word probe step and rejects a good part.
     - medium
     - ``trim::search`` waits a stated time after each write; a transient bench steps TRIM 16 to 24
       and its settling time is a project row.
     - ``trim_settling`` row (``benches/trim_settle.tcl``); trim tests with a 12 us and a 12.8 us
       part, the stated wait against a 10 us one
     - closed: 84.4 us at tt and 88.6 us at ss_cold (tau 12.2 and 12.8 us) against the 150 us
       wait (signoff sim, array extracted)
   * - R24
     - ``make sim``, the README's first command, fails on a fresh clone: "layout of cs_array: there
       is no file build/cs_array.gds".
     - medium
     - Every Makefile target that simulates (sim, bench, model, logic, flow, linearity-full,
       sine-2mhz, the crossings, signoff) depends on the layouts that the configurations list.
     - ``make sim`` on a fresh clone
     - closed: ``make sim`` on a fresh clone of a3c48eb first built ``build/cs_array.gds`` (Magic)
       and then ran the sine bench at tt: image -42.111 dBc, SFDR 55.12 dBc, 0 sample errors, exit 0
   * - R25
     - CI overloads its own machine: the model bench ran four ngspice and its Verilator records in
       one of signoff's eight slots, the logic bench and the flow ran under ``nice -n 19`` and the
       flow on two threads, the configurations ran one after another; with one core of other load
       the logic bench and the flow timed out.
     - high
     - Every bench runs one simulation process at a time; no ``nice``; ``make signoff`` runs the
       configurations side by side with ``-j`` shares that add up to ``nproc``; the short benches'
       time-outs are at least three times their idle times.
     - the clean-clone CI with each run's start and end read from its run folder
     - partly closed: in the clean-clone CI run of ee25dbb (5106 s on 8 cores, both SIGNOFF PASS)
       the opamp ran at minute 25.8, the logic bench from 26.7 to 27.1 and the flow from 27.1 to
       28.5, each far inside its time-out; the run's 85 minutes are over the 60 aimed at
       (``simulation_time``; the PH3 fault's rerun alone took 38 minutes on its one core, since cut
       by the model's two benches: the rerun of ``model`` holds no transistor record, 367 s at tt
       by ``signoff sim``, not yet timed in CI); pinned to six cores (``taskset -c 0-5``, clean clone of e9f84fe) the same CI
       took 6300 s, both SIGNOFF PASS with the same figures, 15 minutes inside CI's 120. With the
       cascoded groups: 3942 s on 8 cores (clean clone of cca534e, nothing else running; the PH3
       rerun 17.3 minutes, three corners of ``model`` in turn), still over 60; on 6 cores (clean
       clone of 05ef412) 9153 s, over CI's 120, on a day the machine ran about 1.7 times slower and
       with two more simulations beside it (README, simulation time). Since then ``make signoff``
       gives clofold every core and starts the short configurations when its faults begin, sharing
       the cores they leave; not yet timed by a whole run
   * - R26
     - The crossings table was run on a development commit before the cells' last change and never
       on what landed.
     - medium
     - Rerun ``make crossings`` after the next change to a circuit; the table names the commit.
     - ``doc/crossings.md``
     - closed: ``make crossings`` (as ``make -j5 crossing-runs`` and ``crossings/table.tcl``) on
       a clean clone of f432abe, the commit that landed the power-down circuits, with the
       power-down bench and the start from power-down added; the table names that commit. Rerun
       on a clean clone of 05ef412 (the circuits of cca534e, the cascoded groups), two simulations
       at a time: 39 of 40 runs exit 0, the powerdown run at ff_wcs exit 1 on its tt-only
       pd_current (1.38 uA of leakage at 105 C); the table names that commit
   * - R30
     - With PD high and CLK96 running, as the logic needs to receive the wake frame, clk_gen's
       clock drivers (about 23 fF) still toggle: 2.7 uA at tt against the 1 uA budget, and with
       PH0 = PH1 = 0 the masters of sub-DACs 0 and 1 are transparent, so a changing code toggles
       16 of them.
     - high
     - PD closes a latch-based gate on CLK96 inside clk_gen (enable latched while CLK96 is low, a
       NAND in front of the clock drivers) after the logic has held RST_N low for two edges; the
       code mux forces D to 0 while PD is high.
     - ``pd_current`` (tt) and ``pd_toggles`` rows on the powerdown bench, CLK96 at 96 MHz; the
       planted fault ``clock_gate_left_off.patch`` (3.04 uA and 58 clock edges at tt, signoff sim
       on a patched copy of 441da87); the logic bench's edge-by-edge sequence checks
     - closed: see the README's results for pd_current at each corner
   * - R31
     - If "their CLK96 edge" means the nearest one before, a PH3 taken from /Q1 (rising with PH2)
       passes ``clock_phases``: every phase still rises four times in 16 periods, each within 0.6 ns
       of some edge.
     - high
     - PHk's n-th rising edge after the release belongs to CLK96 edge 4n + k + 1 and must come
       within 2.6 ns after it (the locked row's text).
     - ``phase_errors`` of ``benches/clock.sp`` (edge 1 the first CLK96 rising edge after RST_N
       rises at the macro's pins, 16 periods; an edge that a measure does not find counts as
       missing); the PH3 fault aimed at ``clock_phases`` in ``signoff/clk_gen.toml``
     - closed: 0 edges at tt, ss_cold and ff_hot on the extracted clk_gen and 4 with the PH3 fault
       (PH3's four edges each one CLK96 period early), signoff run of ``signoff/clk_gen.toml`` on
       f2375a1
   * - R32
     - With VCAS referred to VDDA, the group nodes follow the 5.25 MHz ripple, and their tracks, which
       run the array's rows to its edge (3 to 5.6 pF over the VSSA shield), steer C dV/dt into the
       output: 100 to 185 nA/mV against the 50 nA/mV budget, sidebands at -46 to -41 dBc against the
       -46 dBc rows.
     - high
     - VCAS comes from a replica in the bias chain that tracks the unit's V_dsat below VDDA at DC and
       is held against VSSA at 5.25 MHz by its cap_cmim to VSSA, so G stands still; the ripple budget
       is one sum, at most 1.0 pF, over the G and S nets to whatever moves against them.
     - ``ripple_cap`` row of ``signoff/cs_array.toml`` (the array bench's AC design aid on the
       extracted array); the ripple rows at tt, ss_cold and ff_hot
     - open: the sum is 1.257 / 1.335 / 1.193 pF at tt / ss_cold / ff_hot against 1.0 pF (CI run
       of cca534e, extracted array; the same on 6b87420), 0.79 and 0.85 pF of it at tt and ss_cold
       the units' drain-gate coupling on G (``cs_array:spec:ripple_cap`` in ``signoff/pending``,
       three tries in ``doc/failures.md``), so cs_array's sign-off ends SIGNOFF OPEN. The ripple
       rows it guards are met at the three corners with 8 dB and more to spare (sidebands -55.97 /
       -54.25 / -57.85 dBc against -46, the same CI run), 4 to 6 dB above the run before the
       cascodes
   * - R33
     - The planted PH3 fault patches clk_gen's schematic only. Once clk_gen has its layout key,
       every bench simulates its extraction, so the fault changes nothing and the faults check fails.
     - high
     - A circuit fault in a drawn leaf is drawn too: one patch to the schematic and the layout
       script, its ``build`` remaking the GDS, so LVS matches and the extraction carries the slip.
     - the PH3 fault caught in CI after clk_gen is drawn
     - closed: clk_gen is drawn (``layout/clk_gen.tcl``) and every bench that holds it simulates
       its extraction. Both of its planted faults, ``ph3_from_q1.patch`` and
       ``clock_gate_left_off.patch``, patch the schematic and the layout script's device table
       alike and rebuild the GDS (``build = "make -B layout"``); each patched copy passes DRC and
       LVS (``signoff run signoff/clk_gen.toml --only drc,lvs`` on copies of f2375a1). The PH3 fault
       reads model_image_long -29.22 dBc at tt (``signoff sim ... model`` on a patched copy of
       c435cd3, clk_gen extracted) and 4 clock_phases edges at each of tt, ss_cold and ff_hot (the
       fault of ``signoff/clk_gen.toml``, signoff run on f2375a1). In the clean-clone CI run of
       aa18100: PH3 fails model_image_long at -29.14 / -29.13 / -29.08 dBc (ss_cold / tt /
       ff_hot) and clock_phases at the three corners, clock_gate_left_off fails pd_current at
       22.5 uA (tt); clofold 5 of 5 faults, clk_gen 1 of 1
   * - R34
     - Magic extracts every finger as a device and the simulated netlist keeps them all, so
       cascodes of 2^b fingers of one size would add 1020 devices to every whole-macro run (about
       +40 %, the ss_cold sine record from 1,393 to about 1,950 CPU s).
     - medium
     - One cascode a group, its width scaled with 2^b, drawn with few fingers (at most 160
       extracted cascode devices in all); a cascode need not match as the units do.
     - ``cascode_devices`` row of ``signoff/cs_array.toml``; each whole-macro run's time points and
       CPU against the run before (README, simulation time)
     - closed: 76 extracted cascode devices (CI run of cca534e); each whole-macro record's time
       points within 1 % of the CI run of ee25dbb and its CPU within +3.6 % (README, simulation
       time)
   * - R35
     - VCAS sits at VDDA after power-down or a dead start and must fall about 0.7 V before the units
       leave triode. Filtered as VGB is (56 pF) and pulled down by a one-unit replica, it would slew
       at 1.75 mV/us: about 400 us against the 100 us start-up and wake rows.
     - high
     - VCAS has a few pF only (it reaches the current through g_ds alone) and a replica sink that
       slews it at least 30 mV/us from VDDA; the start-up and power-down benches start VCAS at VDDA
       and print its slew.
     - ``startup`` and ``pd_wake`` rows at tt, ss_cold and ff_hot, with ``dead_vcas_slew_mv_us``
       and ``pd_vcas_slew_mv_us`` printed
     - closed (CI run of cca534e, extracted array): VCAS slews 188 / 163 / 189 mV/us from VDDA in
       the forced-dead start and 195 / 174 / 196 mV/us in the wake at tt / ss_cold / ff_hot;
       startup 70.4 / 82.1 / 59.9 us and pd_wake 76.3 / 87.9 / 66.7 us against 100
   * - R36
     - ``signoff sim signoff/clofold.toml linearity --corner ss_cold --samples 16 --seed 2026``: at
       sample 7 the operating point at code 255 failed every stepping and ngspice fell back to a
       transient op, which stopped with the bias still rising (21 % of full scale). The
       superposition check failed the run, but a row depended on the draw.
     - high
     - Every point of a DC deck starts from a nodeset of the bias loop at a converged solution of
       the same corner and sample (``loop.sp``); a transient-op fallback in any run or session fails
       the bench, naming the point (``doc/failures.md``).
     - the linearity bench at three corners with ``--seed 2026`` (48 runs), trim at ss_cold with
       ``--seed 2026``; ``op-*`` cases in ``tests/bench.test``
     - closed: every point of the 48 linearity runs and 17 trim runs converged, no transient op in
       any log (``signoff sim`` on dee0230, dc50c84 and abff6b3); the transient benches (startup,
       powerdown, trim_settle) get the check and no nodeset, and at tt, ss_cold and ff_hot (signoff
       sim on 1a3829c) their operating points converged, with their figures as in the CI run of
       ee25dbb. With the cascoded groups (the circuits of cca534e, ``signoff sim
       signoff/clofold.toml linearity --corner C --samples 16 --seed 2026 -j 1`` on a clean clone
       of 05ef412, extracted array): the 48 runs converged at every point with no transient op in
       any log; sample 20260007 at ss_cold reads DNL 0.124 / 0.117 LSB untrimmed / trimmed and
       99.60 uA at trim word 24; the worst over the 48 is DNL 0.221 and INL 0.138 LSB (ss_cold,
       sample 20260009; tt 0.196 / 0.120, ff_hot 0.172 / 0.106), and the trimmed headroom at ss_cold
       is at least 31.5 mV for a unit and 30.2 mV for a cascode over their V_dsat
   * - X1
     - A dead or miswired low bit (the four bit-0 D pins tied high) leaves every even code 1 LSB
       high: at most 0.5 LSB after the free offset, under the SFDR row, and the linearity bench
       never uses that wiring. The macro would ship as a 7-bit DAC.
     - high
     - A short whole-macro record alternating code 0 with each single bit; a cell's quarter step
       more than 25 % off its weight counts.
     - bits bench (``cell_steps``); dead-bit and swapped-net records in ``tests/spectrum.test``
     - row met at every corner
   * - X2
     - The image is checked only at 1.875 MHz. The same added error that just meets -38 dBc there
       gives -37.2 dBc at 2 MHz, which the excitation range allows.
     - medium
     - A 2 MHz record (5 cycles in 60 samples) whose 22 MHz image is held to -38 dBc at every
       corner, on the model's long records.
     - the model's 2 MHz row
     - open: waits for the model (pending ``image_2mhz``)
