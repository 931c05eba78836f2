# Real-number model

The model in model/ is the analog half of Mimvane written as real-number SystemVerilog for Icarus. It has the
ports that the logic sees (codes, inj_en, sw, tie in; clkh, div, cmp out), so the logic bench wraps it around
mimvane_logic and closes every loop the IP has: the type-I loop, the band and trim searches, the offset trim, the
DTC calibration and tracking, and injection. One block sits in each file, and each file reads like its equation.

Nothing is stepped per oscillator cycle. The oscillator keeps its phase as a real state and advances it in closed
form between events, and only the crossings that the divider and the selection need are scheduled (every 16th
rising crossing). A 2 ms tracking run with the logic takes 35 CPU seconds and a reset-to-lock run 0.5 s (typical).

## Blocks

| File | Block | What it does |
|---|---|---|
| reference_source.sv | REF_IN | sine at ref_hz and ref_vpp, with a phase step, a dropout, a stop and a frequency change |
| reference_buffer.sv | reference buffer | REFCLK rises refclk_delay_s after the source's rising crossing (negative means before it) |
| half_rate_clock.sv | CLKH | REFCLK / 2 |
| oscillator.sv | VCO and tank | phase state, injection response, timing error |
| divider.sv | div32 | DIV toggles divider_delay_s after every 16th rising crossing |
| selection.sv | clock selection | SELPULSE falls select_delay_s after the crossing DIV marks |
| sampler_filter.sv | sampler and filter (x2) | held sample, charge sharing, RC to VCTRL or VCT_CAL |
| dtc.sv | DTC | REFCLK's edge delayed by code x dtc_step_s |
| injector.sv | pulse generator and CALPULSE replica | injection centre and CALPULSE |
| swap.sv, ota.sv | swap and OTAs | crossbar and unity-gain buffers with offsets |
| comparator.sv | comparator | decision on CLKH's rise, held until the next |
| output_buffer.sv | CLK_OUT | rising edges to a file for the supply-jitter runs |
| supply.sv | VREG | ripple amplitude and frequency |
| model_parameters.sv | parameters | the parameter file, faults and run options |

## Equations

The oscillator runs at

    f(t) = band_hz[band] + trim_step_hz (trim - 16) + kvco_hz_v d + kvco_quadratic_hz_v2 d^2 + drift(t) + pushing_hz_v r(t)

with d = VCTRL - vcm_v and r(t) the VREG ripple. VCTRL relaxes from its value at the last charge sharing towards the
share node with filter_tau_s, so its integral, the drift ramp's and the ripple's all have closed forms. Differential
zero crossings sit at every half-integer phase (rising at integers).

The sampler holds

    v = sampler_level_v + sampler_amplitude_v (vpp / 1 V) sin(2 pi fref (t_fall - t_ref - sampler_zero_s))

at its pulse's fall, where t_ref is the source's rising crossing. At the next REFCLK rise (the ping-pong phase change)
the share node moves share_ratio of the way to the held value. The calibration compares the two share nodes, ahead of
the filter resistors, as the circuit does.

The injection centre comes calpulse_code0_s - select_delay_s - replica_offset_s + code x dtc_step_s after the source's
crossing, and CALPULSE falls select_delay_s + replica_offset_s after the centre. With inj_en high, the nearest crossing
of either polarity, at theta from the centre, moves by atan((1 - k) tan theta) - theta with k = injection_strength. The
oscillator records the crossing's time less the centre's at every pulse as timing_error_s, before the jump, so the
figure is the error with the injector off for that cycle.

The comparator decides inp - inn + offset - cmp_trim_step_v (cmp_trim - 7.5) + noise > 0, with a seeded normal noise
of cmp_noise_v rms, and cmp changes 0.2 ns after CLKH's rise.

Every edge that the supply moves gets ripple_v (s_i sin wt + s_q cos wt), with s_i and s_q the block's in-phase and
quadrature sensitivities at the ripple frequency. The CALPULSE replica takes the selection's sensitivity, because it
copies that path.

## Parameters

The model reads one `name value` pair a line from the file given by `+parameters=FILE`. A missing name, an unknown
name, a name given twice or a line that is not a name and one number stops the run. tests/cases/model_parameters_typical.txt,
_slow and _fast are the sets that the logic bench uses. They are placeholders typed in from the agreed circuit facts
until the characterisation writes fitted sets.

