# DTC: incomplete precharge and the bias kick

In the first transient the ramp node started at 1.46 V instead of 1.50 V at code 63, because a 1 um precharge pfet could not refill the full bank within the 5 ns low half of the reference. The start level then depended on the code, which bent the delay curve. The precharge device is now 4 um wide.

The same run showed nbias jumping by 19 mV at every input edge. The 48 um current source goes from triode to saturation as the tail node rises, and its channel charge is pushed onto the gate. The mirror gate now sits on its own 800 fF MIM capacitor behind a 100 kohm resistor, so the kick stays local and nbias only sees it filtered. The current source also moved to l = 0.5 um, which cuts the gate charge per unit of current by four. The local gate still moves by about 14 mV while the input is high, and this is the same for every code.
