Design review of the clofold plan
=================================

The plan was read against the specification and the locked limits, with concrete cases worked
through it by hand before any circuit existed, and again in a second round. Each case that held is
below with its severity, the fix (or why there is none) and the test or run that covers it. The
state of each fix in this cut is tracked in ``docs/review.md`` and ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Nothing fixes the output polarity: with Q driving the IOUTP-side gate the macro is inverted,
       every magnitude row still passes, and the tester's trim reads about 0 uA at code 255.
     - high
     - D = 1 steers to IOUTP; gates SP_N and SN_N are active low and QB drives SP_N.
     - sample_errors with the gain fixed; inverted and half-gain records in ``tests/spectrum.test``
   * - 2
     - A stopped clock, a stuck phase or swapped outputs pass a fit with free gain and offset.
     - high
     - Sample errors at all 256 quarter-sample instants against the four-phase staircase, gain
       fixed by the measured IOUTP + IOUTN, offset free.
     - stopped, stuck-phase and swapped records in ``tests/spectrum.test``
   * - 3
     - Identical cells put V(S) about 170 mV apart from bit 0 to bit 7, so finite unit output
       resistance steps the MSB by about -6 V/V_A LSB.
     - medium
     - Unit g_ds/I at most 2.2 %/V at tt and ss_cold; cells stay identical.
     - linearity bench (DNL at the MSB with nominal devices)
   * - 4
     - Latches with no DC state at t = 0 resolve during the record and kick VGB, which relaxes over
       the filter's time constant.
     - high
     - Latches held at the first code while the operating point is found; a run fails on an
       undecided latch at t = 0; the drift between the record's halves is a row.
     - sine and ripple runs (sine_drift, ripple_drift)
   * - 5
     - The trim cannot hold 1 %: the step grows with rppd at bcs, a one-shot estimate misses by
       1.5 words, and bad readings still return a word.
     - high
     - Step 1.3 to 1.4 %; measured step from two words, ratio estimate, walk while the error falls;
       bad, out-of-range and non-finite readings fail.
     - ``tests/trim.test``; trim bench
   * - 6
     - Supply ripple couples through the S nodes' capacitance to VDDA, n-well and VGB, and the code
       steers it to the output.
     - medium
     - S nets at most 1.0 pF in all; wire loads on the S nets tied to VDDA.
     - ripple bench at every corner
   * - 7
     - The start-up bench passes a dead bias: it judges settling against its own end value, and a
       fast ramp can kick a dead loop alive.
     - high
     - A 1 ms ramp and a forced dead state beside the 10 us ramp, each held to the live DC solution
       and to 100 uA within 15 %.
     - startup bench (startup_end_error, startup_full_scale)
   * - 8
     - Four master units sink only 0.39 uA, so VGB slews too slowly and start-up misses 100 us at
       ss_cold.
     - medium
     - 16 master units (1.57 uA) and at most 55 pF on VGB.
     - startup bench at ss_cold
   * - 9
     - Plus or minus 100 ps on each phase costs 0.93 dB of image.
     - medium
     - Each PH edge within 50 ps of its place; /Q taps through the same buffer depth as Q.
     - clock bench (phase_spacing) at every corner
   * - 10
     - No run reaches the headroom case: at ss_cold with the reset word the array runs at 92 uA,
       not the trimmed 100 uA.
     - medium
     - Whole-macro and linearity benches trim at their own corner first; linearity prints the
       least headroom.
     - sine, ripple and linearity runs; the ss/bcs/1.08 V/-40 C crossing is listed as open
   * - 11
     - About 2,400 devices at about 24 ms a time point make a 2.8 us run take 12.5 min.
     - medium
     - Budget 13 min a run; every deck logs its CPU time; no planted fault aims at a whole-macro
       bench.
     - CPU times in the README
   * - 12
     - cs_array has no VSSA port, yet its drawn p+ ring is a VSSA net.
     - medium
     - Ports VDDA VSSA VM VGB S...; the rings as ntap1 and ptap1 in the schematic.
     - the generated netlist; LVS once the array is drawn
   * - 13
     - A dead or miswired low bit (the D pins of the four bit-0 cells tied high) leaves every
       even code 1 LSB high: at most 0.5 LSB after the free offset, a spread -45 dBc of error
       under the SFDR row, and the linearity bench never uses this wiring. The macro would ship as
       a 7-bit DAC.
     - high
     - A short whole-macro record alternating code 0 with each single bit; each of the 32 cells'
       quarter steps more than 25 % off its weight counts.
     - bits bench (cell_steps); dead-bit and swapped-net records in ``tests/spectrum.test``
   * - 14
     - The image is checked only at 1.875 MHz. The same added error that just meets -38 dBc there
       gives -37.2 dBc at 2 MHz, which the excitation range allows.
     - medium
     - A 2 MHz record (5 cycles in 60 samples) whose 22 MHz image is held to -38 dBc at every
       corner.
     - not built yet (listed in ``signoff/pending`` as image_2mhz)
