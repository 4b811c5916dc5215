# Review of the plan: where each finding is closed

The plan was reviewed before any circuit existed (findings R1 to R12). This table names, for each
finding, the test or run in this project that shows it closed, or the pending row that says why not
yet. "Run" means a bench of `signoff/clofold.toml`; its figures are in `spec/values.csv` after
`make test`.

| # | finding | closed by | state |
|---|---|---|---|
| R1 | output polarity fixed nowhere | `sw_cell` wires QB to SP_N; `sample_errors` has no free gain; tests `inverted-record` and `half-gain-record` in `tests/spectrum.test` | closed: tests pass, sine run at tt counts no sample error |
| R2 | a dead DAC passes a free-gain fit | `sample_errors` over all 256 quarter-sample instants against the four-phase staircase; tests `stopped-record`, `stuck-phase-record`, `inverted-record` | closed |
| R3 | MSB step from finite unit output resistance | linearity bench; unit g_ds/I reported in `docs/failures.md` notes of the array | see README table (linearity run) |
| R4 | latches without a DC state at t = 0 | `benches/sine.tcl` sets a `.nodeset` on every sw_ff latch at the first code and fails a run with any Q or QB between 20 % and 80 % of VDDD; `sine_drift` and `ripple_drift` rows | closed by the runs |
| R5 | trim cannot hold 1 % | `tcl/trim.tcl` (reset word, word 8 away, ratio estimate, walk); `tests/trim.test` covers 1.2 % and 1.8 % steps at -14 % and +14 %, a non-monotonic 15/16 step, bad readings, a -30 % part and a missing output; the trim bench prints `step_pct` and `trim_dnl_step` | closed for the procedure; trim bench rows per corner in the README |
| R6 | supply ripple through the S nodes | ripple bench at every corner (schematic); S-net wire loads tied to VDDA in `cs_array` | schematic run only; the extracted run waits for the layout (pending `layout`) |
| R7 | start-up bench passes a dead bias | `benches/startup.tcl`: 10 us and 1 ms ramps and a forced dead state, each held to the live DC solution (`startup_end_error`) and to 100 uA +- 15 % (`startup_full_scale`) | closed by the runs |
| R8 | start-up slew of VGB | 16 master units and a 1.57 uA sink; `startup.settle_us` at ss_cold | closed by the run |
| R9 | phase spacing cost | `benches/clock.sp` prints the largest PH edge error (`phase_spacing` row, 50 ps) at every corner | closed by the runs |
| R10 | no run reaches the headroom case | whole-macro and linearity benches trim at their own corner first; linearity prints `headroom_mv`; the ss/bcs/1.08 V/-40 C crossing is not run yet | pending `crossings` |
| R11 | simulation time | every deck logs `rusage`; benches print `cpu_s`; no planted fault aims at sine or ripple | CPU times in the README |
| R12 | cs_array without a VSSA port | `cs_array` ports VDDA VSSA VM VGB S...; ptap1 ring to VSSA in the generated netlist | schematic closed; LVS waits for the layout (pending `layout`) |
