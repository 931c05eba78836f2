# Mimvane

Mimvane is a 3.2 GHz forwarded-clock PLL for the transmit side of a die-to-die link on SKY130. It multiplies a
97.5 to 102.5 MHz sine reference by 32. The loop is a type-I reference-sampling PLL: a selected oscillator edge samples
the sine once per reference cycle, and the held voltage tunes an LC oscillator through a passive filter, so the
oscillator is the loop's only integrator. Once per reference cycle a short pulse, timed from the reference through a
6-bit DTC, shorts the tank and realigns its phase (injection). A background loop compares the sine sampled at the
injection's replica pulse with the sine sampled at the oscillator's edge and steps the DTC until the two agree.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the logic is synthesisable SystemVerilog.
`circuits/mimvane.spice` is the IP's top level. Its codes, enables and the comparator's decision are ports until
the logic sits beside the loop, and VREG is a port until the regulator is built. It also holds three block groups
(sampling, clock, calibration) that the benches instantiate when they need only part of the loop, so that they
simulate the same wiring. The divider's first stage is a current-mode divide-by-2 on the tank buffer's ck and ckb,
whose CMOS output HALF drives four TSPC stages and the clock selection. The selection passes one low phase of HALF per
reference cycle, so the sampling edge is HALF's fall and no gate after the tank buffer runs at the full rate. The
CALPULSE replica copies that path (tank buffer stages, the current-mode latch and its converter, the selection gate),
split from the pulse path ahead of the injection enable. This release runs the whole loop on transistors at the three
corners with the DTC tracker's RTL acting through ngspice's d_cosim, and its loop bench fails when the injection holds
any crossing other than the one SELPULSE marks. The control logic (`rtl/`) and a real-number model of the analog half
(`model/`) are built. The regulator, the duty-cycle monitor, the logic's flow, the layout and the datasheet are not
built yet; `signoff/pending` lists everything that is open.

```
 REF_IN ──┬──────────────────────────── ref_s (sine at vcm) ──────┬───────────────┐
 (50 ohm) │                                                       │               │
       refbuf ── refclk ─┬─ dtc ── injector ── tank short         rspd (cal)      rspd (pll)
                         │            └── calpulse ──────────────►│               │
                         │                                   share_cal        share_pll ── loop_filter ── vctrl
                         └─ csl: ph, clkh ──► logic (clkh)        │               │
                                                      ▲           └── swap ── ota ×2 ── comparator ──► logic
 CLK_OUT ◄── outbuf ◄── tank_buffer ◄── vco + coil ◄──┼──────────────────────────────── vctrl
                            │ ck, ckb                 │
                            ├── div32: CML ÷2 ── half ─┬─ TSPC ÷16 ── div
                            │                          └─ csl (half rate) ── selpulse ──► rspd (pll)
                            └─ logic: dtc[5:0] (tracker), band, trim, cmptrim (preset)
```

The calibration compares the two samplers' share nodes, ahead of the filter resistors, because VCTRL carries the
tank's common-mode ripple at twice its frequency through the varactor wells (about 94 mV at typical), which the
buffers would rectify. Each sampler reaches REF_S through its own 124 ohm and 0.5 pF, so that one sampler letting go
does not kick the other's held value.

## Getting started

Two commands do all of the set-up on a machine with the tools below:

```
make loop     # the closed loop on transistors at the typical corner: installs what it imports, builds the d_cosim image,
              # prints the loop's rows and redraws doc/plots/lock_transient.png, also when a row misses
make check    # unit tests, the RTL testbench, then signoff run on every configuration, then signoff/pending
```

`make sim BENCH=dtc CORNER=slow` runs one bench at one corner. `python3 benches/logic.py` runs the logic bench
outside signoff (a regular expression as its argument picks cases), and `make synth` synthesises the logic with Yosys
and prints its cell count. `make crossings` runs each block's shortest bench
at the crossing corners of `benches/crossings.toml` and writes `doc/crossings.md`; it is not part of CI.

The project needs `signoff`, the sign-off command installed on the chip machine, which runs the benches at the
specification's corners and holds each figure to its row. Only a run whose last line reads `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending`, `make check` ends with `SIGNOFF OPEN`. It also needs ngspice 45 with
XSPICE, Icarus Verilog, Verilator, Yosys and the SKY130 kit under `$PDK_ROOT`, all on that machine, and Python 3 with
numpy, matplotlib and pytest, which `.ci/run` installs. Every parallel count (`signoff run -j`, the loop bench's
injection-off run beside its settling run) is taken from the machine's core count.

