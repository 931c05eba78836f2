# Injector: pulse narrowed at the slow corner

The `late` edge first came from three inverters after the input stage, in parallel with the enable gate and the fast driver. At typical the gate pulse was 43 ps wide, but at the slow corner it was 34 ps and turned around at 0.4 V (development pulse runs). The inverter chain slowed by only 8% from typical to slow, while the gate's own fall behind `fast` slowed by 42%, because the heavily loaded pull-down stack depends more on the corner than lightly loaded inverters.

`late` now comes from x3 through a pfet-driven stage and an nfet discharge, the same kinds of stage as `fast` and the gate pull-down. The width is set by sizing this copy weaker (MZP, MLN). Across the corners the width now runs 35.5, 39.8 and 42.8 ps at fast, typical and slow (injector testbench).
