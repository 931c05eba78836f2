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

RESULTS_TABLE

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
