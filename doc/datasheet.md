# clofold datasheet

clofold is a 1.2 V, 8-bit, 24 MS/s current-steering DAC hard macro on IHP SG13G2. It drives the
1 to 2 MHz excitation of an inductive position sensor with 100 uA full scale into two 1 kOhm
terminations to ground, with no reconstruction filter. Four interleaved sub-DACs each carry a
quarter of every bit weight and capture the code on their own phase of a 96 MHz clock, so the
output moves in quarter-sample steps and interpolates linearly between samples. That puts the first
image of a 1.875 MHz sine at 22.125 MHz 42.11 dB under the carrier (ideal, calculated), where a
zero-order hold alone leaves it 21.43 dB down. A 5-bit word trims full scale at test.

Each figure below names the run that made it and its view:

| view | what was simulated |
|---|---|
| extracted array and clk_gen | the whole macro, with the current-source array and the clock generator extracted from their drawn layouts and the other blocks from their schematics |
| extracted array | the DC netlist or the analog side, with the current-source array extracted and the other blocks from their schematics |
| extracted clk_gen | the clock generator extracted from its drawn layout, with its phase lines' loads |
| schematic | a block from its schematic alone (op-amp loop) |
| layout | a drawn block alone (the current-source array, the clock generator): DRC, LVS, extraction and its simulation extracted |
| model | the real-number SystemVerilog model (`model/clofold.sv`) |

The figures are from the CI run of commit e8ae787 (`.ci/run` on a clean clone, 8 cores, exit 0
after 2500 s; clofold SIGNOFF PASS, clk_gen SIGNOFF PASS, cs_array SIGNOFF OPEN on its `ripple_cap`
row, a design budget that is missed, 1.34 pF against 1.0) unless stated otherwise. Open
items, including the budgets that are missed, are listed in `signoff/pending`.

## Pins

Macro pins, in the order of the macro's port list (`spice/clofold.spice`):

| pin | direction | domain | range |
|---|---|---|---|
| VDDA | supply | analog | 1.08 to 1.32 V |
| VSSA | ground | analog | 0 V |
| VDDD | supply | digital | 1.08 to 1.32 V; the same supply as VDDA, on its own net |
| VSSD | ground | digital | 0 V |
| VREF | input | analog, against VSSA | 0.3 V, supplied through about 1 kOhm |
| CLK96 | input | VDDD | 96 MHz clock |
| RST_N | input | VDDD | low holds PH0..PH3; released synchronously to CLK96 |
| PD | input | VDDD | power-down, high = off: bias currents cut, VM and VGB at VDDA, no output current, CLK96 gated inside clk_gen; enter and leave it with the sequence under "Power-down" |
| D7..D0 | input | VDDD | code 0 to 255, D7 the MSB; D = 1 sends a bit's current to IOUTP |
| TRIM4..TRIM0 | input | VDDD | full-scale trim word 0 to 31, TRIM4 the MSB; static while in use |
| IOUTP | output | analog | 0 to 100 uA into 1 kOhm to ground (0 to 0.1 V); full scale at code 255 |
| IOUTN | output | analog | 0 to 100 uA into 1 kOhm to ground; IOUTP + IOUTN = full scale at every code |

Pins of the control logic beside the macro (`rtl/clofold_ctrl.sv`, all on CLK96), not of the macro:

| pin | direction | domain | function |
|---|---|---|---|
| clk96 | input | VDDD | CLK96, the macro's clock |
| rst_n | input | VDDD | reset from the pad, low active |
| macro_rst_n | output | VDDD | to RST_N: low at once on the pad reset, released on the fourth CLK96 edge after it; low through power-down |
| pd | output | VDDD | to PD: the power-down bit of the frame, sequenced with macro_rst_n |
| sck, sdi, cs_n | input | VDDD | serial register for TRIM, the test code and its enable; sampled at CLK96 |
| code[7:0] | input | VDDD | the synthesizer's code |
| d[7:0] | output | VDDD | to D7..D0: the synthesizer's code, or the test code while it is enabled; 0 while pd is high |
| trim[4:0] | output | VDDD | to TRIM4..TRIM0; reset word 16 |

A frame is 15 bits, sent MSB first on SCK's rising edge while CS_N is low; CS_N rising loads it
into the holding register only after exactly 15 SCK edges, and any other count leaves the register
as it was. The register is reset by the pad reset alone, never by the power-down sequence, and a
frame received in power-down takes effect (CLK96 keeps running). SCK, SDI and CS_N are sampled at CLK96 through two-flop synchronisers, so SCK runs at
most at CLK96/8 (12 MHz).

