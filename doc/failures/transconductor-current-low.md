# Transconductor current 22% below its bias leg

Symptom: an operating point of the chain deck at tt (ngspice op on the schematic) showed 1.94 mA per transconductor side against the 2.5 mA planned, and only 0.42 mA in each bleed device, so the mixer gave about 4 dB instead of 8 dB (estimated from those currents and the IF load).

Cause: the transconductor's diode replica runs at a drain voltage near 0.6 V, while the real device sits at the tail node, 0.27 V. At L = 0.13 um the current depends strongly on the drain voltage.

Fix: the bias leg grew from 5 to 6 units and the quad replica's source resistor from 15.4 um to 18 um, which lifts the tail node to 0.30 V. The same operating point after the fix shows 2.4 mA per side with 0.8 mA bled, and 1.57 mA per quad tail, which the replica stack holds.
