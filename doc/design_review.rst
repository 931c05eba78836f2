Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked only from the
requirements and the plan. Each finding below is a concrete case that broke the plan, with the fix that the plan
took in and the run or test that now covers it. Findings R1 to R11 come from the first review, C1 to C6 from a
second reading of the plan, T1 to T15 from a review of the first transistor loop (its netlists, notes, waveforms
and a CI run), D1 to D5 from a reading of the revised plan, V1 to V14 from a review of the release that ran the
loop at every corner with the logic and model, and W1 to W5 from a reading of the plan revised after it. Rows marked
"next release" have their fix in the plan but no circuit, logic or bench yet. A run named here is a ``signoff sim`` or
``signoff run`` of ``signoff/mimvane.toml`` unless it says otherwise, and every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Switches at mid-rail on VREG have no gate drive: a sampler gate or an NMOS tank short at about VREG/2
       gets less than zero overdrive at some corners, so injection strength collapses.
     - blocks the loop
     - NMOS cross-coupled pair with the coil's centre tap at VREG, so the tank short is a PMOS with full gate
       drive. The samplers use bootstrapped lvt switches, because a plain lvt gate measured 6.9 kohm at slow and
       -40 C.
     - Sampler tracking time constant from the rspd development bench (``benches/rspd.sp``), see
       `Sampler tracking`_. Injection strength: injector development bench. Closed loop at typical with injection
       on: ``loop`` bench.
   * - R2
     - The binary band and trim searches leave one-sided residuals that the next stage cannot reach, so
       cal_fail rises for about a third of targets.
     - blocks the loop
     - Trim held at code 4 during the band search, DTC half a trim step below mid-code during the band and
       trim searches. The plan's code 24 assumed a trim step of 65 to 110 ps; the fitted model shows up to
       43 codes a trim step at fast and 0.8 Vpp, so the logic holds code 12.
     - ``logic`` bench, cases ``r2_*`` (97.5 to 102.5 MHz in 0.5 MHz steps, 0.8 and 1.2 Vpp, +/-10 mV) at every
       corner's fitted parameter set. Six slow cases still end in cal_fail, because the sampled sine's mean
       sits about 0.16 V below VCM at slow, so VCTRL cannot reach VCM + 0.32 V and a band kept at trim 4 can
       slip (``signoff/pending``, row logic_bench).
   * - R3
     - Calibration aligned two sampler edges rather than the injection with the tank crossing, because
       CALPULSE skipped the tank buffer, selection gate and sampler driver.
     - misses timing_error, spur
     - CALPULSE starts at the pulse generator's middle and passes a replica of the tank buffer's output stage
       and the selection gate; both samplers are the same block with their drivers inside.
     - Injector development bench compares the two delays. The timing bench, which judges the row, is not
       built (``signoff/pending``).
   * - R4
     - Chopped sign decisions leave a dead zone as wide as the comparator offset, and the mean of two
       thresholds is a step coarse.
     - misses timing_error
     - Tied swap position with a 4-bit comparator offset trim; dithered search; tracking accumulates chopped
       decisions.
     - ``tests/rtl/tb_dtc_tracker.sv`` (an offset that flips with sw moves nothing); ``logic`` bench, cases
       ``r4_*`` (flip points at x.05 codes in both orders), code error -0.05 to +0.09 code at every corner.
   * - R5
     - Drift walks the DTC to an end with nothing to re-centre the trim.
     - misses timing_error, spur
     - Within 8 codes of an end, or 16 codes from the searched code (C1), injection drops and the trim
       search reruns.
     - ``logic`` bench, cases ``r5_*_drift`` (1 MHz/ms for 2 ms): each re-centres once, but only after the
       error has passed 8 ps (9.0 to 10.9 ps), because the tracking rate of D5 is one code per 4096
       decisions (52 ps/ms at typical) against the 59 ps/ms that the drift moves the lock point. Listed in
       ``signoff/pending`` under logic_bench.
   * - R6
     - The slowest digital case on VREG is ss at -40 C, not hot, so a divider sized hot drops edges cold.
     - blocks the loop at slow-cold
     - Speed budgets at ss, -40 C and VREG 1.45 V; the locked row speed_margin at -40 and 125 C and both
       VREG values at every corner.
     - ``speed`` bench in CI, see `Speed`_.
   * - R7
     - An inverter-loaded DTC cannot meet both range at fast and step at slow.
     - misses dtc_range or dtc_step
     - Current-starved stage fed from the bias block into a binary MIM bank.
     - ``dtc`` bench in CI, see `DTC`_.
   * - R8
     - Relocking with injection on can settle one oscillator half-period off with lock still asserted.
     - blocks the loop, misses spur
     - Injection drops on loss of lock, code writes, a missing reference and a DTC travel limit; the loop
       relocks with injection off.
     - ``logic`` bench: ``r8_*_dropout`` relocks in 8.2 us and ``r8_*_phase_step`` (160 ps) in 11.3 us at
       every corner. A phase step leaves the window count at 128, so the logic also restarts after 256
       un-chopped decisions of one sign in tracking (``doc/logic.md`` gives the odds of a false restart).
       ``r8_slow_band_write`` misses (relock just past 20 us, listed).
   * - R9
     - The varactor sat on the foot of its C-V curve, so bands stopped overlapping at slow and the bandwidth
       halved.
     - misses band_overlap, lock_time
     - AC-coupled varactors biased from a divider so that vctrl = vcm sits on the steep part.
     - ``osc`` bench in CI, see `Oscillator`_.
   * - R10
     - The supply-jitter budget left out the reference path.
     - misses supply_jitter
     - Replica-biased first stage of the reference buffer fed from an RC-filtered branch of VREG;
       current-starved DTC; the model carries each path's sensitivity.
     - ``model`` bench: every path's sensitivity is fitted at the corner (``model/supply.py``) and carried by
       the model. The reference path gives about 1.5 ps/mV against the plan's 0.25, so supply_jitter misses
       (``signoff/pending``); see the note on supply sensitivities.
   * - R11
     - CI time did not add up: characterisation before every loop run and long timing runs.
     - costs the CI aim
     - Characterisation is one short run per preset quantity inside the loop bench; the two-run form where
       the transistor loop needs more than 20 CPU minutes.
     - CPU time printed by the ``loop`` and ``model`` benches (``cpu_*_s``). The characterisation that both
       share replaced the loop bench's own band, gain and sampler runs. See `Loop`_.
   * - C1
     - A 32-decision restart rule in tracking restarts calibration forever on parts with ordinary CALPULSE
       mismatch, because injection makes the oscillator follow each DTC step.
     - blocks lock
     - The rule becomes a limit on DTC travel from the searched code (about 16 codes), with a logic-bench case
       of 3 ps CALPULSE mismatch.
     - ``logic`` bench, ``c1_*_mismatch_hold`` (3 ps of CALPULSE mismatch for 1 ms) holds lock at every
       corner without a restart; the longest same-sign run there is 2 decisions.
   * - C2
     - The transistor loop rows pass with the detector's path open or inverted, because injection alone
       removes the phase step.
     - hides a broken loop
     - A transistor run with injection off, about 20 reference cycles from a 50 ps error, whose difference
       from the model enters step_error_pct.
     - ``loop`` bench at typical runs the injection-off run beside the settling run and compares both with the
       model: step_error_pct 94.09 (settling) and 20.31 (injection off) at typical, 134.83 at fast. The row
       misses, because the transistor loop's presets put the pulse on the other tank crossing (listed, with the
       note on the model against the transistor loop's step response).
   * - C3
     - A band that is still settling can count 129 or 127 and send the band search the wrong way.
     - blocks lock for some start phases
     - Wait five loop time constants before each count window, place the gate edge half a reference period
       from the locked DIV edge, sweep the start phase in the logic bench.
     - ``logic`` bench, ``c3_*`` (eight start phases over a reference period) at every corner. The window is
       sampled on DIV's falling edge, and every band window waits 56 CLKH cycles.
   * - C4
     - The reference buffer's replica bias cannot follow supply ripple at 1 to 20 MHz, and a static
       sensitivity fit hides it.
     - misses supply_jitter
     - First stage fed from an RC-filtered branch of VREG; the reference path's sensitivity fitted from
       transient ripple at 1, 3, 10 and 20 MHz.
     - ``model`` bench: the reference buffer and DTC are fitted from one run with tones at 1, 3, 10 and
       20 MHz on VREG; the reference buffer turns over between 3 and 10 MHz. supply_jitter misses
       (``signoff/pending``).
   * - C5
     - Recalibration never repeats the band search, so drift or a new reference frequency ends in cal_fail.
     - needs a reset to recover
     - When a repeated trim search ends at an end code, or the count is not 128 after it, restart from the
       band search; raise cal_fail only if that also fails.
     - ``logic`` bench, ``c5_*_new_band`` (98 to 102.5 MHz in tracking) passes at typical and fast and misses
       at slow for R2's reason; ``cal_fail_*`` (a 125 MHz reference) ends in cal_fail at every corner.
   * - C6
     - The lock flag stays high when the reference stops, because lock and lol live in the stopped CLKH
       domain.
     - wrong status to the user
     - The watchdog clears lock and inj_en and sets lol asynchronously, with release synchronised to CLKH.
     - ``logic`` bench, ``c6_*_reference_stop`` at every corner; ``tests/rtl/tb_mimvane_logic.sv``.
   * - T1
     - The tank buffer, divider and selection stopped near 3.08 GHz at ss, 125 C and VREG 1.45 V (speed bench
       -12.1 %, -9.8 % cold), so SELPULSE never fired in the loop at slow.
     - blocks the loop at slow
     - Tank buffer mirror current raised (reference resistor l = 10 to 4), so ck swings rail to rail from the
       weakest band at ss; selection retimed with each flip-flop output driving one gate. Seven further
       attempts on the selection and divider are recorded in the note on the clock path at the slow corner.
     - ``speed`` bench: typical and fast met; slow still misses on 1.45 V (-7.6 % at -40 C, 0.0 % at 125 C),
       listed in ``signoff/pending``.
   * - T2
     - The output buffer did not toggle at 3.2 GHz at slow.
     - forwarded clock dead at slow
     - Seven-stage chain on lvt nfets with every second stage AC-coupled and self-biased at its trip point.
     - ``output`` bench, rows output_duty and output_swing at every corner. At ss, -40 C, 1.71 V it fails both rows
       (listed in ``signoff/pending``, crossings). Lower bias resistors and stronger nfets let it recover from the
       cycle an injection disturbs: ``benches/outbuf_injection.sp`` keeps every ck edge with the injector firing from
       -80 to +80 ps of the crossing at typical and fast, and from -30.7 to +80 ps at slow; at slow a pulse 78 ps
       early still costs 3 of 32 (listed).
   * - T3
     - CALPULSE's replica differed from the real chain by 20.5 ps at slow.
     - misses timing_error
     - Replica rebuilt from a mirror-paced stage, split-gate stages, copies of the tank buffer's stages and the
       selection's NAND and inverter, with the sampler's load. Part of the mirror-paced stage's current comes
       from a high-threshold pfet, which slows it when cold, as the real chain is slow at fast.
     - ``timing`` bench (``replica_ps``), see `Timing`_. Within 1.5 ps of the real chain at mid-band at every
       corner; the band ends at slow (the real chain itself moves 8 ps across the band) and both crossings
       are still open (listed).
   * - T4
     - The DTC's step reached 11.4 ps at ss, -40 C and its range fell to 125 ps at ff, 125 C, 1.71 V.
     - misses dtc_step, dtc_range
     - Ramp current made in the DTC from a copy of its own trip device across a resistor, so current and trip
       swing move together; MOS bank units.
     - ``dtc`` bench at the three corners; both crossings in ``doc/crossings.md``. Planted fault
       ``dtc_bank_msb`` fails dtc_step.
   * - T5
     - The IP had no top-level netlist.
     - no deliverable top level
     - ``circuits/mimvane.spice`` with the port table's ports and block groups (sampling, clock, calibration)
       that the benches instantiate; never listed as a cell.
     - ``loop``, ``output``, ``timing`` and ``spur`` benches include it.
   * - T6
     - The typical loop run took 2087 to 2307 CPU s.
     - costs CI time
     - Injector segments as single devices with ``m``; presets from small decks; CPU printed for every run.
     - ``loop`` bench ``cpu_*_s`` figures, recorded in the README for every corner; no settling run needs
       30 CPU minutes, so the two-run form is not built (listed).
   * - T7
     - The loop removed 21 % of its error per cycle while one pulse removes 0.35.
     - model would disagree
     - Explained from the waveforms: at 60 to 75 ps of error the pulse lands near the peak of the tank swing
       and mostly removes amplitude, and the first cycles are the type-I path.
     - Note on the loop's injection rate; the note on the model against the transistor loop's step response
       shows the single-k law holding up to 65 ps after a crossing, with up to 40 % more move ahead of it.
   * - T8
     - The speed bench assumed a 3.50 GHz top and 0.4 V a side.
     - hides the slow corner
     - The bench runs the oscillator at its own corner and point for the top frequency and the smallest swing.
     - ``speed`` bench (``f_osc_max_ghz``, the swing check in ``meas/speed.py``).
   * - T9
     - Kvco at VCM + 0.32 V fell to 0.60 of its mid value at slow; sampler tau 50 to 53 ps at slow.
     - slower lock at slow
     - Sampler switches now reach 30.5 ps at slow, behind a matched 149 ps network from REF_S (T11).
     - ``benches/rspd.sp`` (development). Kvco is unchanged. The ``model`` bench fits it at VCM and at both ends
       of the hold range, with a quadratic term, and gives lock_time 18.29 us at slow.
   * - T10
     - The loop bench's presets tried three bands and extrapolated VCTRL to 3.10 V at slow.
     - loop bench fails at slow and fast
     - Every band searched, a control voltage outside VCM +/- 0.32 V refused, CALPULSE read at two codes, the
       trim chosen for a DTC code near mid-range, and the free-running runs clamp the filter's input so that
       VCTRL keeps its ripple. The loop starts with the filters' inputs held for four reference cycles.
     - ``loop`` bench at every corner; ``tests/test_presets.py``; presets at 97.5 and 102.5 MHz in the note on
       the loop presets away from typical.
   * - T11
     - The two samplers kicked each other through REF_S, so the held difference had the wrong sign near d = 0.
     - calibration settles tens of ps away
     - Each sampler behind its own 124 ohm and 0.5 pF from REF_S.
     - ``timing`` bench sweep (``pair_monotonic``) at every corner and sample; ``benches/sampler_pair.sp``.
   * - T12
     - The reference buffer's input stage set 1.5 ps rms per edge against 0.3 ps.
     - misses jitter
     - None found yet; three attempts are recorded in the note on the reference buffer's edge noise.
     - ``benches/refbuf.sp`` prints the jitter per edge (1.84 ps at typical). Open (listed).
   * - T13
     - At ss, -40 C the comparator's level shift saturated at VCM + 0.32 V (gain 0.086 against 0.66).
     - offset and noise up to eleven times
     - Level shift by a resistor divider to VREG, lvt latch pair, an NMOS-input half in the OTA.
     - ``benches/comparator.sp``: the divider's gain ratio is 0.998 to 1.001 at every corner and at ss,
       -40 C on the present comparator (linear high_po divider). ``benches/ota.sp`` with the OTA: 0.917 to 1.031
       at typical; the OTA path at ss, -40 C was last run on an earlier latch pair (0.86 to 0.99).
   * - T14
     - VCTRL carried 43 mV at 6.44 GHz and the calibration buffered VCTRL itself.
     - offset that chopping cannot remove
     - The calibration takes the share nodes ahead of the filter resistors; control voltages are printed as
       means over a reference cycle.
     - ``loop`` bench (``vct_pll_ripple_mv`` 0.2 to 0.5 mV); ``osc`` bench prints the ripple's frequency shift.
       The wells themselves are unchanged.
   * - T15
     - ``make loop`` failed on a fresh clone for want of the d_cosim image.
     - main command fails
     - ``make loop`` builds the image first, and the loop bench checks its inputs before the first run.
     - ``make loop``; ``.ci/run`` on a clean clone.
   * - D1
     - The trim search decided with an untrimmed comparator.
     - slow lock
     - Offset trim first with the swap tied, kept through restarts.
     - ``timing`` bench runs the trim search first with the swap tied; ``logic`` bench ``d1_*`` (three sigma
       of offset, both signs) at every corner; the ``model`` bench's lock_time runs carry +/-3 sigma.
   * - D2
     - A 4-bit trim leaves a dead zone in which chopped decisions cancel.
     - misses timing_error
     - Flip point found in each swap phase and their mean taken.
     - ``logic`` bench ``r4_*``; ``timing`` bench (``offset_ps``, ``dead_zone_ps``) at every corner and sample, every sample inside the
       trim range; ``benches/comparator.sp`` gives a mean step of 3.06 to 3.33 mV over the corners. The step
       is held up by the OTAs' offset (listed).
   * - D3
     - A model fitted to one pulse removes 40 % per cycle where the transistors remove 21 %.
     - misses model_agreement
     - Injection fitted over consecutive pulses on a running oscillator.
     - ``model`` and ``loop`` benches: k is fitted from four successive pulses 55 to 20 ps off the crossing
       (0.363, 0.377 and 0.388 at typical, slow and fast). The single-k law holds up to 65 ps after a crossing,
       and a pulse ahead of a crossing moves it up to 40 % more (note on the model against the transistor loop's
       step response); step_error_pct misses (see C2).
   * - D4
     - At 21 % per cycle every corner would pass 30 CPU minutes with an injection-off run beside it.
     - step_error_pct without a trajectory
     - The two runs go side by side; the injection-off run is ten cycles at typical.
     - ``loop`` bench at typical writes both trajectories.
   * - D5
     - A +/-16 accumulator walks the DTC at 100 to 200 kHz in tracking.
     - jitter
     - Tracking threshold +/-4096 decisions.
     - ``rtl/dtc_tracker.sv`` and ``tests/rtl/tb_dtc_tracker.sv``. The rate is too slow for the 1 MHz/ms drift
       case (see R5).
   * - V1
     - The typical settling run held the tank crossing of the other sign, and the lock figure only measured
       stationarity, so the bench passed on a false lock.
     - blocks the loop
     - The loop bench saves the switch gate, prints injection_offset_ps, kick_ps and timing_offset_ps, and fails
       when the pulses hold a crossing of the other sign or the first pulse after the release lands outside a
       quarter tank period of the selected crossing.
     - ``loop`` bench at every corner; ``tests/test_loop_bench.py`` (synthetic traces with the pulse on the other
       crossing, near it, and a first pulse outside the capture range, all of which must fail).
   * - V2
     - CALPULSE fell 59 ps later in the assembled loop than in the timing bench, and the presets took it while
       REFCLK was still settling.
     - misses timing_error, false lock
     - DC-coupled replica; the DTC code searched in the settling run's hold with the filters at the lock point and
       REFCLK settled, from each sampler's kept level 0.5 ns after its edge, past the switch's pedestal; the timing
       bench driven as the loop drives its chains.
     - ``loop`` bench (``search_code``, ``refclk_last_move_ps``, a failure when REFCLK still moves 1 ps a cycle);
       ``injector`` development bench; ``tests/test_presets.py`` (kept level after a pedestal). The timing bench's
       three-period drive: next release.
   * - V3
     - The replica had 14 ps of mismatch at one sigma.
     - misses timing_mismatch
     - Replica devices of 16 times the area, a larger tank-buffer output stage, a sampler pair within 1.5 ps.
     - Next release. The half-rate replica spreads by about 22 ps at one sigma (``timing`` bench, 12 samples,
       listed).
   * - V4
     - The speed bench loaded ck, ckb and SELPULSE far more lightly than the top level.
     - blocks the loop at slow
     - The speed bench instances the top level's loads: the output buffer with its pad, the divider's clock
       inputs, a sampler on SELPULSE and ph, and the wire estimates.
     - ``speed`` bench, every point.
   * - V5
     - The TSPC selection window and first divider stage failed near 3.1 to 3.45 GHz at ss, -40 C.
     - blocks the loop at slow
     - Current-mode divide-by-2 on ck and ckb with conversion to HALF, selection at half rate, sampling edge on
       HALF's fall.
     - ``speed`` bench: speed_margin met at all twelve points (the sweep ends at 1.10 of the oscillator's top,
       so the figures are floors).
   * - V6
     - The spur bench counted the injection against an infinitely stiff loop.
     - spur figure wrong by 17 dB
     - Kick from the equilibrium of injection and type-I path, with the largest Kvco over the hold range and the
       sine's slope at 1.2 Vpp.
     - ``spur`` bench at every corner; ``tests/test_spur.py``. The loop bench prints the kick it measures.
   * - V7
     - The offset search leaves a one-sided residual of up to one trim step, in which tracking freezes.
     - misses timing_error
     - 3-bit fine trim.
     - Next release.
   * - V8
     - The comparator evaluates on the clock edge on which the logic reads it.
     - cal_fail with a late logic clock
     - Evaluation on CLKH's fall, decision read on the next rise.
     - Next release.
   * - V9
     - The timing bench left out three terms, and SELPULSE peaked at 1.17 to 1.27 V at slow.
     - misses timing_error
     - The terms added with their signs; a selection output that settles within a quarter tank period.
     - SELPULSE: ``speed`` bench (``selpulse_settle_pct``, ``selpulse_peak_v``). The timing bench's terms: next
       release.
   * - V10
     - The DTC and injector carry most of the supply-induced jitter.
     - misses supply_jitter
     - Delays insensitive to VREG, pushing refitted from transient ripple.
     - Next release (``model`` bench, supply_jitter listed).
   * - V11
     - The model starts in a different basin from the transistors.
     - misses model_agreement
     - Selection delay and replica offset fitted from the running loop; a comparison of runs on different
       crossings is a miss.
     - Next release. The loop bench already fails before the comparison when the transistors hold the other
       crossing; with the kept sampler levels the transistor loop settles on the selected crossing at every corner,
       and the model's step error is 52 to 64 % (``loop`` bench, listed).
   * - V12
     - The measured block currents add up to the whole power budget.
     - misses power
     - Output buffer without static current at 1.5 mA; clock path within 1.5 mA.
     - Clock path: 1.467 mA at typical (development deck). Output buffer: a chain without static current reached
       1.87 mA but lost CLK_OUT edges under injection at slow, so the self-biased buffer (2.42 mA, ``output``
       bench's current_ma) stays (listed, note on the plain output chain).
   * - V13
     - Nothing presets VCTRL to VCM at start.
     - lock time
     - VCTRL preset switch held through the offset trim.
     - Next release.
   * - V14
     - CI took 244 CPU minutes.
     - CI over two hours on two cores
     - Cuts that keep every check.
     - ``osc`` bench 95 to 123 CPU s a corner (419 to 494 before); loop presets from short runs and the DTC
       search inside the hold; CI's CPU time in the README (184 CPU minutes, clean-clone run of 38ab601).
   * - W1
     - Splitting CALPULSE after the enable would stop it whenever injection is off.
     - cal_fail on every part
     - Split after the shared input stage; the enable gates the pulse in a later stage.
     - ``injector`` development bench: CALPULSE within 0.04 ps with injection on and off, and the switch gate
       stays above 1.42 V with injection off, at every corner.
   * - W2
     - The timing budget did not add up.
     - misses timing_mismatch
     - Budget restated at 2.6 sigma with 0.625 of a step.
     - Next release.
   * - W3
     - With injection on the samplers see only a small share of the injection's offset.
     - tracking null moves
     - Tracking decides in injection-off windows.
     - Next release.
   * - W4
     - The loop bench's offset with injection on is the residual, not the offset, and the spur's K is largest
       at the top of the hold range.
     - wrong comparison
     - D derived from the residual, the kick and K; the spur bench takes the largest gain.
     - ``loop`` bench (``timing_offset_ps``); ``spur`` bench; ``tests/test_injection.py``.
   * - W5
     - Three-period drives and REFCLK settling everywhere would add an hour of CPU.
     - CI time
     - The three-period drive once per corner; the DTC preset taken inside the settling run's hold.
     - ``loop`` bench (the search inside the hold). The timing bench's drive: next release.

Results behind the table
------------------------

Unless it says otherwise, every figure below comes from the ``make check`` run on a clean clone recorded in the
README, on the schematics.

Oscillator
~~~~~~~~~~

``osc`` bench at typical, slow and fast, with the tank loaded by the real tank buffer and the injector: f_low
2.919, 2.761 and 3.093 GHz, f_high 3.486, 3.318 and 3.662 GHz, smallest overlap 17.5, 8.7 and 22.1 MHz, Kvco at
vcm 97.5, 77.9 and 96.4 MHz/V (R9). The gain ratio over the hold range falls to 0.60 at slow and 0.67 at fast
(T9). The tank's common-mode ripple on VCTRL (49, 27 and 87 mV) shifts the frequency by 4.5, 2.0 and 3.9 MHz
against a still VCTRL (T14).

DTC
~~~

``dtc`` bench at typical, slow and fast, with the bias block in the bench: range 298.5, 356.8 and 244.0 ps,
largest step 5.47, 6.41 and 5.26 ps (R7, T4). Both crossings are in ``doc/crossings.md``.

Speed
~~~~~

``speed`` bench, worst over -40 and 125 C and vreg 1.45 and 1.55 V: 10.9 % at typical, 12.8 % at fast,
-7.6 % at slow (ss, -40 C, 1.45 V; 0.0 % at 125 C, 1.45 V). R6's case still breaks the design at the slow
corner (T1), and the row stands in ``signoff/pending``.

Sampler tracking
~~~~~~~~~~~~~~~~

``benches/rspd.sp`` (a development bench, not in CI), step-response lag of the switch alone at vcm - 0.32 V,
vcm and vcm + 0.32 V: 15.9 to 18.0 ps at typical, 28.6 to 32.7 ps at slow, 16.0 to 18.5 ps at ss, -40 C, behind
a network lag common to both samplers of 111 ps at typical and 149 ps at slow (T9, T11).

Timing
~~~~~~

``timing`` bench at typical, slow and fast, nominal: replica_ps +2.4 / -1.1, +4.0 / -4.3 and +1.7 / +1.1 ps at 3.12 / 3.28 GHz, error_ps 5.57,
8.17 and 4.34 ps, trim codes 8, 8 and 7; twelve mismatch samples at typical 5.3 to 29.2 ps, every one inside
the trim range (T3, D1, D2).

Loop
~~~~

``loop`` bench at every corner: see the README for lock_error_ps and the CPU time of each run (R11, T6, T10).