| bit (first sent = 14) | field | reset | drives |
|---|---|---|---|
| 14 | pd | 0 | 1 enters power-down, 0 leaves it (sequences under "Power-down") |
| 13 | test_enable | 0 | D = test_code when 1, else the synthesizer's code (D = 0 while pd is high) |
| 12 to 8 | trim[4:0] | 16 | TRIM4..TRIM0; held through power-down |
| 7 to 0 | test_code[7:0] | 0 | D7..D0 while test_enable is 1 |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V | one supply on two nets |
| temperature | -40 | 27 | 105 | C | |
| VREF | | 0.3 | | V | against VSSA, through about 1 kOhm |
| CLK96 | | 96 | | MHz | |
| sample rate | | 24 | | MS/s | CLK96 / 4 |
| output termination | | 1 | | kOhm | each output to ground |
| excitation frequency | 1 | | 2 | MHz | signed off at 1.875 MHz |
| TRIM word | 0 | 16 | 31 | | 16 is the control logic's reset word |

Sign-off corners (`signoff/clofold.limits.toml`; the array's configuration has the same three):

| corner | MOS | rppd, cap_cmim, HBT | VDDA, VDDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ff_hot | ff | bcs | 1.32 V | 105 C |

The trim rows are taken at 27 C and 1.2 V with each corner's process and passives, as on the
tester. Rows with mismatch hold 16 fixed-seed samples a corner. More corners, crossing process,
supply, temperature and passives, are in `doc/crossings.md`.

At the crossing of the slow process with 1.08 V and 105 C (ss_hot in `doc/crossings.md`, schematic
runs on 05ef412), bit 7's cascodes sit under their V_dsat (-18 mV on nominal devices, -30 mV worst
over two mismatch samples), so bit 7's current follows its switch node more there: the systematic
carry at code 128 reads -0.047 LSB (0.018 to 0.040 LSB at the sign-off corners) and DNL 0.164 LSB
on the two samples; every row with a limit is still met at that crossing.

## Electrical characteristics

min and max are taken over the corners and, where a row has them, its mismatch samples. typ is the
figure at tt, or the mean of its figures at tt over the samples (the DNL and INL rows print one
figure untrimmed and one trimmed for each sample, one alone where the two are equal). A row held at one corner gives typ alone. A row
that no run has measured reads "not run". Full scale is the current at code 255 into IOUTP; LSB is
the end-point LSB of the 256-code transfer.

<!-- characteristics: generated by doc/datasheet.tcl; do not edit by hand -->
Generated by `doc/datasheet.tcl` from the CI run of e8ae787; do not edit by hand.

