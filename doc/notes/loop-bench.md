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
| characterisation | the short block runs of the model bench | bands, Kvco, trim step, sampler, first CALPULSE estimate |
| prerun_dtc | the IP without its calibration path, the filter's input clamped, injection off, DTC code 0 then 48, at the chosen band and trim | free-running frequency, CALPULSE against the DTC code in the assembled loop |
| prerun1 to prerun3 | the same at the codes chosen again | free-running frequency, corrected until within 2 MHz |

The trim search keeps to the band nearest the characterised one and takes the trim whose control voltage lies within
VCM +/- 0.32 V and whose DTC code is nearest 32, at least 8 codes from either end. Other bands take their gain and
trim step from the characterised band scaled by (f / f_band)^3. A control voltage outside the window stops the bench
with a message that gives the voltage and the window. The CALPULSE slope is taken between codes 0 and 48 because at
the fast corner code 63 pushed CALPULSE out of the reference cycle.

## Settling run

The reference runs from time zero, with its phase set so that the first sampling edge after the hold comes 50 ps late. For four reference cycles the filters' inputs are held at the preset VCTRL and injection and the tracker are held off, so that the reference buffer and the samplers start from their running state (see "VCTRL dips at the start of the settling run"). The tracker then starts from the preset DTC code. The run is 25 reference cycles after the hold, at a 6 ps maximum step, about 50 steps per oscillator cycle, on the default sparse solver (see "KLU stops the loop's free-running run at slow"). At the typical corner a second ngspice process runs the same step with the injector off for 10 reference cycles in injection_off/, with the same hold, side by side with the settling run when the bench may use two cores or more (as `nproc` counts them), and after it otherwise.

| Figure | Meaning |
|---|---|
| settling_cycles | length of the settling run |
| lock_error_ps | peak-to-peak drift of the sampling edge against the reference over the last 10 cycles |
| clk_out_ratio | CLK_OUT frequency over the last 10 cycles as a multiple of the reference; the bench fails unless it is 32 within 0.01 |
| vctrl_final, vct_pll_final, vct_cal_final | control voltages averaged over the last reference cycle |
| vctrl_ripple_mv, vct_pll_ripple_mv | peak-to-peak ripple at twice the tank frequency over 6 ns between sampling pulses |
| settled_edge_ps, start_error_ps | sampling edge after the last cycle and at the first after the hold, from the reference's rising crossing |
| sw_toggles, dtc_final | tracker activity |
| cpu_settling_s, cpu_injection_off_s, cpu_s | CPU time of the two loop runs and of the whole bench |

Both trajectories are written to the run folder as phase_error.csv and phase_error_injection_off.csv (cycle, time, error from the settled edge in ps).

## Model against the transistors

After the transistor runs the bench runs the model (model/run.py, step_response) from the same band, trim, DTC code
and VCTRL, and prints `step_error_pct`: the largest difference between the two sampling-edge trajectories, cycle by
cycle from the release, as a share of the 50 ps step. The model's first edge is placed on the transistors' last held
edge, injection is enabled after it as in the deck, and both runs are read against the preset lock edge, so a model
that settles elsewhere counts against itself. The assembled loop runs some 10 MHz below the clock group's copy at
typical, so for this comparison all bands are moved by one capacitance until the model runs at 32 fref at the preset
VCTRL (`model_band_shift_mhz`). The supply terms are written as zero, because the step runs have no ripple.

In the loop bench's run at typical (schematic, presets band 8, trim 24, DTC 29) this gave step_error_pct 94.09 for the
settling run and 20.31 for the injection-off run, with lock_error_ps 1.138. The transistor loop settled 49.7 ps after
the preset lock edge with its injection pulse about 35 ps after the reference's crossing, where it holds the rising
tank crossing, half a tank period from the one SELPULSE marks (the false lock of R8). The presets take the DTC code
from CALPULSE during the hold, which falls 25 ps later than once the loop runs, and the lock edge from a sampler fit
that the assembled loop holds about 20 mV higher. The product's calibration finds the code with the loop running, so
this is a weakness of the bench's presets rather than of the logic; the note on the model against the transistor
loop's step response gives the traces.