## Results

Every figure below comes from the clean-clone run of `.ci/run` on f3224f3 (empty HOME, eight cores), which ended
SIGNOFF OPEN, unless its row says otherwise. The first table comes from the
schematic (no block is drawn yet). The second comes from the model fitted to the schematic at each corner, or from the
logic's RTL around that model, as its last column says. Nothing comes from an extracted layout. The last line of that
clean-clone run is the one that judges the release, and every row that fails there must be in `signoff/pending`.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest band, bottom of the hold range (GHz) | 3.12 or less | 2.917 | 2.761 | 3.091 | osc, default solver |
| Highest band, top of the hold range (GHz) | 3.28 or more | 3.483 | 3.316 | 3.658 | osc, default solver |
| Smallest overlap of adjacent bands (MHz) | 0 or more | 17.4 | 8.6 | 22.0 | osc, default solver |
| DTC range, code 0 to 63 (ps) | 220 or more | 298.4 | 356.8 | 244.1 | dtc |
| Largest DTC step (ps) | 8 or less | 5.56 | 6.33 | 5.11 | dtc |
| Divider and selection margin above the oscillator's top, worst of four points (%, a floor) | 5 or more | 7.07 | 8.04 | 8.36 | speed |
| Forwarded clock's duty-cycle error into 200 fF (%) | 3 or less | 0.70 | 0.40 | 0.96 | output |
| Forwarded clock's swing as a share of VREG into 200 fF (%) | 90 or more | 104.1 | 96.3 | 105.9 | output |
| Output buffer's supply current (mA) | 1.5 (plan) | 2.42 | 2.20 | 2.64 | output |
| Injection timing error after calibration (ps) | 8 or less | 4.37 | 32.17 (missed) | 7.38 | timing |
| The same, 12 mismatch samples at typical (ps) | 8 or less | 5.9 to 41.1, 9 of 12 missed | | | timing |
| Reference spur at an injection offset D of 8 ps, the timing row's limit (dBc) | -40 or less | -54.3 | -54.0 at 8 ps, which slow does not hold: at its timing error of 32.17 ps the spur bench's formula gives -42.0 (its kick of 0.611 ps scaled to 2.46 ps, not a run), which meets the row and misses the -45 dBc stretch row | -54.8 | spur |
| Closed loop on transistors, sampling-edge drift over the last ten reference cycles, on the selected crossing (ps) | 5 or less | 0.94 | 3.28 | 0.20 | loop |

| Row | Limit | typical | slow | fast | Bench and source |
|---|---|---|---|---|---|
| Reset to lock, worst of 97.5, 100 and 102.5 MHz, 0.8 and 1.2 Vpp, +/-3 sigma of offset (us) | 20 or less | 18.29 | 18.64 | 18.29 | model: logic RTL around the model |
| Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | 1.5 or less at slow | 0.949 | 1.069 | 0.962 | model: estimate from simulated sensitivities and device noise |
| Supply-induced jitter, 30 mV at 1 to 20 MHz on the pin, 26 dB assumed for the regulator (ps pp) | 3 or less | 4.66 (missed) | 5.37 (missed) | 3.75 (missed) | model |
| Model against the transistors on a 50 ps step (% of the step) | 20 or less | 51.6 (missed) | 61.7 (missed) | 64.4 (missed) | loop: model and schematic |
| Failed cases of the logic bench (of 198) | 0 | 4 (missed) | | | logic: RTL around the model, parameter sets of this release |
| Unknown outputs after reset | 0 | 0 | | | logic: RTL |

The loop bench now finds its DTC code as the product's calibration would. Free-running runs of the IP with the
filter's input clamped pin the band, trim and VCTRL, and read the sampler's level and CALPULSE in the assembled
loop, because the characterised sampler sine sits 5 to 50 mV off there. Every sampler level is the one the capacitor
keeps 0.5 ns after its edge, past the 20 to 47 mV that its switch takes when it opens, because that is the level the
shares and the comparator see (note on the sampler pedestal). The settling run holds the filters at the
preset for eight reference cycles with injection off, with the reference buffer's slow nodes started at the levels the
first prerun says they settle to, and then stops: with share_pll at the lock point's VCTRL, CALPULSE meets the locked
sampling edge where the calibration sampler keeps that same level, so the deck takes that code, loads it into the
tracker, moves the reference so that the first sampling edge after the release comes 50 ps late, and runs 25 more
cycles with injection on. The bench fails when REFCLK still drifts by 1 ps a cycle at the search, when the injection
pulses hold a tank crossing of the other sign, when a pulse lies more than half a tank period from every crossing
SELPULSE marks, or when the first pulse after the release lands outside a quarter tank period of the selected
crossing; a lock figure stands only when none of these fails. The note on the loop bench gives every figure it prints.

