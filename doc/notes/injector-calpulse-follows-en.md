# Injector: calibration pulse moved with en

The calibration chain first started from t2, the node that also drives the enable gate. With en high, x3 swings and its Miller charge loads t2, so calpulse fell 8.1 ps later than with en low (injector testbench at typical: 258.8 ps against 250.6 ps after the pulse centre). The DTC is calibrated with the injection off and then runs with it on, so this shift would go straight into the timing error.

The chain now has its own two input inverters from trig and a copy of the enable gate with its en input tied to vreg. The two injectors of the testbench (en high and en low) now give the same calpulse delay to within 0.1 ps.

## Since then

The replica of the half-rate path splits from the pulse path at t2, after the input stages they share, and the enable has moved from x3 to the stage that drives late: en low holds z high, so late stays low and the lower pull-down never conducts, while rest holds the switch gate at vreg. x3 then swings whether or not en is high, and t2 sees the same load either way. In the injector testbench at typical (schematic) calpulse fell 507.02 ps after the pulse centre with en high and 507.05 ps with en low, and the disabled injector's switch gate stayed above 1.48 V.
