# Transconductor current 22% below its bias leg

Symptom: the operating point of the whole rx at tt showed 1.94 mA per transconductor side against the 2.5 mA planned, and only 0.42 mA in each bleed device, so the mixer gave about 4 dB instead of 8 dB.

Cause: the transconductor's diode replica runs at a drain voltage near 0.6 V, while the real device sits at the tail node, 0.27 V. At L = 0.13 um the current depends strongly on the drain voltage.

Fix: the bias leg grew from 5 to 6 units and the quad replica's source resistor from 15.4 um to 18 um, which lifts the tail node to 0.30 V. The pair now runs 2.4 mA per side with 0.8 mA bled, and the replica stack still holds the quad current at 1.57 mA per tail.
