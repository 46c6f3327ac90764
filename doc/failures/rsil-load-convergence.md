# Operating point lost with one rsil geometry

Symptom: with the IF load resistors in rsil at w = 3 um and l = 108 um, the trim bench's AC search failed at ss_hot and ss_cold. Its first operating point at 27 C and 1.20 V converged, but the one after the tank code was changed to 1 did not (gmin stepping, source stepping and the transient operating point all failed, every node NaN). The other corners and codes converged.

Cause: a Newton accident of that one geometry, not a second solution of the circuit. The same deck converged to the same operating point (IF at 0.918 V, within 0.3 mV) with the load at w = 1, 2, 2.5 or 4 um at the same resistance, as four series stripes of 27 um, as rsil plus rppd in series, and with rppd as before. With .option rshunt = 1e12 the failing geometry also converged. Each was a scratch copy of the failing deck at ss_hot.

Fix: w = 2 um and l = 72 um, which also keeps the current density under 0.7 mA/um at -40 C. The trim bench then ran at all five corners and every tank code without a failure. We left the deck options alone, so that a bench never converges where the circuit alone would not.