| Loop bench figure | typical | slow | fast |
|---|---|---|---|
| Searched DTC code | 31 | 54 | 37 |
| REFCLK's drift over the hold's last six cycles (ps per cycle) | -0.38 | -0.41 | -0.26 |
| Sampling edge's start against the lock edge (ps) | 36.9 | 49.8 | 33.3 |
| Settled edge against the lock edge (ps) | -0.03 | -6.9 | -14.0 |
| Pulses on the crossing SELPULSE marks, of the last ten | 10 | 10 | 10 |
| First pulse after the release, selected crossing minus centre (ps) | 35.4 | 54.9 | 42.2 |
| injection_offset_ps, residual e (ps) | -4.34 | 3.72 | -13.63 |
| kick_ps (ps) | 1.31 | -1.49 | 4.30 |
| timing_offset_ps, the formula (ps) | -22.0 | 42.1 | -73.5 |
| timing_offset_direct_ps (ps) | -4.31 | 10.58 | 0.38 |
| CLK_OUT as a multiple of the reference | 31.9996 | 31.9992 | 32.0018 |
| CPU of the whole bench, of its settling run (s) | 1406, 691 | 983, 609 | 1222, 853 |

kick_ps is the equilibrium kick: the reference period less 32 tank periods, fitted over the quiet span between two
pulses, which is what each pulse must take back in lock (note on the equilibrium kick). timing_offset_ps, the plan's
formula D = e (beta + K - beta K) / K, multiplies that kick by 1/K - 1, 13 to 26 here, so a kick of a ps or two left
by the last cycles' settling moves it by tens of ps. timing_offset_direct_ps reads the same offset directly, as the
residual less the settled edge's distance from the injection-off lock edge, and is the figure that shows where the
search puts the pulse. The spur bench's kick comes from the same equilibrium with D = 8 ps, the bench's own largest
Kvco over the hold range and the sine's slope at 1.2 Vpp:

| Kick per pulse | typical | slow | fast |
|---|---|---|---|
| Spur bench, equilibrium kick at D = 8 ps (ps) | 0.589 | 0.611 | 0.554 |
| Loop bench, kick_ps at its own offset (ps) | 1.31 at e = -4.3 ps | -1.49 at e = 3.7 ps | 4.30 at e = -13.6 ps |

