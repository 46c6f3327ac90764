# Error budget of the trimmed gain

The conversion gain after trim must stay at or above 18 dB at every corner. This budget splits the spread of the trimmed gain into its causes and sets each against that floor. Every figure names the run that measured it. Unless a line says otherwise, the runs simulate the drawn mixer core extracted with capacitance only and the other blocks as schematics.

## Terms

| Cause | Run | Effect on the trimmed gain |
|---|---|---|
| Corners | `signoff run signoff/ampvane.toml` on commit d315d04, trim bench | 18.67 dB (ss_cold) to 22.52 dB (ss_hot), a spread of 3.85 dB |
| Crossings | `make crossings` (doc/crossings.md), on commit 18178e4, before the IF sources | 19.57 dB (fs, 1.08 V, -40 C, bcs) to 24.19 dB (tt with bcs resistors), a spread of 4.62 dB; not run again on this design |
| Trim step | the trim bench's AC gain of every code in the same run | a few thousandths of a dB lost against the peak of a parabola through the picked code and its neighbours |
| Mismatch | `make mismatch` (doc/mismatch.md), 30 samples at tt, on commit 6eaf61f, before the IF sources | sigma 0.72 dB, lowest sample 1.68 dB under the mean; not run again on this design |
| Extraction | trim bench with `--schematic` against the extracted run, on commit e93abbf | -0.39 to +0.01 dB; not run again on this design |
| Time step | the chain deck at tt and code 7 rerun outside signoff with a 2 ps maximum step, against its own 4 ps, on commit e93abbf | the 4 ps record reads 0.06 dB low |
| Model | model bench in the sign-off run, every corner | the model's gain lies within 0.02 dB of the transistors' |

The corners and the crossings are one cause seen twice, and the crossings were last run before the IF sources, when the chain stood 1 dB higher at ss_cold. The gain ahead of the mixer was then cut so that ss_cold keeps 18.67 dB after trim, which is the least the plan allows (18.5 dB), because every dB taken out ahead of the mixer is a dB of IIP3 at the hot corners, where the trimmed gain is highest.

## Against the floor

The lowest corner (ss_cold) sits 0.67 dB over the floor. The trim step, the time step and the model move it by a few hundredths of a dB, and the extraction moved it by +0.01 dB at ss_cold on the earlier design, so the corners and the mismatch are what count. If the mismatch sigma measured at tt on the earlier design (0.72 dB) holds at ss_cold, a part at ss_cold falls under 18 dB at 0.93 sigma, which is about 18% of parts, and the floor is missed by 1.5 dB at three sigma. That is the price of holding IIP3 at the hot corners with the gain spread of today's bias, and it stays so until the gain is held flat over temperature (the gain-tracking item on signoff/pending), which lets ss_cold run higher without raising ss_hot.

We have not run the mismatch samples on this design, nor at ss_cold on any, so the sigma there is assumed, not measured. The mismatch term is the gain itself moving (the trim picked code 7 in all 30 samples of the earlier run), so the tank trim cannot take it out.

## What the model adds

The model bench fits each block at the corner's own trimmed code, so its gain error is the fit's residual and the model's own structure (its IF poles and the held polynomials), not a second spread of the circuit. It is small next to every circuit term above, which is why the model's IIP3 can stand for the transistors' in CI. Its IIP3 against the transistor two-tone is compared in the datasheet.
