# Model against the transistor loop's step response

The loop bench compares the model's sampling-edge trajectory with the transistor loop's after the same start, as
described under "Step comparison with the transistor loop" in the model's document. The row model_agreement allows
20 % of the 50 ps step. All figures here are at typical, on the schematic. The transistor trajectories are those of
the loop bench run that gave lock_error_ps 1.138 (presets band 8, trim 24, DTC 29, VCTRL 0.7605 V, preset lock edge
348.5 ps). The model runs were first made on them after the fact. The loop bench was then run once more through
signoff with the comparison in place, and it reproduced the same transistor run and printed the same figures.

## The step run never printed a figure

The first form of the step run let the model settle for 600 reference cycles from a fixed start phase, stepped the
reference 50 ps earlier and averaged the last ten edges before the step. It stopped every time with a spread of
exactly 50 ps, for two reasons.

- The source announces a phase step at the crossing before the one it moves, and the samplers take the sine's phase
  from that announcement. The last edge before `ref_step_at_s` was therefore already read against the moved
  crossing and carried the whole step.
- With injection on, the model did not settle at its lock. It stood at 221 ps where the injection-off run stood at
  353 ps. The trace showed the tank's crossing 21 ps from the injection centre with the type-I path pulling
  against it. The injection had caught the crossing of the other polarity, half a tank period from the selected
  one (the false lock of R8), because the oscillator started at an arbitrary phase. After the step the crossing
  passed a quarter period, the right one took over and the model moved 130 ps, which is why the move looked like
  29 DTC codes. The DTC code itself was applied correctly.

The step run now copies the transistor run's start, so neither can happen. The oscillator's start phase places the
first sampling edge where the transistors' last held edge was, injection is enabled after that edge, and there is
no reference step. The unit test of the injection-off response (50 ps late and 30 ps early against the sampler's
lock edge) now holds the start within 0.01 ps in cycle 0.

## Where the model and the transistors part

| Cycle after the release | 0 | 1 | 2 | 3 | 5 | 8 | 12 | 23 |
|---|---|---|---|---|---|---|---|---|
| transistors, injection on (ps) | 62.3 | 64.0 | 63.5 | 62.3 | 58.4 | 53.8 | 51.0 | 49.7 |
| model, injection on (ps) | 59.7 | 48.4 | 36.1 | 25.5 | 12.9 | 7.1 | 6.4 | 6.8 |
| transistors, injection off (ps) | 60.6 | 61.3 | 60.2 | 57.4 | 48.6 | 31.3 | | |
| model, injection off (ps) | 59.7 | 59.1 | 57.7 | 55.5 | 50.1 | 41.5 | | |

Sampling edge from the preset lock edge, model on the committed typical parameter set with the bands aligned and
the supply terms zero. This gives step_error_pct 94.09 (settling run) and 20.31 (injection-off run).

Without injection the model follows the transistors for five cycles and then falls behind. The transistors' share
node reaches 0.787 V by cycle 8 where the model's sine gives 0.767 V at the same edge, so the type-I path runs
about 2 MHz fast in the transistors and 1 MHz in the model.

With injection the two disagree on where the loop settles. The model's injection pulls the tank's crossing to the
injection centre, which for DTC code 29 puts the sampling edge at 355 ps, 7 ps after the preset lock edge. The
transistor loop settles 49.7 ps after it, with VCTRL at 0.7907 V, 30 mV above the preset. From the tank's crossings
in the settling run, the oscillator runs 2.2 MHz fast between pulses, and each pulse moves the crossing 6.9 ps
later, so the injection holds the edge against the type-I path.