| row | conditions | limit | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|---|
| first_image | every corner | at most -38 | -42.15 | -42.15 | -42.13 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| first_image_stretch | every corner | at most -40 (stretch) | -42.15 | -42.15 | -42.13 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| sfdr | every corner | at least 44 | 54.79 | 54.79 | 55 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| sfdr_stretch | every corner | at least 50 (stretch) | 54.79 | 54.79 | 55 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| power | tt | at most 500 | - | 213.8 | - | uW | extracted array and clk_gen | CI run of e8ae787 |
| function_typical | tt | at most 0 | - | 0 | - | samples | extracted array and clk_gen | CI run of e8ae787 |
| function | every corner | at most 0 | 0 | 0 | 0 | samples | extracted array and clk_gen | CI run of e8ae787 |
| ripple_spur | every corner | at most -46 | -85.7 | -85.25 | -78.52 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| ripple_sideband_low | every corner | at most -46 | -57.93 | -55.66 | -54.17 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| ripple_sideband_high | every corner | at most -46 | -59.11 | -57.25 | -55.22 | dBc | extracted array and clk_gen | CI run of e8ae787 |
| dnl | every corner, 16 mismatch samples | at most 0.5 | 0.02991 | 0.09044 | 0.2142 | LSB | extracted array | CI run of e8ae787 |
| inl | every corner, 16 mismatch samples | at most 1.0 | 0.03056 | 0.06957 | 0.1191 | LSB | extracted array | CI run of e8ae787 |
| fs_error_trimmed | process of every corner, 27 C, 1.2 V | at most 1.0 | 0.2074 | 0.397 | 0.4468 | % | extracted array | CI run of e8ae787 |
| fs_error_untrimmed | process of every corner, 27 C, 1.2 V | printed (stretch) | -10.94 | -2.216 | 8.203 | % | extracted array | CI run of e8ae787 |
| fs_drift | process of every corner, 27 C, 1.2 V | printed (stretch) | 0.2852 | 0.2852 | 0.646 | % | extracted array | CI run of e8ae787 |
| opamp_phase_margin | every corner | at least 55 | 67.26 | 69.97 | 71.52 | deg | schematic | CI run of e8ae787 |
| startup | every corner | at most 100 | 60.03 | 70.53 | 82.32 | us | extracted array | CI run of e8ae787 |
| model_image_agreement | every corner | at most 2.0 | 1.694e-05 | 1.694e-5 | 0.0318 | dB | model | CI run of e8ae787 |
| model_image_long | every corner | at most -38 | -42.19 | -42.19 | -42.13 | dBc | model | CI run of e8ae787 |
| model_sfdr_long | every corner | at least 44 | 54.45 | 54.49 | 54.5 | dBc | model | CI run of e8ae787 |
| logic_bench | corner-free | at most 0 | - | 0 | - | failures | RTL | CI run of e8ae787 |
| logic_reset | corner-free | at most 0 | - | 0 | - | outputs | RTL | CI run of e8ae787 |
| logic_setup_slack | corner-free | at least 0 | - | 2.517 | - | ns | routed logic | CI run of e8ae787 |
| logic_hold_slack | corner-free | at least 0 | - | 0.1941 | - | ns | routed logic | CI run of e8ae787 |
| logic_routed | corner-free | at most 0 | - | 0 | - | violations | routed logic | CI run of e8ae787 |
| cell_steps | every corner | at most 0 | 0 | 0 | 0 | steps | extracted array and clk_gen | CI run of e8ae787 |
| glitch_per_cell | every corner | at most 0.7 | 0.3471 | 0.408 | 0.5344 | fC | extracted array and clk_gen | CI run of e8ae787 |
| pd_current | tt | at most 1 | - | 0.0308 | - | uA | extracted array and clk_gen | CI run of e8ae787 |
| pd_current_all | every corner | printed (stretch) | 0.01253 | 0.0308 | 1.44 | uA | extracted array and clk_gen | CI run of e8ae787 |
| pd_entry | every corner | at most 10 | 0.05748 | 0.0601 | 0.08541 | us | extracted array and clk_gen | CI run of e8ae787 |
| pd_wake | every corner | at most 100 | 66.66 | 76.1 | 87.99 | us | extracted array and clk_gen | CI run of e8ae787 |
| pd_wake_full_scale | every corner | at most 15 | 0.3968 | 0.3968 | 10.89 | % | extracted array and clk_gen | CI run of e8ae787 |
| pd_toggles | every corner | at most 0 | 0 | 0 | 0 | edges | extracted array and clk_gen | CI run of e8ae787 |
| pd_wake_phase_errors | every corner | at most 0 | 0 | 0 | 0 | edges | extracted array and clk_gen | CI run of e8ae787 |
| trim_settling | every corner | at most 150 | 78.83 | 84.4 | 89.87 | us | extracted array | CI run of e8ae787 |
| startup_end_error | every corner | at most 1 | 0.0002964 | 0.0002964 | 0.003732 | % | extracted array | CI run of e8ae787 |
| startup_full_scale | every corner | at most 15 | 2.216 | 2.216 | 11.02 | % | extracted array | CI run of e8ae787 |
| model_spur_agreement | every corner | at most 2.0 | 1.153 | 1.153 | 1.744 | dB | model | CI run of e8ae787 |
| model_short_function | every corner | at most 0 | 0 | 0 | 0 | samples | model | CI run of e8ae787 |
| model_image_2mhz | every corner | at most -38 | -40.97 | -40.97 | -40.92 | dBc | model | CI run of e8ae787 |
| sine_drift | every corner | at most 0.05 | 0.0001795 | 0.005436 | 0.009244 | % | extracted array and clk_gen | CI run of e8ae787 |
| ripple_drift | every corner | at most 0.05 | 0.001267 | 0.001267 | 0.005295 | % | extracted array and clk_gen | CI run of e8ae787 |
| trim_step | process of every corner, 27 C, 1.2 V | at least 1.0 and at most 2.0 | 1.193 | 1.306 | 1.442 | % | extracted array | CI run of e8ae787 |
| phase_spacing | every corner, 16 mismatch samples | at most 50 | 1.3 | 7.868 | 23.32 | ps | extracted clk_gen | CI run of e8ae787 |
| fs_error_trimmed_mismatch | process of every corner, 27 C, 1.2 V, 16 mismatch samples | at most 1.0 | 0.02058 | 0.3133 | 0.6904 | % | extracted array | CI run of e8ae787 |
| array_dnl | every corner, 16 mismatch samples | at most 0.5 | 0.03001 | 0.09162 | 0.2142 | LSB | layout | CI run of e8ae787 |
| s_cap_spread | every corner | at most 5 | 2.358 | 2.43 | 2.505 | % | layout | CI run of e8ae787 |
| ripple_cap | every corner | at most 1.0 | 1.193 | 1.257 | 1.335 | pF | layout | CI run of e8ae787 |
| cascode_devices | every corner | at most 160 | 76 | 76 | 76 | devices | layout | CI run of e8ae787 |
| clock_phases | every corner | at most 0 | 0 | 0 | 0 | edges | layout | CI run of e8ae787 |

Rows:

- `first_image` (sine.image_dbc): first image at 22.125 MHz, with the array extracted.
- `first_image_stretch` (sine.image_dbc): first image at 22.125 MHz (stretch).
- `sfdr` (sine.sfdr_dbc): in-band SFDR up to 12 MHz.
- `sfdr_stretch` (sine.sfdr_dbc): in-band SFDR up to 12 MHz (stretch).
- `power` (sine.power_uw): power from VDDA and VDDD, clock generator and flip-flops included.
- `function_typical` (sine.sample_errors): recorded samples whose settled output is off its code by more than 1 LSB, after a gain and offset fit.
- `function` (sine.sample_errors): recorded samples whose settled output is off its code by more than 1 LSB, after a gain and offset fit.
- `ripple_spur` (ripple.spur_dbc): differential spur at 5.25 MHz with 10 mV peak of 5.25 MHz ripple on VDDA.
- `ripple_sideband_low` (ripple.sideband_low_dbc): sideband at 3.375 MHz with the same ripple.
- `ripple_sideband_high` (ripple.sideband_high_dbc): sideband at 7.125 MHz with the same ripple.
- `dnl` (linearity.dnl_lsb): |DNL|, end-point LSB, before and after trim, every mismatch sample.
- `inl` (linearity.inl_lsb): |INL| from the end-point line, before and after trim, every mismatch sample.
- `fs_error_trimmed` (trim.fs_error_pct): |full-scale error| at code 255 after trim.
- `fs_error_untrimmed` (trim.fs_untrimmed_pct): full-scale error at the reset trim word, signed: the untrimmed spread.
- `fs_drift` (trim.fs_drift_pct): largest change of trimmed full scale from -40 to 105 C, trim word kept.
- `opamp_phase_margin` (opamp.pm_deg): phase margin of the V-to-I loop around the two-stage Miller op-amp.
- `startup` (startup.settle_us): full-scale current within 1 % of its final value, from the start of a 10 us ramp of both supplies.
- `model_image_agreement` (model_short.image_error_db): |model first image - transistor first image|, same corner and record.
- `model_image_long` (model.image_dbc): model: worst first image over long records with mismatch draws.
- `model_sfdr_long` (model.sfdr_dbc): model: worst in-band SFDR over long records with mismatch draws.
- `logic_bench` (logic.failures): failed checks of the logic's self-checking bench.
- `logic_reset` (logic.unknown_outputs): outputs unknown after reset in Icarus.
- `logic_setup_slack` (flow.setup_slack_ns): worst setup slack at the slow and fast corners, 5 % derate.
- `logic_hold_slack` (flow.hold_slack_ns): worst hold slack at the slow and fast corners, 5 % derate.
- `logic_routed` (flow.violations): violations in the routed control logic.
- `cell_steps` (bits.step_errors): quarter steps of the 32 cells more than 25 % off their weight, code 0 alternating with each bit.
- `glitch_per_cell` (bits.glitch_fc): larger of the charges a switch cell (one pair) turning on and one turning off adds to IOUTP - IOUTN, fitted over the bits record against an ideal step 0.8 ns after each capture, with the output's delay fitted apart.
- `pd_current` (powerdown.pd_current_ua): VDDA plus VDDD current with PD high and CLK96 running at 96 MHz, analog and digital decks summed.
- `pd_current_all` (powerdown.pd_current_ua): VDDA plus VDDD current with PD high at every corner (printed; at ff_hot it is leakage).
- `pd_entry` (powerdown.pd_entry_us): PD rising to IOUTP and IOUTN both staying under 1 % of full scale (1 uA), code 255.
- `pd_wake` (powerdown.pd_wake_us): PD falling to IOUTP staying within 1 % of the live DC full scale at the same trim word (18), code 255.
- `pd_wake_full_scale` (powerdown.wake_fs_error_pct): |IOUTP at code 255 at the end of the wake record - 100 uA|, trim word 18.
- `pd_toggles` (powerdown.pd_toggles): edges of PH0..PH3, the 32 cells' Q and QB and clk_gen's internal clock while PD is high and CLK96 runs.
- `pd_wake_phase_errors` (powerdown.pd_wake_phase_errors): phase edges out of order or missing in the eight CLK96 periods after RST_N is released following the wake.
- `trim_settling` (trim_settle.settle_us): time for a TRIM write (16 to 24) to settle to 0.1 % of its step, against the trim procedure's wait.
- `startup_end_error` (startup.end_error_pct): largest distance of the 10 us ramp, 1 ms ramp, forced dead start, zero-current start and power-down start from the live DC full scale.
- `startup_full_scale` (startup.fs_error_pct): largest |full scale - 100 uA| at the end of the start-up runs, untrimmed word.
- `model_spur_agreement` (model_short.spur_error_db): |model SFDR - transistor SFDR| on the model_short bench's record (one 1.5 MHz cycle in 16 samples), same corner and codes.
- `model_short_function` (model_short.short_sample_errors): quarter-sample instants of the model_short bench's transistor record more than 1 LSB off the staircase, as the sine bench counts them.
- `model_image_2mhz` (model.image_2mhz_dbc): model: worst 22 MHz image of a 2 MHz record over the 16 mismatch draws.
- `sine_drift` (sine.drift_pct): change of mean(IOUTP + IOUTN) between the two halves of the record.
- `ripple_drift` (ripple.drift_pct): change of mean(IOUTP + IOUTN) between the two halves of the ripple record.
- `trim_step` (trim.step_pct): trim step measured by the tester's procedure (words 16 and 16 +- 8).
- `phase_spacing` (clock.phase_err_ps): largest PH rising-edge error against its place relative to the mean of the four phases, every mismatch sample.
- `fs_error_trimmed_mismatch` (trim.fs_error_pct): |full-scale error| at code 255 after the tester's trim, on each mismatch sample.
- `array_dnl` (array.dnl_lsb): |DNL| of the transfer built from the 32 group currents, end-point LSB, every mismatch sample.
- `s_cap_spread` (array.s_cap_spread_pct): worst spread of an S net's capacitance against its three counterparts of the same bit, (max - min) / min.
- `ripple_cap` (array.ripple_cap_pf): S nets and group nodes to the nodes that follow VDDA at 5.25 MHz (VDDA, n-well, VGB, VM), VSSA and VCAS held.
- `cascode_devices` (array.cascode_devices): devices of the extracted array with their gate on VCAS (a device a finger).
- `clock_phases` (clock.phase_errors): PH rising edges over 16 CLK96 periods after RST_N rises that are missing, extra, or not within 2.6 ns after their CLK96 edge: with edge 1 the first CLK96 rising edge after the release, the n-th rising edge of PHk (n = 0, 1, ...) belongs to edge 4n + k + 1.
<!-- end of characteristics -->