| Name | Meaning |
|---|---|
| vreg_v, vcm_v | supply and common mode (V) |
| band_hz_0 .. band_hz_15 | frequency at trim 16 and VCTRL = VCM (Hz) |
| kvco_hz_v, kvco_quadratic_hz_v2 | gain at VCM and its second-order term |
| trim_step_hz | frequency per trim code |
| sampler_level_v, sampler_amplitude_v, sampler_zero_s | held sine at 1.0 Vpp |
| share_ratio | share of a fresh sample that the share node takes |
| filter_tau_s | share node to VCTRL (and VCT_CAL) |
| select_delay_s | SELPULSE's fall after the selected crossing |
| calpulse_code0_s | CALPULSE's fall after the source's crossing at DTC code 0 |
| dtc_step_s | DTC delay per code in the loop |
| replica_offset_s | injection centre to CALPULSE, less select_delay_s |
| injection_strength | k, fitted over consecutive pulses |
| cmp_trim_step_v, cmp_noise_v, offset_sigma_v | comparator trim step, input noise, offset before trim |
| refclk_delay_s, divider_delay_s | REFCLK after the source's crossing, DIV after its crossing |
| supply_BLOCK_s_v_Fmhz (and _q) | edge delay per volt of VREG ripple for refclk, dtc, injector, select and outbuf at 1, 3, 10 and 20 MHz |
| pushing_hz_v | oscillator frequency per volt of VREG |

## Run options

Run options are plusargs. The logic bench sets them per case, and the model reports any value it cannot use.

| Plusarg | Default | Effect |
|---|---|---|
| ref_hz, ref_vpp | 100e6, 1.0 | reference frequency and amplitude (0.8 to 1.2 Vpp) |
| ref_first_rise_s | 5e-9 | first rising crossing, which sets the start phase |
| ref_step_at_s, ref_step_s | none | phase step (negative: the reference moves earlier) |
| ref_dropout_at_s, ref_dropout_s | none | reference dropout |
| ref_stop_at_s | none | reference stopped |
| ref_change_at_s, ref_hz_after | none | new reference frequency |
| start_phase | 0.3 | oscillator phase at time zero (cycles) |
| drift_hz_per_s, drift_at_s, drift_for_s | none | oscillator drift ramp, held after it ends |
| comparator_offset_v, offset_sigmas | 0 | comparator offset before trim, in volts or in offset_sigma_v |
| ota_a_offset_v, ota_b_offset_v | 0 | OTA offsets |
| replica_mismatch_s | 0 | CALPULSE mismatch added to replica_offset_s |
| ripple_v, ripple_hz, ripple_at_s | 0, 1e6, 0 | VREG ripple from ripple_at_s on |
| vctrl_preset, vct_cal_preset | vcm_v | starting filter voltages |
| clk_out, clk_out_from_s | none, 0 | CLK_OUT edge file and the time it starts |
| seed | 1 | comparator noise seed |

Two test hooks are set by the testbench and not by plusargs. The injector's align_code places CALPULSE against the last
SELPULSE so that the two meet at a chosen fractional code, and the comparator's residual_codes replaces the offset left after
the trim, in the chopped positions only, by a number of DTC codes at the present sampling slope. The flip-point cases set both when
the sequencer enters the DTC search, so that the two swap phases flip at exact codes (20.05 and 10.05 for align_code
15.05 and residual_codes 5) however far the loop has settled.

## Logic bench

benches/logic.py compiles benches/logic/logic_tb.sv with the model and rtl/ once, runs every case at every corner's
parameter set, prints a result line per case and then `failures`, and runs benches/logic/reset.sv for
`unknown_outputs`. A compile error, a missing result line or a simulator error counts as a failed case.

| Cases | Review | Check |
|---|---|---|
| r2_* | R2 | reference 97.5 to 102.5 MHz in 0.5 MHz steps, 0.8 and 1.2 Vpp, +/-10 mV offset: lock within 20 us, no cal_fail, trim 2 to 29, DTC 8 to 55, timing error 8 ps or less |
| r4_*_flip_* | R4 | flip points at x.05 codes in both orders: code error 0.63 or less |
| c3_*_start_phase_* | C3 | eight start phases over a reference period: as R2 |
| d1_*_offset_* | D1 | three sigma of offset: as R2 |
| r5_*_drift | R5, D5 | 1 MHz/ms for 2 ms, then 200 us of tracking: at least one re-centre, never unlocked for more than 20 us, error 8 ps or less |
| r8_*_dropout, _phase_step, _band_write | R8 | 2 us dropout, 160 ps phase step, BAND write: locked 20 us later with the error inside its limit |
| c1_*_mismatch_hold | C1 | 3 ps of CALPULSE mismatch: lock held for 1 ms, error 8 ps or less |
| c5_*_new_band | C5 | 98 to 102.5 MHz in tracking: locked 40 us later in another band, no cal_fail |
| c6_*_reference_stop | C6 | REF_IN stopped: lock low and lol high within 1 us |
| cal_fail_* | | a 125 MHz reference: cal_fail within 200 us, never lock |

