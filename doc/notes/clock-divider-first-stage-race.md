# Divider: the first stage miscounts from about 3.45 GHz at ss, -40 C

With the tank stand-in at the weakest band's swing (0.258 V a side) and the tank buffer's shorter mirror resistor, ck swings rail to rail up to 3.5 GHz at ss, -40 C, 1.45 V, but div32 starts to count 33 to 60 tank cycles per divider period from about 3.45 GHz. The first toggle stage is what fails. Its q1 rises only to about 0.9 V before ck falls, then floats there, and the second stage takes that as a missing clock (development runs of the speed bench at slow, -40 C, 1.45 V, 3.1 to 3.96 GHz in 70 ns, schematic).

## Cause

The stage is a TSPC toggle, so q1 feeds its own first stage. The nfet that pulls a1 down from q1 is not clocked. While ck is high, b1 discharges through a1 and q1 rises, and the rising q1 at once starts to pull a1 down. When cold the race is close. b1 stops discharging part way, q1 stops rising, and both float until ck falls. A larger q1 pull-up makes it worse, because q1 then cuts a1 off sooner.

## Attempts

| Change to the first stage | First miscount (GHz) | Run |
|---|---|---|
| none | 3.45 | development run of the speed bench, slow, -40 C, 1.45 V |
| precharge 3 um, b1 discharge 2 um, q1 pull-up 4 um, second stage at minimum size | 3.33 | as above |
| b1 discharge 2 um, q1 pull-up 4 um | 3.30 | as above |
| a1 pull-down 0.42 um, b1 discharge 2 um | 3.47 | as above |

None of them moved the first miscount past the 3.54 GHz that the slow corner needs at -40 C, 1.45 V (5 % above the oscillator's 3.373 GHz there), so div32 was left as it was. A clocked a1 pull-down would cut the race, as it does in the clock selection's flip-flops. It needs ckb, which div32 does not have as a port.