The output buffer is still the self-biased chain of the last release, at 2.42 mA against the plan's 1.5 mA without
static current. A tapered chain without static current met output_duty and output_swing at every corner at 1.87 mA,
but lost CLK_OUT edges under injection at slow, also near the lock point (note on the plain output chain); that case
stands in `signoff/pending` (budget-currents). The tank buffer, divider and selection draw 1.467 mA at typical at
3.2 GHz (development deck on the top level's loads), within their 1.5 mA. The CALPULSE replica of the half-rate path
matches the real path within 5 ps at typical and fast and is 21 to 28 ps long at slow, and its delay spreads by about
22 ps at one sigma over the twelve mismatch samples (note on the half-rate calibration pulse); the injector bench
shows CALPULSE within 0.04 ps with injection on and off, and no pulse on the switch gate with injection off. The
speed bench loads ck, ckb, HALF and SELPULSE as the top level does and sweeps to 1.10 times the oscillator's top at
each point, so its margins are floors: the path worked to the end of every sweep.

lock_time regressed at slow with the half-rate path, where four of its twelve conditions ended in cal_fail, and is met
again. The sampling edge came later, so at the search's DTC code the lock sat higher up the sine, and one trim step
moved the DTC code by as much as the 48 codes the window holds. The reference buffer's sampler coupling is now 15 pF,
which keeps 22 % more of the sine at the samplers and lags it by 130 to 180 ps, the searches hold the DTC at code 16,
and a first DTC pass outside 8 to 55 steps the trim toward it, at most twice (note on the lock time at slow). The
stretch jitter row (1.0 ps) is missed at slow. The duty-cycle monitor, regulator rejection, power and the logic's flow
have no bench yet and stand in `signoff/pending` with their reasons.

## Logic and model

The logic brings the loop from reset to lock in fixed steps on CLKH: a start wait, the comparator's offset trim with
the swap tied, a band search on 1.28 us windows of DIV counts, a trim search, a dithered DTC search in each swap phase
and lock, and then tracks the injection at one DTC code per 4096 un-chopped decisions. It drops injection and
recalibrates on loss of lock, a code write, a missing reference, 16 codes of DTC travel, 8 codes from either end, or
256 decisions of one sign. Every step has a fixed length in CLKH cycles, and a first DTC pass outside codes 8 to 55
steps the trim and repeats that pass, at most twice, so the lock time is 17.40 to 18.64 us over the lock-time
conditions at the three corners. `doc/logic.md` has the states, the restart rules and the register map.

The model (`doc/model.md`) is the analog half in real-number SystemVerilog, one block a file. The model bench and the
loop bench are one script (`benches/loop.py`, with `--model` for the model bench). It characterises the blocks at
its corner in about 110 to 195 CPU s, writes the parameter file, runs the logic around the model for the lock time,
adds the supply sensitivities fitted from ripple on VREG (`model/supply.py`) for the supply-induced jitter, and
estimates random jitter with `model/budget.py` (`doc/plots/phase_noise.png`, an estimate). The parameter sets that the
logic bench uses, `tests/cases/model_parameters_*.txt`, are the files that the model bench
(`python3 benches/loop.py --model`) wrote at each corner with this release's circuits.

The logic bench misses 4 of its 198 cases. The 1 MHz/ms drift case does not re-centre in time at typical and
reaches 9.33 ps first at slow, because one code per 4096 decisions follows 52 ps/ms against the 59 ps/ms that the
drift moves the lock point. At slow and 0.8 Vpp, 102.0 MHz ends in cal_fail with either offset: a trim trial that
needs VCTRL near the sampled sine's top slips and reads as a late injection (note on logic bench cases the searches
cannot reach).

The three planted faults ran on their copies in the same CI run: the DTC bank's MSB switch on the smallest
capacitor (`faults/dtc_bank_msb.patch`, row dtc_step), the loop filter's capacitor in nF (`faults/filter_units.patch`,
row lock_time, which the model then never reaches) and the band search's inverted direction
(`faults/band_direction.patch`, row logic_bench). In the clean-clone run the DTC and filter faults were caught; the
band fault could not be judged, because logic_bench already misses on the clean project, and it stands in
`signoff/pending`. The crossings of `make crossings` (slow and cold, fast and hot at 1.71 V, and the passives at the
opposite extreme of the transistors) in `doc/crossings.md` were made before this release's clock path, replica and
output-buffer metering, and only the output bench at slow_cold was run again. The shipped output buffer fails
output_duty and output_swing at ss, -40 °C, 1.71 V (slow_cold, VREG 1.45 V): the output bench there gave a duty-cycle
error of 11.0 % and a swing of 39.9 % of VREG in band 12 at 3.181 GHz (`signoff sim benches/crossings.toml output
--corner slow_cold` on 919a684, schematic). It stands in `signoff/pending` (crossings).

### CI time

| Figure | Value |
|---|---|
| Wall time of `.ci/run` on a clean clone of 38ab601, 8 cores | 44 min 53 s |
| Total CPU time (user time of `time .ci/run`) | 184 CPU minutes |
| Loop bench, whole bench at typical, slow, fast | 2012, 1355 and 1709 CPU s |
| Longest single ngspice run, the loop's settling run at fast | 1294 CPU s |

The total is under the 190 CPU minutes aimed at and the 200 that let CI finish within its 120-minute limit on two
cores. The same circuits and benches took 153 CPU minutes in the clean-clone run of f3224f3 (loop bench 1406, 983 and
1222 CPU s, settling run at fast 853 CPU s): CPU seconds on this machine move by up to a factor of two with its load,
so a bench's figure from a quiet development run can be half of its figure in CI (note on the loop bench's run
time).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the top level `mimvane.spice` with its block groups |
| benches/ | ngspice decks and scripts of the signoff benches, the logic bench (`benches/logic/`), development benches, and the crossings configuration |
| meas/ | measurements that turn waveforms into figures, each with tests in tests/ |
| rtl/ | the control logic, the DTC tracker and its d_cosim wrapper |
| model/ | the real-number model, its characterisation, the supply sensitivities and the jitter budget |
| scripts/ | the d_cosim build, the RTL test and the crossings runner |
| faults/ | planted faults, each a patch that signoff applies to a copy of the project |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, design notes, the crossings record and plots |