The pulse lands on the wrong crossing. With injection on, the tank's amplitude drops between its peak at about
-109 ps and the one at 57 ps (from the reference's rising crossing), and the injection-off run shows no such drop,
so the pulse comes before 57 ps. The crossings there are the rising one at -28 ps and the falling one at 133 ps,
which is the one SELPULSE marks (265 ps before it). A pulse 63 ps after a crossing moves it by 6.9 ps on the
injection copy (below), so the pulse's centre sits about 35 ps after the reference's crossing and holds the rising
crossing, half a tank period from the selected one. This is the false lock of R8. The injection's own zero for the
selected crossing is therefore near 300 ps, 56 ps before the model's (356 ps), and a start 62 ps after the preset
lock edge is already more than a quarter tank period (78 ps) past it.

The same run shows where the 56 ps come from. CALPULSE falls at 324 ps once the hold lets go (349 ps during the
hold, 356 ps from the characterisation at code 29), which is 32 ps. The selection delay in the loop is 265 ps
against 277 ps in the clock group run, which is 12 ps. The pulse's centre comes about 289 ps before CALPULSE where
the model takes 277 ps, which is the last 12 ps. Apart from the injection, the samplers hold about 20 mV more than
the fitted sine at the same edge (0.7907 V against 0.7705 V at 398.2 ps on the PLL sampler, 0.7795 V against 0.756 V
at CALPULSE on the calibration sampler), which puts the type-I path's own lock point about 100 ps before the preset lock edge.

## The injection law over half a tank period

The characterisation fits k on four pulses 55 to 20 ps after a crossing. We ran the same injection copy (band 8,
VCM) with one pulse at a time, from 20 to 140 ps after a crossing (ten runs, 58 CPU s in all, schematic).

| Pulse after a crossing (ps) | 20 | 55 | 65 | 72 | 78 | 84 | 90 | 100 | 120 | 140 |
|---|---|---|---|---|---|---|---|---|---|---|
| crossing moved (ps) | 6.97 | 10.00 | 6.01 | 1.78 | -2.38 | -6.68 | -10.36 | -14.02 | -13.04 | -6.19 |
| law with k = 0.363 (ps) | 6.84 | 10.08 | 6.82 | 3.35 | -0.05 | -3.46 | -6.47 | -9.92 | -10.45 | -5.54 |

After a crossing the law holds to 65 ps. The point where a pulse moves nothing is about 75 ps, 3 ps before the
tank's peak, and a pulse ahead of a crossing moves it up to 40 % more than the law (the asymmetry of the note on the
injector's centre offset). A single k cannot carry this, so the model's law is short of the transistors on the side
where the loop sits.

## Attempts

| Attempt | What was changed | step_error_pct, on / off |
|---|---|---|
| 1 | committed typical set, alignment as above (the loop bench's own figure) | 94.09 / 20.31 |
| 2 | sampler level from a sampler run with SELPULSE held at 405 ps for nine cycles, where the held value converges to 2.7 mV above the fitted sine | 97.10 / 12.06 |
| 3 | CALPULSE at code 0 and the DTC step from the assembled loop's free-running run (230.9 ps, 4.04 ps a code) | 107.57 / 20.31 |

Attempts 2 and 3 are model runs of step_response on the same transistor trajectories. The sampler run of attempt 2
is the characterisation's sampler deck with a steady SELPULSE (19 CPU s). Its held value depends on the share node
as well as on the instant, by 0.10 of the share node's distance, so the jumping offsets of the characterisation's
run bias the sine by a few millivolts only.

As a check of the diagnosis, and not as a fit, the model was also run with the injection centre placed where the
loop shows it (CALPULSE at code 0 173.8 ps, which puts the zero for the selected crossing at 304 ps) and the sampler
level 19 mV up. The model then also takes the crossing of the other polarity and moves later in its first cycles,
as the transistors do, but settles 88.6 ps after the preset lock edge against their 49.7 ps (78.59 / 37.61). It
holds the crossing 23 ps from the pulse, on the near side of the law's largest move, where the transistors hold it
about 60 ps away, on the far side, where the table above shows them weaker than the law.

## What is still open

model_agreement is not met at typical: 94.09 % on the loop bench's own run. Two things must change before the
comparison can pass, and neither is a fit to the step trajectory.

- The characterisation must measure where the pulse's zero lies against CALPULSE in the assembled IP, with the
  filters running, instead of taking it from the replica, and fit the injection's move over the whole half period
  on both sides of a crossing.
- The loop's presets put the pulse near a quarter tank period from its zero at typical, so a 50 ps start reaches
  the other polarity's crossing. That is a fault of the loop, not of the model, and it shows in the settled edge
  (49.7 ps after the preset lock edge). The sampler's offset in the assembled loop and CALPULSE's move when the hold
  lets go are its causes.
