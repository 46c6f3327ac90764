# Error budget of the trimmed gain

The conversion gain after trim must stay at or above 18 dB at every corner. This budget splits the spread of the trimmed gain into its causes and sets each against that floor. Every figure names the run that measured it. Unless a line says otherwise, the runs simulate the drawn mixer core extracted with capacitance only and the other blocks as schematics.

## Terms

| Cause | Run | Effect on the trimmed gain |
|---|---|---|
| Corners | `signoff run signoff/ampvane.toml` on commit e93abbf, trim bench | 19.64 dB (ss_cold) to 23.16 dB (tt), a spread of 3.52 dB |
| Crossings | `make crossings` (doc/crossings.md) | 19.57 dB (fs, 1.08 V, -40 C, bcs) to 24.19 dB (tt with bcs resistors), a spread of 4.62 dB |
| Trim step | the trim bench's AC gain of every code in the same run | at most 0.006 dB lost against the peak of a parabola through the picked code and its neighbours, which differ from it by 0.02 to 0.15 dB |
| Mismatch | `make mismatch` (doc/mismatch.md), 30 samples at tt | sigma 0.72 dB, lowest sample 1.68 dB under the mean |
| Extraction | trim bench with `--schematic` against the extracted run | -0.39 to +0.01 dB (ss_hot -0.39, ss_hot_bcs -0.37, ff_cold -0.22, tt -0.20, ss_cold +0.01) |
| Time step | the chain deck at tt and code 7 rerun outside signoff with a 2 ps maximum step, against its own 4 ps | the 4 ps record reads 0.06 dB low (23.157 against 23.214 dB) |
| Model | model bench in the same run, every corner | the model's gain lies within 0.03 dB of the transistors' (0.000 to 0.021 dB) |

The corners and the crossings are one cause seen twice. The crossings reach 0.07 dB below the locked corners, at fs with bcs passives at 1.08 V and -40 C. That is the cold end, where the stages' gm falls against the bias core's (doc/failures/gain-tracking-cold.md).

## Against the floor

The lowest corner (ss_cold) sits 1.64 dB over the floor. The trim step, the extraction, the time step and the model move it by a few hundredths of a dB to a few tenths, and mostly upward, so the corners and the mismatch are what count. If the mismatch sigma measured at tt holds at ss_cold, a part at ss_cold falls under 18 dB at 2.3 sigma, which is about 1% of parts. At three sigma the floor is missed by 0.5 dB there. At tt the mismatch run's own mean less three sigma is 20.74 dB, 2.7 dB over the floor.

We have not run the mismatch samples at ss_cold, so the sigma there is assumed, not measured. The mismatch term is the gain itself moving (the trim picked code 7 in all 30 samples), so the trim cannot take it out. The 2-bit core-resistor trim of the bias generator, which would narrow the corner term, was not built (doc/failures/gain-tracking-cold.md).

## What the model adds

The model bench fits each block at the corner's own trimmed code, so its gain error is the fit's residual and the model's own structure (its IF poles and the held polynomials), not a second spread of the circuit. It is small next to every circuit term above, which is why the model's IIP3 can stand for the transistors' in CI. Its IIP3 against the transistor two-tone is compared in the datasheet.
