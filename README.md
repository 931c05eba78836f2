# Mimvane

Mimvane is a 3.2 GHz forwarded-clock PLL for the transmit side of a die-to-die link on SKY130. It multiplies a
97.5 to 102.5 MHz sine reference by 32. The loop is a type-I reference-sampling PLL: a selected oscillator edge samples
the sine once per reference cycle, and the held voltage tunes an LC oscillator through a passive filter, so the
oscillator is the loop's only integrator. Once per reference cycle a short pulse, timed from the reference through a
6-bit DTC, shorts the tank and realigns its phase (injection). A background loop compares the sine sampled at the
injection's replica pulse with the sine sampled at the oscillator's edge and steps the DTC until the two agree.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the logic is synthesisable SystemVerilog.
This release holds the whole loop on transistors at the typical corner with the DTC tracker acting through ngspice's
d_cosim. The regulator, the rest of the logic, the real-number model, the layout and the datasheet are not built yet;
`signoff/pending` lists everything that is open.

```
 REF_IN ──┬──────────────────────────── ref_s (sine at vcm) ──────┬───────────────┐
 (50 ohm) │                                                       │               │
       refbuf ── refclk ─┬─ dtc ── injector ── tank short         rspd (cal)      rspd (pll)
                         │            └── calpulse ──────────────►│               │
                         │                                   loop_filter      loop_filter
                         └─ csl: ph, clkh ──► logic (clkh)        │ vct_cal       │ vctrl
                                                      ▲           └── swap ── ota ×2 ── comparator ──► logic
 CLK_OUT ◄── outbuf ◄── tank_buffer ◄── vco + coil ◄──┼──────────────────────────────── vctrl
                            │                         │
                            ├── div32 ── csl ── selpulse ──► rspd (pll)
                            └─ logic: dtc[5:0] (tracker), band, trim, cmptrim (preset)
```

## Getting started

Two commands do all of the set-up on a machine with the tools below:

```
make loop     # the closed loop on transistors at the typical corner; prints its lock figures
make check    # unit tests, the RTL testbench, then signoff run on every configuration, then signoff/pending
```

`make sim BENCH=dtc CORNER=slow` runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on the chip machine, which runs the benches at the
specification's corners and holds each figure to its row. Only a run whose last line reads `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending`, `make check` ends with `SIGNOFF OPEN`. It also needs ngspice 45 with
XSPICE, Icarus Verilog, Verilator, Yosys and the SKY130 kit under `$PDK_ROOT`, all on that machine, and Python 3 with
numpy, matplotlib and pytest, which `.ci/run` installs.

## Results

Every figure below is from the schematic (no block is drawn yet) and from the bench named beside it, run through
`signoff` at the row's corners: the loop bench in a full `make check` on a clean clone, the osc, dtc and speed
benches in `signoff sim signoff/mimvane.toml osc dtc speed` on the same sources. Nothing here comes from the model or
from an extracted layout.

| Row | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest band, bottom of the hold range (GHz) | 3.12 or less | 2.919 | 2.761 | 3.093 | osc bench |
| Highest band, top of the hold range (GHz) | 3.28 or more | 3.486 | 3.318 | 3.662 | osc bench |
| Smallest overlap of adjacent bands (MHz) | 0 or more | 17.5 | 8.7 | 22.1 | osc bench |
| DTC range, code 0 to 63 (ps) | 220 or more | 301.1 | 309.1 | 260.0 | dtc bench |
| Largest DTC step (ps) | 8 or less | 6.30 | 7.01 | 5.95 | dtc bench |
| Divider and selection margin above the oscillator's top, worst of -40 and 125 C at vreg 1.45 and 1.55 V (%) | 5 or more | 7.44 | -12.1 | 18.5 | speed bench |
| Closed loop on transistors, sampling-edge drift over the last ten reference cycles (ps) | 5 or less | 3.40 | not locked | not locked | loop bench |

The loop bench at typical presets band 8, trim 23, DTC code 50 and VCTRL 0.797 V from its own short runs, starts the
sampling edge 47 ps late against the predicted lock point (66 ps against where it settled), and settles with
injection on while the DTC tracker's RTL runs in Icarus through d_cosim. The run takes 2087 CPU seconds, about 35
minutes. `doc/plots/lock_transient.png` shows the settling, cycle by cycle. At slow and fast the bench stops in its
preset runs, and the row `lock_corners` stands in `signoff/pending`.

A full `make check` on a clean clone took about 40 minutes on eight cores, most of it the loop bench at typical
(2307 CPU seconds there). In that run the osc, dtc and speed decks stopped at signoff's deck check, because they did
not yet take anything from the 1.8 V pin; they were changed and rerun on their own (about 14 minutes, the osc bench
being the longest), and the whole check was not repeated. The speed bench still takes the oscillator's top frequency
as a fixed 3.50 GHz; the speed row misses at the slow corner and stands in `signoff/pending`.

Every other row of the specification (timing error, spur, regulator rejection, power, jitter, supply-induced jitter,
lock time, the model's agreement, the logic and its flow) has no bench yet and stands in `signoff/pending` with its
reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block |
| benches/ | ngspice decks of the signoff benches, development benches, and the loop bench's script |
| meas/ | measurements that turn waveforms into figures, each with tests in tests/ |
| rtl/ | the DTC tracker and its d_cosim wrapper |
| scripts/ | the d_cosim build and the RTL test |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, design notes and plots |
