# Loop bench

The loop bench simulates the whole IP on transistors, with the DTC tracker's RTL in Icarus through d_cosim, and judges the lock figure. The circuit is circuits/mimvane.spice, the IP's top level with every block and the estimated wire loads between them. benches/loop.sp is a plain ngspice deck that instantiates `mimvane` once, drives its codes and enables through 1 kohm from {vdd} as register outputs would, and places the tracker between `clkh`, `cmp`, `sw` and the DTC code. benches/loop.py finds the preset codes with short runs of smaller decks, writes them to loop_presets.spice in the run folder, runs the deck from that folder and measures.

## Running

```
make loop CORNER=typical
```

The target first builds the d_cosim image (scripts/cosim.sh), then runs `signoff sim signoff/mimvane.toml loop --corner typical --out build/loop/typical` and redraws doc/plots/lock_transient.png from the run's phase_error.csv. The script checks the corner's header, the cells' netlist, the top level, the deck, the d_cosim card and the image it names before its first simulation, and stops at once with a message naming what is missing. A missing image must be caught there, because ngspice waits forever for a co-simulator that never started (see "ngspice hangs when the d_cosim image is missing").

## Presets

The bench first runs the block characterisation that the model bench also runs (see "Block characterisation for
the model and the loop presets"). From its bands, gain, trim step, sampler sine and CALPULSE it chooses a band and
trim, and then runs the assembled loop free-running to pin the frequency. Every run prints its CPU time as
`cpu_NAME_s`.

| Run | Deck | What it gives |
|---|---|---|
| characterisation | the short block runs of the model bench | bands, Kvco, trim step, sampler, first CALPULSE estimate, the clock path's delay |
| prerun0 to prerun3 | the IP without its calibration path, the filter's input clamped, injection off, four reference cycles | free-running frequency, corrected until within 2 MHz; the sampler's held level and CALPULSE in the assembled loop |

The trim search keeps to the band nearest the characterised one and takes the trim whose control voltage lies within
VCM +/- 0.32 V and whose DTC code is nearest 32, at least 8 codes from either end. Other bands take their gain and
trim step from the characterised band scaled by (f / f_band)^3. A control voltage outside the window stops the bench
with a message that gives the voltage and the window.

The characterised sampler sine sits tens of mV off in the assembled loop, so every prerun after the first places its
reference so that its last sampling edge falls near the predicted lock edge, and corrects the sine's level from the
level it reads there 0.5 ns after the edge, once the switch's pedestal has settled (`sampler_level_shift_mv`); the trim and code are only accepted from such a run. Each prerun
also reads CALPULSE at its preset code (`calpulse_code0_ps`), and starts the reference buffer's filtered supply and trip
replica where the run before ended, because they settle over about 2.5 reference cycles (note on REFCLK's settling).

## Settling run

The reference crosses at zero from time zero, and the tank is started late by the amount that sets its phase. For eight reference cycles the filters' inputs are held at
the preset VCTRL and injection and the tracker are held off. At the end of the hold, 3 ns before a reference crossing,
the deck stops and searches the DTC code as the product's calibration would, in the running loop with injection off:
with share_pll at the lock point's VCTRL, CALPULSE meets the locked sampling edge where the calibration sampler keeps
that same level 0.5 ns after its edge, so the code is the preset code moved by the difference of kept levels over the sine's slope and the
DTC step. The same reading of the sampling edge gives the lock edge (`lock_edge_ps`), where the PLL sampler would hold
VCTRL. The deck then loads the searched code into the tracker's preset (a 0.2 ns reset pulse) and moves the reference
so that the first sampling edge after the release comes 50 ps late, and runs on. The bench reads the same levels again
from the waveforms and fails when its code or lock offset disagrees with the deck's, or when REFCLK's edge still drifts
by 1 ps or more a cycle over the hold's last six cycles.

The run is 25 reference cycles after the hold, at a 6 ps maximum step, about 50 steps per oscillator cycle, on the
default sparse solver (see "KLU stops the loop's free-running run at slow"). At the typical corner a second ngspice
process runs the same step with the injector off for 10 reference cycles in injection_off/, with the same hold, side by
side with the settling run when the bench may use two cores or more (as `nproc` counts them), and after it otherwise.

The bench then finds the injector's switch-gate pulses after the release, the tank's differential crossings and, for
each sampling edge, the falling crossing that SELPULSE marks (the sampling edge less the characterised path delay). It
fails when the last ten pulses mostly hold a crossing of the other sign, when a pulse lies more than half a tank
period from every crossing SELPULSE marks, or when the first pulse after the release finds the selected crossing more
than a quarter tank period away. A lock figure stands only when none of these fails. `tests/test_loop_bench.py` holds
synthetic traces in which the pulse sits on the other crossing, or lands outside the capture range, and each must fail.

| Figure | Meaning |
|---|---|
| settling_cycles | length of the settling run |
| lock_error_ps | peak-to-peak drift of the sampling edge against the reference over the last 10 cycles |
| clk_out_ratio | CLK_OUT frequency over the last 10 cycles as a multiple of the reference; the bench fails unless it is 32 within 0.01 |
| search_code, search_to_lock_ps, search_jump_ps | the DTC code searched in the hold, the sampling edge's distance to its lock point there, and the reference's move |
| refclk_drift_ps_per_cycle, refclk_spread_ps | REFCLK's trend and its spread about it over the hold's last six cycles |
| lock_edge_ps, start_error_ps, settled_edge_ps | the injection-off lock edge, and the sampling edge at the first cycle after the hold and at the last, from the reference's rising crossing |
| pulses_on_selected_sign | of the last ten pulses, those whose nearest crossing has the sign SELPULSE marks |
| first_pulse_offset_ps | the selected crossing minus the first pulse's centre, as the pulse found it |
| injection_offset_ps | the same for the last ten pulses, mean: the residual e that injection leaves |
| kick_ps | the equilibrium kick: the reference period less 32 tank periods, fitted over the span between two pulses after a guard of two periods, mean over the last eleven pulses |
| loop_gain_per_cycle | K = Kvco x S x Tref / fosc at the lock point, from the characterised gain and the sine's slope at the sampling edge |
| timing_offset_ps | D = e (beta + K - beta K) / K with beta = -kick / e |
| timing_offset_direct_ps | the injection's offset read directly: e less the settled edge's distance from the lock edge |
| vctrl_final, vct_pll_final, vct_cal_final | control voltages averaged over the last reference cycle |
| vctrl_ripple_mv, vct_pll_ripple_mv | peak-to-peak ripple at twice the tank frequency over 6 ns between sampling pulses |
| sw_toggles, dtc_final | tracker activity |
| cpu_settling_s, cpu_injection_off_s, cpu_s | CPU time of the two loop runs and of the whole bench |

timing_offset_ps multiplies the kick by 1/K - 1, 13 to 26 over the corners, so the last cycles' settling moves it by
tens of ps (notes on the equilibrium kick and on the sampler pedestal). timing_offset_direct_ps is the figure to
compare with the timing bench.

Both trajectories are written to the run folder as phase_error.csv and phase_error_injection_off.csv (cycle, time, error from the settled edge in ps).

## Model against the transistors

After the transistor runs the bench runs the model (model/run.py, step_response) from the same band, trim, DTC code
and VCTRL, and prints `step_error_pct`: the largest difference between the two sampling-edge trajectories, cycle by
cycle from the release, as a share of the 50 ps step. The model's first edge is placed on the transistors' last held
edge, taken against the reference as the deck moved it, injection is enabled after it as in the deck, and both runs
are read against the lock edge found in the hold, so a model that settles elsewhere counts against itself. The assembled loop runs some 10 MHz below the clock group's copy at
typical, so for this comparison all bands are moved by one capacitance until the model runs at 32 fref at the preset
VCTRL (`model_band_shift_mhz`). The supply terms are written as zero, because the step runs have no ripple.

Before this release the typical settling run held the tank crossing of the other sign (the false lock of R8, V1 in
the review), and the bench passed on it with lock_error_ps 1.14, because that figure only measures stationarity. The
presets had taken the DTC code from CALPULSE while REFCLK was still settling and the lock edge from a sampler fit
that the running loop holds tens of mV higher. With the search in the hold, the reference buffer started from its
settled levels and the checks on the switch gate, every pulse of the development runs at typical and fast held the
crossing SELPULSE marks (notes on the sampler level in the loop and on REFCLK's settling).