Further figures of the same run, printed by its benches beside the rows:

- Power at ss_cold and ff_hot: 182.3 and 254.1 uW (sine bench, extracted array and clk_gen); of it,
  the clock generator draws 52.7 / 46.9 / 63.0 uA from VDDD at tt / ss_cold / ff_hot (its own clock
  bench on the extracted cell, nominal devices, clk_gen run of the same CI run), over the 40 uA of
  the VDDD budget (`budget_clk_gen_current` in `signoff/pending`).
- Trim range at tt: word 0 gives 21.4 % less full scale than word 16 and word 31 gives 20.0 % more
  (trim bench, the characteristic's deck: bias chain from its schematic with 16 master units); the
  characteristic's DNL is at most 0.005 of a step at every corner.
- Headroom: VDDA stays at least 425 mV above every array drain (S node) at ss_cold, 655 mV at tt
  and 895 mV at ff_hot, over the 16 samples (linearity bench, extracted array).
- The extracted array at tt, sample 1 (array bench, layout): S nets 575 fF to VDDA, n-well and VGB;
  S nets to VGB 307 fF; VGB 58.9 pF with bias_filter, 192 times the S nets' coupling to it (cs_array's
  configuration in the same CI run).

## Interface timing

All times are from CLK96 at 96 MHz (period 10.417 ns; sample period 41.667 ns).

- **Reset.** The clock generator is a two-stage Johnson counter with a synchronous reset: while
  RST_N is low and CLK96 runs, PH0 and PH1 are held low and PH2 and PH3 high. PH0 rises on the first
  CLK96 rising edge after RST_N rises and on every fourth edge after that; PH1, PH2 and PH3 rise on
  the three edges between. Each phase is high for two CLK96 periods.
- **Code launch.** The synthesizer launches code n on the CLK96 falling edge half a cycle (5.21 ns)
  before the PH0 rising edge of sample n.
- **Capture.** Sub-DAC p (0 to 3) captures the code on PHp, (5.21 + 10.42 p) ns after the launch:
  at 5.21, 15.63, 26.04 and 36.46 ns. The next code is launched at 41.67 ns, so every capture is
  5.21 ns from a code change, the first after the launch and the last before the next one.
- **Capture window.** D7..D0 must hold each code from the PH0 capture to the PH3 capture. A code
  must reach every D pin within 5.21 ns of its launching edge, plus the CLK96 to PH delay, less the
  switch cell's setup time; it stays until the next launch, 5.21 ns after the PH3 edge at CLK96,
  which leaves that much hold margin less the CLK96 to PH delay. CLK96 to PH0 is 712 ps at tt,
  1187 ps at ss_cold and 507 ps at ff_hot (clock bench on the extracted clk_gen, nominal devices,
  signoff run of `signoff/clk_gen.toml` on f2375a1; 307 / 492 / 219 ps on the schematic before it
  was drawn: its drawn clock lines carry 71 to 74 fF); every PH edge comes within 2.6 ns after its
  CLK96 edge (`clock_phases`), and the phases sit within the phase_spacing row's figure of their
  places over all samples and corners (table above). The setup and
  hold times of the switch cells' flip-flops are not characterised; the benches drive every D pin
  through a kit buffer (`sg13g2_buf_1`) with 100 ps edges at the launching edge.
