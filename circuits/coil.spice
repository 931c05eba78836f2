* Centre-tapped tank coil, pi model
.subckt coil p n ct vss

* Two 1 nH halves give 2 nH from p to n. The series loss totals 4.02 ohm,
* so Q = 2*pi*3.2 GHz*2 nH / 4.02 ohm = 10 at 3.2 GHz.
Lp p xp 1n
Rp xp ct 2.01
Ln n xn 1n
Rn xn ct 2.01

* winding to substrate
Cp p vss 25f
Cn n vss 25f
Cct ct vss 10f

.ends coil
