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

Every figure below is from a `make check` run of `.ci/run` on a clean clone of f57283d with an empty HOME on eight
cores, through `signoff run` at the row's corners. The first table comes from the schematic (no block is drawn
yet). The second comes from the model fitted to the schematic at each corner, or from the logic's RTL around that
model, as its last column says. Nothing comes from an extracted layout. The last line of that run was
`SIGNOFF OPEN`: every row that failed is in `signoff/pending`.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest band, bottom of the hold range (GHz) | 3.12 or less | 2.919 | 2.761 | 3.093 | osc |
| Highest band, top of the hold range (GHz) | 3.28 or more | 3.486 | 3.318 | 3.662 | osc |
| Smallest overlap of adjacent bands (MHz) | 0 or more | 17.5 | 8.7 | 22.1 | osc |
| DTC range, code 0 to 63 (ps) | 220 or more | 298.5 | 356.8 | 244.0 | dtc |
| Largest DTC step (ps) | 8 or less | 5.47 | 6.41 | 5.26 | dtc |
| Divider and selection margin above the oscillator's top, worst of -40 and 125 C at VREG 1.45 and 1.55 V (%) | 5 or more | 10.9 | -7.6 (missed) | 12.8 | speed |
| Forwarded clock's duty-cycle error into 200 fF (%) | 3 or less | 0.70 | 0.41 | 0.96 | output |
| Forwarded clock's swing as a share of VREG into 200 fF (%) | 90 or more | 103.8 | 95.7 | 105.9 | output |
| Injection timing error after calibration (ps) | 8 or less | 5.57 | 8.17 (missed) | 4.34 | timing |
| The same, 12 mismatch samples at typical (ps) | 8 or less | 5.3 to 29.2, 11 of 12 missed | | | timing |
| Reference spur (dBc) | -40 or less | -36.1 (missed) | -38.4 (missed) | -34.8 (missed) | spur |
| Closed loop on transistors, sampling-edge drift over the last ten reference cycles (ps) | 5 or less | 1.14 | lost lock (missed) | 1.91 | loop |

| Row | Limit | typical | slow | fast | Bench and source |
|---|---|---|---|---|---|
| Reset to lock, worst of 97.5, 100 and 102.5 MHz, 0.8 and 1.2 Vpp, +/-3 sigma of offset (us) | 20 or less | 18.29 | 18.29 | 18.29 | model: logic RTL around the model |
| Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | 1.5 or less at slow | 0.89 | 1.01 | 0.91 | model: estimate from simulated sensitivities and device noise |
| Supply-induced jitter, 30 mV at 1 to 20 MHz on the pin, 26 dB assumed for the regulator (ps pp) | 3 or less | 4.69 (missed) | 4.90 (missed) | 3.92 (missed) | model |
| Model against the transistors on a 50 ps step (% of the step) | 20 or less | 94.1 (missed) | no figure (loop lost lock) | 134.8 (missed) | loop: model and schematic |
| Failed cases of the logic bench (of 198) | 0 | 11 (missed) | | | logic: RTL around the model |
| Unknown outputs after reset | 0 | 0 | | | logic: RTL |

The stretch spur row (-45 dBc) is missed at every corner. The spur bench now takes the band nearest 3.2 GHz at each
corner and kicks on both sides of the crossing; the figures of the last release (-44.1, -30.4 and -41.7 dBc) came
from a fixed band and a trigger too short for the injector at slow. The stretch jitter row (1.0 ps) is missed at
slow by 0.007 ps. The duty-cycle monitor, regulator rejection, power and the logic's flow have no bench yet and stand
in `signoff/pending` with their reasons.

