# Quad gate bias low at 1.08 V

Symptom: in the operating point of the rx (schematic, five corners) the tail nodes sat at 0.22 V at ss_hot against 0.29 V at tt, although the quad-gate replica puts its source at 37.5 uA times 9.3 kOhm, about 0.35 V.

Cause: the PMOS mirror from iref used 1 um fingers at L = 1 um. At 1.08 V the leg feeding the quad-gate replica was left with 0.2 V across it and went into triode, so the replica carried less than its 37.5 uA and set the quad gates low.

Fix: the iref mirror uses 4 um fingers (6.25 uA each), which brings its saturation voltage near 0.1 V. The same operating point after the fix gives tails of 0.26 V at ss_hot, 0.25 V at ss_cold and 0.31 V at tt, with no LO.