- **Output.** Each capture moves IOUTP and IOUTN by that sub-DAC's quarter of the code step. The
  step follows the CLK96 rising edge of its capture by 0.78 ns at tt, 1.15 ns at ss_cold and
  0.64 ns at ff_hot, counted from the bench's clock source ahead of its kit buffer (bits bench,
  extracted array: the output delay fitted with glitch_per_cell).

```
CLK96   ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__
D       ==X=== code n ====X=== code n+1 ========
PH0     ____‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾________‾‾‾‾
PH1     ________‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾________
PH2     ‾‾‾‾________‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾____
PH3     ‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾
          ^ launch on the falling edge; PH0, PH1, PH2, PH3 capture 5.21 ns later, then every 10.42 ns
```

## Power-down

PD high turns the macro off while CLK96 runs on, so the control logic can still take the frame
that wakes it. In power-down the op-amp's bias path is cut and its output (VG) pulled to VDDA, so
the V-to-I's pass units and the trim units are off; the trim mirror's sink is off; bias_filter pulls
VM and VGB to VDDA, so the master and every array unit are off and the outputs carry no current.
In clk_gen, a latch holds the clock enable (not PD) while CLK96 is low and the first clock driver
is a NAND of CLK96 and that enable, so the counter's clock stops low without a runt edge, and
nothing in clk_gen or the switch cells toggles. The trim word and the frame's register sit in the
control logic and hold through power-down. Leaving, the bias chain starts again through the
start-up path that the forced-dead start-up case shows (VGB from VDDA).

Enter and leave power-down only with the control logic's sequence (a frame with pd = 1 or 0; edge
e is the CLK96 rising edge that loads the frame):

| CLK96 edge | entering | leaving |
|---|---|---|
| e+1 | RST_N low; PD low, D the code | PD low, D back to the code; RST_N low |
| e+2 | RST_N low, PD low: clk_gen's second edge in reset, Q1 = Q2 = 0 | RST_N low, PD low |
| e+3 | PD high, D = 0; RST_N stays low | RST_N high: PH0 rises on edge e+4 |

Power-down figures, powerdown bench, clean-clone CI run of aa18100 (array and clk_gen extracted, the
other blocks from their schematics):

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| VDDA plus VDDD current, PD high, CLK96 at 96 MHz (pd_current; limit 1 uA at tt) | 0.032 | 0.0121 | 1.44 | uA |
| of it VDDA (bias chain, filter, array, switch pairs) | 0.0067 | 0.0007 | 0.278 | uA |
| of it VDDD (clk_gen, the 32 cells' flip-flops) | 0.025 | 0.0114 | 1.161 | uA |
| IOUTP in power-down | 0.0022 | 0.0010 | 0.039 | uA |
| entry: PD rising to both outputs under 1 % of full scale (limit 10 us) | 0.058 | 0.055 | 0.082 | us |
| wake: PD falling to full scale within 1 % of its final value (limit 100 us) | 76.3 | 87.9 | 66.7 | us |
| full scale the wake settles to, trim word 18 (live DC point) | 100.4 | 91.4 | 110.9 | uA |
| VCAS at the wake's start (pulled to VDDA in power-down) | 1.200 | 1.080 | 1.320 | V |
| VCAS's slew from VDDA after PD falls (wake_vcas_slew_mv_us; at least 30 planned) | 195 | 174 | 196 | mV/us |
| VCAS at DC, live | 0.518 | 0.372 | 0.675 | V |
| clock edges inside clk_gen, phases and cell outputs while PD is high | 0 | 0 | 0 | edges |
| phase-order errors after the wake | 0 | 0 | 0 | edges |
| shortest high pulse of clk_gen's gated clock, closing and opening included | 5.26 | 5.29 | 5.22 | ns |

Entry is faster than before the cascoded groups (0.34 / 0.30 / 0.49 us in the CI run of ee25dbb).
The likely cause, read from the circuit and not from the entry's waveforms: VCAS, a few pF pulled
to VDDA, turns the 32 cascodes off, where the units' current used to fall only as VGB (56 pF)
rose. The start from power-down in the start-up bench (PD released at 1 us) settles in 76.4,
88.3 and 66.8 us at tt, ss_cold and ff_hot (pd_settle_us; the forced-dead start, VCAS from VDDA,
76.5, 85.4 and 66.7 us, VCAS slewing at 188, 163 and 189 mV/us), in the same CI run. At the six
crossings (`doc/crossings.md`, the commit named there, schematic and extracted array as here) see
that document's powerdown rows.

The power-down current is the sum of two transients of the powerdown bench after entry: the
analog side's VDDA current (bias chain, filter, array and switch pairs, averaged over the last
10 us of a 40 us power-down) and the digital side's VDDD current (clk_gen and the 32 cells'
flip-flops with CLK96 running at 96 MHz, averaged over 20 CLK96 periods in power-down); the CLK96
source's own buffers are on a separate supply. The budget of 1 uA holds at tt (pd_current); at
ff_hot the current is leakage: 1.10 uA of the 1.38 uA is VDDD leakage of the 32 flip-flops and clk_gen with nothing toggling, and VDDA's 0.28 uA (0.24 uA before the cascoded groups) was split, before them, into about 150 nA of off pass and trim units, 47 nA through the filter's pull-ups (the off sink's leakage at VM and the units' gate leakage at VGB) and 46 nA of the array's units into the outputs (a hand run of the bench's analog deck at ff_hot with one VDDA source a block, `signoff sim` on 5e63107); the split was not rerun with the cascodes and VCAS's replica. Entry time runs from PD rising until IOUTP and IOUTN both
stay under 1 % of full scale (1 uA); wake time from PD falling until IOUTP at code 255 stays within
1 % of the live DC full scale at the same trim word (18, held throughout). The model
(`model/clofold.sv`) gives zero outputs while PD is high and does not model the wake: its outputs
return at once.

