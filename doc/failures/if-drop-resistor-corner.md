# IF drop that followed the resistor corner

Symptom: with the drop reference made of an iref current in rppd, the drop was 0.31 V at ss_hot (wcs resistors) and 0.26 V at ss_hot_bcs (bcs resistors). Two-tone records at -38 dBm per tone on the extracted core, at the trimmed code, put the best IM3 near a 0.31 V drop at both corners: at ss_hot -47.3, -47.9, -46.0 and -43.0 dBc for drops of 0.27, 0.31, 0.38 and 0.43 V, and at ss_hot_bcs -46.0, -48.4 and -49.6 dBc for 0.22, 0.26 and 0.31 V. Below the best drop the IF sources leave saturation at the IF crest, and above it the quad does at the LO peak.

Cause: the drop is the reference current times an rppd resistor, so it moves with the resistor corner by about 10% each way, and the two hot corners need the same drop with opposite resistor corners.

Fix: half of the reference current now comes from the constant-gm core, whose current rises as rppd falls (about 1/R squared), and half from iref. The two halves' resistor dependences cancel to first order. With the reference resistor at 11.5 kOhm the drops became 0.296 V at tt, 0.324 V at ss_hot, 0.265 V at ss_cold, 0.268 V at ff_cold and 0.306 V at ss_hot_bcs (operating points, schematic), and the resistor was then set 1 um shorter, about 10 mV less drop, because the same records at ss_hot improved by 0.1 dB for it. The core's current also rises with temperature, which the cold corners can afford, since their sources have the smallest vdsat.
