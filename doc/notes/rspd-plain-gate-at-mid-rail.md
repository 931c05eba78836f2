# Sampler: plain lvt transmission gate at mid-rail

An lvt transmission gate (nfet_01v8_lvt 10/0.15 beside pfet_01v8_lvt 10/0.35, gates at 0 and VREG) was swept in DC at the sampling levels. At ss, -40 C and VREG 1.45 V the gate reaches 6.9 kohm near VCM, against 740 ohm at tt, because both devices sit close to their thresholds there. Holding tau at 40 ps with 0.3 pF would need about 500 um of each device, so the gate was dropped. The sampler now uses a bootstrapped nfet_01v8_lvt switch (24/0.15) whose gate sits a boosted VREG above ref, and tau no longer depends much on the level (35.0, 35.6 and 36.5 ps at VCM - 0.32, VCM and VCM + 0.32 V at typical, measured in run rspd typical, 50 ohm source included).

The switch has since moved behind a local RC of its own, and its tracking is now measured from that node (see the note on the kick through REF_S).