## Trim at test

The tester trims full scale at 27 C and 1.2 V with the procedure of `tcl/trim.tcl` (`trim::search`),
the same code that the trim and whole-macro benches run:

1. Set code 255, so that full scale flows into IOUTP, and measure the current into IOUTP's
   termination after each TRIM write.
2. After every TRIM write, wait 150 us (`trim::settle_us`) before reading. A write from 16 to 24
   settles to 0.1 % of its step in at most 88.6 us (ss_cold; 84.4 us at tt, 79.5 us at ff_hot;
   time constant 11.5 to 12.8 us, trim_settle bench, CI run of d71b28d, extracted array), and a
   reading taken 10 us after the write sees only about 0.56 of the step, so the step of point 4
   would fall outside its window and a good part would fail. Each word is read once; a word read before is
   not written again.
3. Write the reset word 16 and read it. Its error against 100 uA is the untrimmed error.
4. Write the word 8 away from 16 towards the target (8 when the reading is high, 24 when low) and
   read it. The step is the difference of the two readings over 8 words, as a share of 100 uA; a
   step outside 1.0 to 2.0 % fails the part.
5. Estimate the word whose reading reaches 100 uA, round(16 + (100 uA - I16) / (step x 100 uA)),
   limited to 0 to 31, write it and read it.
6. Walk one word at a time towards 100 uA while each new word reads closer, and keep the last word
   that did; the walk also stops at word 0 and word 31.
7. The part passes with the last word if it reads within 1 % of 100 uA. A part at word 0 or 31
   still outside 1 % is out of trim range, and any other part outside 1 % fails.
8. Any reading that is not a finite positive current between 50 and 200 uA fails the part.

The search took 4 readings at each corner (trim bench, words 18, 25 and 10 at tt, ss_cold and
ff_hot). Trimmed, full scale is within 0.39 % (tt), 0.23 % (ss_cold) and 0.45 % (ff_hot) of
100 uA, and within 0.69 % over the 16 mismatch samples of every corner (trim bench, extracted
array). The word is kept over temperature: full scale then moves by at most 0.63 % from -40 to
105 C (fs_drift, extracted array).

## The model

`model/clofold.sv` is a real-number model of the macro for Verilator, for the logic around it and
for long records. Its interface:

```
module clofold #(P = 4, B = 8) (clk96, rst_n, pd, d[B-1:0], trim[4:0], real vref, strobe,
                                output real ioutp, ioutn)
```

P is the number of sub-DACs and B the code width. While pd is high the outputs are zero and the
phase counter stands; the wake transient (full scale returning in up to 100 us) is not modelled:
the outputs return at once. The model reads its parameters (unit weights,
phase edges, bias gain and trim step, from block simulations at one corner) from the file named by
`+clofold_params=FILE` on the simulation's command line.

The outputs are in amperes and VREF in volts. `strobe` is an observation input: on each rising
edge, ioutp and ioutn take the exact mean of the output currents since the previous rising edge,
so a bench that strobes 16 times a sample reads the first image within 0.05 dB of the continuous
waveform. The parameter file holds one `name value` a line (`#` starts a comment):
`full_scale_per_volt`, `trim_step`, `trim_reset`, `weight_P_B` (share of full scale of each
group), `phase_edge_P` (seconds from the CLK96 rising edge that starts a sample), `cell_delay_B`,
`settle_tau_B` (seconds), `glitch_on`, `glitch_off` (coulombs a switch pair adds to IOUTP - IOUTN)
and `pairs_B`. A missing, unknown or unreadable parameter stops the run. `model/nominal.params`
holds design values. The model bench (`make model CORNER=tt`) writes the parameters of its corner
and prints them in its log. A build and a run of the record bench around it:

