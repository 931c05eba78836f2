# Injector: calibration pulse for the half-rate sampling path

The sampling edge now comes from the tank's falling crossing through the tank buffer, the divider's current-mode master-slave stage on ck and ckb, its converter to CMOS (half), and the selection gate, whose output falls with half. This path takes 385 to 610 ps, so calpulse must copy it stage by stage. The replica splits from the pulse path at t2, after the input stages both share, and the enable acts on the late edge's stage, so calpulse fires whether injection is on or off (see the note on calpulse following en).

## Replica

| Stage | Copy in the injector | How it is driven |
|---|---|---|
| Delay trim | inverter, high_po 0.35 by 0.5 um into a 0.42 um square MOS gate | t2 |
| Tank crossing | RC ramps, ckb side falling from cx, ck side rising from t2d | |
| Tank buffer input stage | XPAN/XNAN copies with the tank buffer's coupling capacitors, bias resistors a quarter as long | nfet gate from a trip-point copy (vta), pfet gate from a copy of the tank buffer's mirror (vbr), each 55 to 115 mV past its bias |
| Tank buffer second and output stages | full-size copies, loads as on ck and ckb (MIM for the wires, MOS gates for the clock pair and output buffer) | DC-coupled |
| Master latch | half-size copy, always tracking | data from c0 and xr |
| Slave latch | full-size copy, tail mirrored as the divider's | rckb and rck, and held tracking by cx between pulses |
| Converter | full-size copies of its three stages, its coupling capacitors and bias resistors | input stage's gates from a trip-point copy (vtn) and the converter's mirror copy (vbq), 25 to 35 mV below |
| Selection gate and driver | full-size copies | half's copy and a window from rfb to xr |

The master takes the new state from c0, ahead of the slave's clock edge, and holds it until xr rises, 1 to 2 ns after the pulse, which sends both latches back to rest while the window is already shut. calpulse is 205 to 335 ps wide against SELPULSE's 255 to 300 ps (development chain deck and injector testbench).

## Results

Timing bench, schematic, nominal, on the clock path of 368de66 (real and replica delays from the tank's falling crossing and from the pulse's half-swing centre):

| Corner | Real at 3.12 / 3.28 GHz (ps) | Replica (ps) | replica_ps (ps) | timing_error (ps) |
|---|---|---|---|---|
| typical | 507.9 / 506.9 | 506.8 / 506.1 | +1.2 / +0.8 | 4.37 |
| slow | 610.0 / 601.9 | 630.6 / 630.2 | -20.6 / -28.4 | 32.17 |
| fast | 382.6 / 386.7 | 387.4 / 386.7 | -4.8 / 0.0 | 7.38 |

The replica matches at typical and fast but is 21 to 28 ps long at slow, so timing_error misses the specification's 8 ps there. The chain deck fires one pulse after the operating point; in a 100 MHz train the replica's later pulses come 2.4, 8.2 and 0.5 ps after its first at typical, slow and fast (see the note on the replica in a pulse train), which at slow adds to the miss.

Over 12 mismatch samples at typical (timing bench, schematic) replica_ps ran from -42.1 to +28.9 ps at 3.12 GHz, about 22 ps at one sigma, and error_ps from 5.9 to 41.1 ps, 9 of 12 over 8 ps. The replica is built from many small devices (the 0.42 um offset mirrors and trim gate, 1 um trip-point copies, the half-size master latch), and the offsets that set its converter and input stages are 25 to 120 mV, so a few millivolts of threshold mismatch move it by picoseconds. Larger offset and trip-point devices are the first thing to try there.

## Attempts

Development chain deck (one tank through the real path and the injector on it, one band per corner, schematic, nominal). The figure is the replica's delay less the real path's, so a positive value means calpulse falls late. The first block ran on the clock branch's first half-rate cells, the second on those of 368de66.

| Replica | typical | slow | fast |
|---|---|---|---|
| plain inverter copies from cx and c0, converter levels shifted by 70 uA through resistors from rsp | +302 | | |
| the same, converter copy biased from its trip point, no ramps | -42 | -51 | -10 |
| RC ramps into the tank buffer copies, ck side's input nfet 3 um | -16 | +10 | -6 |
| the same, ck side's input nfet 2 um as in the tank buffer | -7 | +23 | 0 |
| input stages coupled and biased, ck ramp from t2, no delay trim | -84 | -87 | -53 |
| the same with the delay trim at 0.35 by 1 um and 0.6 um gates | 0 | +13 | +13 |
| new cells, converter offset from l = 8 sinks | +19 | +40 | +21 |
| converter offset from l = 11 sinks, ck ramp 0.35 by 5 um | +10 | +33 | +12 |
| smaller delay trim | -3 | +19 | +1 |
| the same, regular-threshold offset sinks | +13 | +46 | +8 |

With the input stage copies' bias resistors shortened for the pulse train, the timing bench gave replica_ps of -1.3 / -1.7, -23.4 / -31.1 and -7.0 / -2.2 ps at typical, slow and fast (timing_error 4.85, 34.95 and 9.53 ps), and the trim's pfet gate load was then dropped for the figures above.

Every knob that was tried (trim RC, ramp, offset, input nfet) moved slow by about as much as typical or more, while slow needs about 20 ps less than typical and fast. Stage by stage at slow, the replica's converter input stage is 15 ps slower than the divider's and its latch switches 11 ps earlier, since in the divider that stage never settles between edges and its state at the edge depends on the corner. A knob with that signature was not found in the time; a mirror current that falls at slow for the converter's offset is the next thing to try, and the delay band over 3.12 to 3.28 GHz at slow (8 ps) is a floor for any fixed replica.

## Cost

The replica's latches, mirrors and trip-point copies draw static current, and the injector takes 913, 872 and 1028 uA at typical, slow and fast from vreg at 100 MHz with trig high half the time (injector testbench, schematic, before the trim's pfet gate load was dropped), against 412, 395 and 471 uA with the replica of the full-rate path, whose figures came from 3 ns of each period and so left out most of the static current. That is more than twice the plan's 0.4 mA for the DTC and injector together.
