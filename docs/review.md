# Review of the plan: where each finding is closed

The plan was reviewed before any circuit existed (findings R1 to R12). This table names, for each
finding, the test or run in this project that shows it closed, or the pending row that says why not
yet. Runs are benches of `signoff/clofold.toml`; figures are from the CI run of commit 8767ff7 on the
schematic.

| # | finding | closed by | state |
|---|---|---|---|
| R1 | output polarity fixed nowhere | `sw_cell` wires QB to SP_N; `sample_errors` has no free gain; tests `inverted-record` and `half-gain-record` in `tests/spectrum.test` | closed: the tests pass and the sine runs count no sample error at any corner |
| R2 | a dead DAC passes a free-gain fit | `sample_errors` over all 256 quarter-sample instants against the four-phase staircase; tests `stopped-record`, `stuck-phase-record`, `inverted-record` | closed |
| R3 | MSB step from finite unit output resistance | linearity bench: DNL at the MSB (code 127) is 0.141 LSB at tt with nominal devices | closed for the row; the unit's g_ds/I misses its budget at ss_cold (pending `budget_unit_gds`) |
| R4 | latches without a DC state at t = 0 | `benches/sine.tcl` holds every sw_ff latch at the first code with `.ic` and fails a run with a Q or QB between 20 % and 80 % of VDDD, or Q equal to QB, at t = 0; rows `sine_drift` and `ripple_drift` | closed: drift at most 0.012 % at every corner |
| R5 | trim cannot hold 1 % | `tcl/trim.tcl`; `tests/trim.test` (1.2 % and 1.8 % steps at -14 % and +14 %, a non-monotonic 15/16 step, each started one word off both ways; bad readings, a -30 % part, a missing output); trim bench | closed: trimmed error at most 0.53 % (ff_hot), measured step 1.20 to 1.45 % |
| R6 | supply ripple through the S nodes | ripple bench at every corner; S-net wire loads tied to VDDA in `cs_array` | closed on the schematic (worst sideband -50.7 dBc); the S-net budget is missed (pending `budget_s_nets`) and the extracted run waits for the layout (pending `layout`) |
| R7 | start-up bench passes a dead bias | `benches/startup.tcl`: 10 us and 1 ms ramps and a forced dead state, each held to the live DC solution (`startup_end_error`) and to 100 uA within 15 % (`startup_full_scale`) | closed: end error at most 0.014 %, untrimmed full scale within 10.4 % |
| R8 | start-up slew of VGB | 16 master units, 1.57 uA sink, 56 pF on VGB | closed: 79.3 us at ss_cold |
| R9 | phase spacing cost | `benches/clock.sp`, row `phase_spacing` (50 ps) | closed: at most 0.65 ps |
| R10 | no run reaches the headroom case | whole-macro and linearity benches trim at their own corner first; linearity prints `headroom_mv` (least 394 mV at ss_cold, trimmed) | the ss/bcs/1.08 V/-40 C crossing is not run yet (pending `crossings`) |
| R11 | simulation time | every deck logs `rusage`; benches print `cpu_s`; no planted fault aims at sine or ripple | budget missed: 20 to 23 CPU minutes a whole-macro run (pending `simulation_time`) |
| R12 | cs_array without a VSSA port | `cs_array` ports VDDA VSSA VM VGB S...; ptap1 ring to VSSA in the generated netlist | closed on the schematic; LVS waits for the layout (pending `layout`) |