The timing error window opens 1 us after each lock and runs for 3 us, and it counts only pulses with lock and inj_en
high. `+trace_s=1e-6` prints the sequencer state, codes, flags, VCTRL and the timing error once per microsecond, which
is how a failing case is read.

## Model runs

model/run.py holds the runs that the model bench makes. `lock_time_us` is reset to lock with the logic over 97.5, 100 and
102.5 MHz, 0.8 and 1.2 Vpp and a three-sigma offset of either sign, and gives the worst. A run that has not locked
100 us after reset stops it, so no figure is printed for a corner where one condition ends in cal_fail. `supply_jitter_pp_ps` puts
1.5 mV of ripple on VREG at 1, 3, 10 and 20 MHz from 25 us on, in lock at 100 MHz, and takes the peak-to-peak
difference between CLK_OUT's edges and those of the same run without ripple, over 4 us starting 2 us after the ripple.
`step_response` runs the model alone from the loop bench's presets, as described next.

## Step comparison with the transistor loop

The loop bench (benches/loop.py) runs the transistor loop from preset codes and VCTRL with its sampling edge about
50 ps late, once with injection (the settling run) and, at typical, once without it. It then runs the model from the
same start and prints `step_error_pct`, the largest difference between the two sampling-edge trajectories over the
corner's runs as a percentage of the 50 ps step. The row model_agreement asks for 20 % or less.

The model run copies the transistor run's start. In the transistor deck the filter inputs are held at the preset
VCTRL for four reference cycles with injection off, so the oscillator runs at the preset frequency and the sampling
edge stands still. The model is started the same way:

- band, trim, DTC code and VCTRL are the presets, and the bands are moved by one capacitance so that the model runs
  at 32 fref at the preset VCTRL (`model_band_shift_mhz`);
- the oscillator's start phase is chosen so that the first sampling edge falls exactly where the transistors' last
  held edge fell;
- that first edge is the hold. Its sample shares at the next REFCLK and the injector is enabled after it, as the
  deck's hold lets go 2 ns before a crossing.

Cycle 0 is the first sampling edge after the release in both runs. Both trajectories are read against one
reference, the preset lock edge that the loop bench computes from the sampler fit, so the comparison is of absolute
edge times. We do not subtract each run's own settled edge. If the model settles somewhere else than the transistors,
that is part of its error, and subtracting two different settled edges would hide it. It would also give the two
runs different starting errors. In the loop bench's run at typical (schematic, presets band 8, trim 24, DTC 29) the
transistor loop settled 49.7 ps after the preset lock edge, so from its start 62.3 ps late it was only 12.5 ps from
its own settled edge, while the model settled 6.8 ps after the preset lock edge and saw nearly the whole step.

The model is run for at least as many cycles as the transistors, and the comparison covers the transistors'
cycles (24 after the release in the settling run, 9 in the injection-off run). A model run that stops short, a
cycle missing from its log, or a trajectory with a value that is not a finite number stops the comparison, so no
figure is printed. Each comparison is written to step_settling.csv and step_injection_off.csv in the run folder.

That run gave step_error_pct 94.09 (20.31 without injection), so model_agreement is not met at typical. The note on
the model against the transistor loop's step response traces the gap to the injection's zero, which lies about
56 ps earlier in the assembled loop than the model places it, and to the injection's phase response near the tank's
peak.

## Results on the placeholder sets

These come from model/run.py and benches/logic.py on tests/cases/model_parameters_<corner>.txt, which are still the
typed-in placeholders, so they show that the runs work rather than what the IP does. All are model figures.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| lock_time_us, worst of 12 runs | 18.98 | none (97.5 MHz, 1.2 Vpp ends in cal_fail) | none (102.5 MHz, 0.8 Vpp ends in cal_fail) |
| supply_jitter_pp_ps, worst of 1, 3, 10, 20 MHz | 0.755 (3 MHz) | 0.811 (3 MHz) | 0.684 (3 MHz) |
| logic bench cases failed, of 66 a corner | 2 | 17 | 12 |

The failing logic bench cases and their causes are in the note on the logic bench's misses.