```
verilator --binary --timing -O2 --top-module record model/record.sv model/clofold.sv
obj_dir/Vrecord +clofold_params=model/nominal.params +codes=CODES +out=OUT \
    +first=2 +length=64 +points=16
```

## Layout

The current-source array is drawn (`layout/cs_array.tcl`, from the map in `tcl/array_map.tcl`):
1020 PMOS units of 0.5/10 um, 16 masters and 170 dummies in a common-centroid map with tap rings,
and one PMOS cascode a group (gate VCAS, 0.30 x 2^b / 0.5 um, 76 fingers in all) in a column
along each side edge, 16 a side, each under its S exit at the 6.48 um pitch of the switch-cell
tiles; 244.6 by 103.7 um. In the cs_array run of the CI run of cca534e (layout): DRC finds no
violation (density and antenna rules not run on the block), LVS matches 1238 devices and 37 ports,
the cell covers 25,392 um2, extraction finds 5,057 fF of wiring capacitance and 76 cascode
devices, and each S net's capacitance lies within 2.51 % of its three counterparts (bit 0's four
S nets, 0.507 and 0.519 fF at tt).

The clock generator is drawn (`layout/clk_gen.tcl`): 108 devices in an NMOS and a PMOS row with a
track channel between them, each flip-flop whole in one half, the slave nodes and phase lines on
fixed tracks between VSSD shields, PH0 and PH1 leaving at the left edge and PH2 and PH3 at the
right; 82.8 by 21.3 um. In the clk_gen run of the CI run of e8ae787 (layout): the kit's DRC deck
finds no violation (density and antenna rules not run), and M1.e, which that deck did not mark at
two 0.465 um pads 0.2 um apart, holds as written (a hand run of the rule on the layout of b935ed5,
README, Known issues); LVS matches, the cell covers 1,762 um2, extraction finds 492 fF of wiring
capacitance, the four PH nets 27.44 to 27.83 fF (1.4 % apart) and the four slave nodes 20.36 to
20.78 fF, and every PH edge comes within 2.6 ns after its CLK96 edge at the three corners
(clock_phases). Drawn, it draws 52.7 uA from VDDD at tt against 16.9 uA on its schematic (its clock
lines carry 72 and 75 fF), which raises the macro's power at tt from 169.7 (CI run of cca534e,
clk_gen from its schematic) to 213.8 uW (power row). The switch cells, the bias chain and the top
level are not drawn yet.

## Curves

Output spectrum of the 64-sample 1.875 MHz full-scale record at tt (CI run of cca534e, extracted
array):

![Spectrum of the 64-sample record at tt](sine_spectrum_tt.png)

Output over three samples against the ideal four-phase staircase at tt (CI run of cca534e,
extracted array):

![Output over three samples against the four-phase staircase at tt](quarter_steps_tt.png)

DNL and INL against code at tt, mismatch sample 1, untrimmed and trimmed, rebuilt from the 32 group
currents as the linearity bench builds them (CI run of cca534e, extracted array):

![DNL against code at tt](dnl_tt.png)

![INL against code at tt](inl_tt.png)

Full scale against TRIM word at 27 C and 1.2 V for each corner's process (CI run of cca534e). The
lines are the characteristic's deck (bias chain from its schematic with 16 master units, so
schematic), scaled to the trim search's reading at word 16; the points are the trim search's own
readings (extracted array), within 0.1 % of the lines:

![Full scale against TRIM word](trim_words.png)

First image against excitation frequency from 1 to 2 MHz, full-scale coherent records of 4096
samples (model, with the parameters of the model bench at tt in the CI run of cca534e, and
with ideal parameters), written by `tclsh doc/model_sweeps.tcl RUN_FOLDER RUN_NAME`:

![Model: first image against excitation frequency](model_image.png)

At the top of the range, a 2 MHz record on transistors (5 cycles in 60 samples, `make sine-2mhz`,
`signoff sim` at tt on a development commit folded into 9c1594a, not rerun since, extracted array)
gives -40.93 dBc of first image at 22 MHz and 54.36 dBc of
in-band SFDR; the model gives -40.94 dBc at tt and at worst -40.94 dBc over its corners and 16
mismatch draws (model_image_2mhz row).

The drawn array (layout of commit cca534e, `make layout-png`, which runs `doc/layout_png.py`):

![The drawn cs_array](cs_array_layout.png)

The drawn clock generator (layout of commit f2375a1, the same script):

![The drawn clk_gen](clk_gen_layout.png)

Regenerate the table and the plots from a sign-off run:

```
tclsh doc/datasheet.tcl build/signoff/clofold/spec/values.csv "CI run of COMMIT" \
    build/signoff/cs_array/spec/values.csv "CI run of COMMIT" \
    build/signoff/clk_gen/spec/values.csv "CI run of COMMIT"
tclsh doc/datasheet_plots.tcl "CI run of COMMIT" build/signoff/clofold/spec
```
