# Stage currents twice their design with the first constant-gm core

Symptom: the first operating point of the rx with the constant-gm core (ngspice op on the schematic, tt) gave 94 uA in the core instead of 50 uA, 4.6 mA in each LNA input device and 7.0 mA in each transconductor side, and 31.8 mA from the supply. At ss_hot and ss_hot_bcs the bleed gate sat at 0 V, so the bleed loop had run out of range and the quad took what the bleed could not.

Cause: the core devices were 4 um and 16 um wide at L = 2 um. At 50 uA that puts them near 0.5 V of overdrive, where the core settles at a current set by gm = 1/R with a much smaller gm/ID than assumed. Every replica leg, mirrored from the core's PMOS, doubled with it. The bleed pair (100 um, L = 0.5 um) could not carry the surplus at the slow, hot corners, where the transconductor current is highest against a weak PMOS.

Fix: the core devices became 10 um and 40 um (gm/ID near 8 at 50 uA) and the core resistor 20.3 um long. The bleed pair became 120 um at L = 0.35 um. In the same operating point after the fix the core runs 51 uA at tt and the bleed gate stays between 0.19 V (ss_hot_bcs) and 0.67 V (ff_cold).
