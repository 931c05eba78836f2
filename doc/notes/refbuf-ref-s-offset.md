# Reference buffer: sampler current shifts REF_S

With a 10 kohm bias resistor on REF_S, the mean of REF_S sat 94 mV below VCM at typical (refbuf bench, sampler and filter attached). The bootstrapped sampler draws charge from ref every cycle, for its gate and bottom plate and to restore its pedestal, about 9 uA on average. The resistor was first cut to 3.3 kohm, which left -34 mV.

That was not enough once both samplers hung on REF_S. In the assembled loop VCM itself fell to 0.697 V (loop bench), because the 3.3 kohm resistor returned to the common VCM, whose divider in the bias block is about 80 kohm. By hand estimate the same resistor also put about 100 mV of the 100 MHz sine on VCM across its 1.8 pF capacitor.

REF_S now has a bias servo of its own inside the buffer. RB1 (1.5 kohm) feeds REF_S from a local node vb, which carries 10 pF to take the 100 MHz current. The PMOS MS sources the samplers' current into vb, and a degenerated error amplifier compares REF_S, filtered by RS and CS, with VCM. VCM sees only a gate, so it carries no current from this block. The bench hangs both samplers with their filters on REF_S and takes VCM from the bias block. Figures are the means over the last 100 ns of a 1 us run.

| Corner | ref_s_offset_mv | vcm_v | Run |
|---|---|---|---|
| typical | +3.5 | 0.750 | refbuf bench, typical |
| slow | +9.2 | 0.725 | refbuf bench, slow |
| fast | +3.5 | 0.775 | refbuf bench, fast |

RB1 and CC1 give REF_S a lead of about 150 ps over the pad, common to both samplers. The first servo was too slow, see the note on the servo's settling.