The loop bench finds its presets (band, trim, DTC code and VCTRL) from the characterisation it shares with the model
bench (five band copies from which every band follows, the gain and trim step near 32 fref, the sampler's held level
against its timing, the clock path's delays and injection over four successive pulses), then CALPULSE at two DTC
codes and free-running runs of the IP with the filter's input clamped, so that VCTRL keeps the ripple the varactor
wells put on it. The trim is chosen so that the DTC code lands near mid-range. The reference then runs from
time zero with the filters' inputs held at the preset for four reference cycles, so that the reference buffer and
the samplers start from their running state, and the phase is set so that the first sampling edge after the hold
comes 50 ps late. The settling run is 25 reference cycles with injection on and the DTC tracker's RTL in Icarus
through d_cosim; at typical the same start with injection off runs ten cycles beside it, and the model runs from
the same start for the comparison. The bench fails unless CLK_OUT runs at 32 times the reference. At slow the
clock selection's pulse peaks at only two thirds of VREG, the two ping-pong samplers answer it differently and the
loop leaves lock (`signoff/pending`, rows lock_corners and speed_margin). The presets were also run at 97.5 and
102.5 MHz at every corner and found codes inside their windows (note on the loop presets away from typical).
In the clean-clone run the typical loop preset band 8, trim 23, DTC code 29 and VCTRL 0.7605 V, started 62.3 ps
late and settled 49.7 ps from the preset lock edge (`doc/plots/lock_transient.png`); CLK_OUT ran at 32.0008 times the
reference. The injection-off run ended 18.4 ps before the settled edge. At fast the loop preset band 3, trim 16 and DTC code 47 and
locked with CLK_OUT at 32.0015 times the reference.

The typical settling run does not end where calibration would put the injection. Its pulse lands about 35 ps after
the reference's crossing and holds the tank crossing of the other polarity, half a tank period from the one SELPULSE
marks, and the type-I path pulls against it, so the sampling edge settles 49.7 ps from the preset lock edge (the
false lock of R8 in the design review). The bench takes the DTC code from CALPULSE during the hold, which falls 25 ps
later than once the loop runs, and the lock edge from a sampler fit that the running loop holds about 20 mV higher.
The model, fitted from the blocks, holds the selected crossing, so the two settle 40 ps apart and step_error_pct is
94 % at typical. At fast, where only the settling run is compared, it is 135 %; slow gives no figure, because its
transistor loop loses lock. The traces are in the note on the model against the transistor loop's step response, and the presets' fix is
listed in `signoff/pending`. The product's own calibration finds the code with the loop running.

## Logic and model

The logic brings the loop from reset to lock in fixed steps on CLKH: a start wait, the comparator's offset trim with
the swap tied, a band search on 1.28 us windows of DIV counts, a trim search, a dithered DTC search in each swap phase
and lock, and then tracks the injection at one DTC code per 4096 un-chopped decisions. It drops injection and
recalibrates on loss of lock, a code write, a missing reference, 16 codes of DTC travel, 8 codes from either end, or
256 decisions of one sign. Every step has a fixed length in CLKH cycles, so the lock time depends on the reference
frequency alone wherever calibration succeeds: 17.40 us at 102.5 MHz to 18.29 us at 97.5 MHz at every corner. `doc/logic.md` has the states, the restart rules and the register map.

The model (`doc/model.md`) is the analog half in real-number SystemVerilog, one block a file. The model bench and the
loop bench are one script (`benches/loop.py`, with `--model` for the model bench). It characterises the blocks at
its corner in about 110 to 195 CPU s, writes the parameter file, runs the logic around the model for the lock time,
adds the supply sensitivities fitted from ripple on VREG (`model/supply.py`) for the supply-induced jitter, and
estimates random jitter with `model/budget.py` (`doc/plots/phase_noise.png`, an estimate). The parameter sets that the
logic bench uses, `tests/cases/model_parameters_*.txt`, were written by `python3 benches/loop.py --model
--write-parameters FILE` at each corner.

The logic bench misses 11 of its 198 cases. The 1 MHz/ms drift case re-centres at every corner, but only after the
error has reached 9.0 to 10.9 ps, because one code per 4096 decisions follows 52 ps/ms against the 59 ps/ms that the
drift moves the lock point. At slow the sampled sine's mean sits about 0.16 V below VCM, so VCTRL cannot reach the
top of its planned range; six reference-sweep cases and the new-band case end in cal_fail there, and a band write
relocks just after 20 us.

The two planted faults of this release were run on their copies in the same CI run. The loop filter's capacitor in nF
(`faults/filter_units.patch`) fits a filter time constant of 12.4 us in place of 11.8 ns, and the model then never locks, so lock_time reads 100 us, the length of its runs (a lower bound), and fails. The band search's inverted direction (`faults/band_direction.patch`)
fails 195 of the logic bench's 198 cases, but the bench already misses 11 on the clean project, so signoff cannot
count it as a catch and lists it as pending.

The DTC bank fault (`faults/dtc_bank_msb.patch`, MSB switch on the smallest capacitor) failed dtc_step on its copy in
the same run, as it must. The crossings of `make crossings` (slow and cold, fast and hot at 1.71 V, and the passives
at the opposite extreme of the transistors) are recorded in `doc/crossings.md`, misses included.

### CI time

| Figure | Value |
|---|---|
| Wall time of `.ci/run` on a clean clone of f57283d, 8 cores | 52 min 58 s |
| Total CPU time (user time of `time .ci/run`) | 227 CPU minutes |
| The same, first clean-clone run of this release (17c6c59, which ended SIGNOFF FAIL on the filter fault) | 42 min 33 s, 191 CPU minutes |
| Loop bench, typical: whole bench, characterisation, settling run (4 + 25 cycles), injection-off run (4 + 10 cycles) | 2257, 228, 1139 and 605 CPU s |
| Loop bench, slow: characterisation and settling run, before it stopped | 217 and 990 CPU s |
| Loop bench, fast: whole bench, characterisation, settling run | 2076, 209 and 1531 CPU s |
| Model bench, typical, slow, fast (characterisation inside) | 359, 329 and 425 CPU s (198, 170 and 234) |
| Faults (DTC bank, filter units, band direction) | 281 s of wall time |

The total is over the 200 CPU minutes that let CI finish within its 120-minute limit on a machine with two cores,
and it stands in `signoff/pending` (key ci-cpu). The model bench and the filter fault, which reruns it at every
corner, added about 35 CPU minutes, and the same loop decks took about 30 % more CPU time in this run than in the
first run an hour earlier on the same machine (settling run at typical 1139 against 883 CPU s). No single ngspice run
took more than 26 CPU minutes (the fast settling run).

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
