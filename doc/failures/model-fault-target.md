# A planted circuit fault that the model's rows catch

Symptom: the second planted circuit fault must make a row of the block model fail, but the model's two locked rows gave it no hold. The iip3 row already fails at every corner on the clean circuit, so no slip can turn it from passing to failing. The gain-error row held under every slip tried, because the model bench fits each block at the corner from the faulty circuit's own sweeps, so the model follows any linear change. Each slip below was one model bench run on a scratch copy of the project (extracted core), and each left the model's gain within 0.19 dB of the transistors:

| Slip | Corner | Chain gain (dB) | Model IIP3 (dBm) | Gain error (dB) |
|---|---|---|---|---|
| bleed replica's mirror with 6 fingers instead of 9 | tt (schematic core) | 24.73 | -16.8 | 0.10 |
| bleed replica's mirror with 3 fingers | tt (schematic core) | 24.31 | -17.0 | 0.13 |
| IF load resistors 1 um wide instead of 10 um | tt (schematic core) | -6.91 | -15.6 | 0.14 |
| IF load resistors 7.5 um wide | ss_hot | 19.35 | -19.1 | 0.19 |
| bleed replica's mirror with 11 fingers | ss_hot | 19.54 | -18.7 | 0.16 |
| tail coil of 30 nH instead of 3 nH | ss_hot | 18.18 | -16.5 | 0.01 |
| quad-gate resistor 30.6 um long instead of 20.6 um | ss_hot | 21.52 | -18.5 | 0.01 |
| LO termination 20 um wide (25 Ohm per side) | ss_hot | 19.94 | -19.5 | 0.02 |
| LO termination 50 um wide (10 Ohm per side) | tt and ss_hot | 14.56 and 14.48 | -16.3 and -18.3 | 0.02 and 0.07 |

The first five ran before the model deck took the transistor runs' tolerance, which removed a 0.1 dB offset of the model's gain. Note that the IIP3 referred to the input hardly moves under any of them: a slip that makes the quad or IF load less linear also takes away gain, and the two cancel at the input.

Cause: the model is fitted, not predicted, so its agreement with the transistors measures the fit and the model's structure, and a fault in the circuit shows up in the model's own figures instead.

Fix: the model is part of what the chip team receives, so its own conversion gain is held to the specification's 18 dB floor by a row of the project (model_conversion_gain) at ss_cold, where the trimmed gain is lowest. The planted fault reruns that row alone, and one corner keeps the rerun short. The planted fault is the last slip of the table, the LO termination drawn ten times too wide, which takes 7 to 9 dB of gain and fails that row. It is not a slip of the input match, which the first fault covers.
