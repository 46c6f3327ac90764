# Error budget of the trimmed gain

The conversion gain after trim must stay at or above 18 dB at every corner, and the design keeps it within 19 to 21.5 dB at 5.2 GHz and at least 18.5 dB at both band edges. The trim is chosen as a tester would, at 27 C and 1.20 V: the tank code with the highest gain to the transconductor gates, then the trim step whose chain gain lies nearest 20.25 dB. What the part does afterwards, at its own temperature and supply, is the budget below. Every figure names the run that made it.

## Terms

| Cause | Run | Effect on the trimmed gain |
|---|---|---|
| Corners, after the trim at 27 C | `signoff run signoff/ampvane.toml` in .ci/run on commit 86e03d7, trim bench, extracted core | 19.01 dB (ss_hot_bcs) to 20.74 dB (ff_cold) at 5.2 GHz, 20.15 dB at tt |
| Trim step | the same run, chain records at 27 C and 1.20 V at steps 1 to 5 | 0.57 to 0.63 dB a step, so the chosen step lies within about 0.3 dB of 20.25 dB |
| Temperature, codes held | chain bench at tt, code 7, step 3, -40, 27 and 85 C, schematic core, commit 0c9ad8e | +0.47 dB at -40 C and -0.70 dB at 85 C, of which the mixer from its gates gives +0.45 and -0.58 dB |
| Supply at 27 C, codes held | the same, 1.08, 1.20 and 1.32 V | -0.41 and +0.32 dB |
| Reference current | the same, iref at 45 and 55 uA | -0.18 and +0.15 dB |
| LO frequency at 5.2 GHz | the same, LO at 4.4 and 4.6 GHz (800 and 600 MHz IF) | -0.28 and +0.26 dB |
| LO level | a scratch copy of the chain deck with the LO EMF as a parameter, the same codes, -2 and +2 dB of LO | -0.64 and +0.55 dB |
| Band edges | trim bench in the sign-off run above | -0.21 to -0.29 dB at 5.15 GHz and -0.54 to -0.67 dB at 5.35 GHz against 5.2 GHz |
| Extraction | chain at tt at the reset codes: schematic core (`signoff sim --schematic` on the circuits of commit 0c9ad8e) against the extracted core (main job of .ci/run on commit 86e03d7) | +0.17 dB (20.92 against 21.09 dB) |
| Model | model bench in the sign-off run above, every corner | the model's gain lies within 0.02 dB of the transistors' |
| Mismatch | not run on this design | `make mismatch` is listed in signoff/pending |

The corners combine the temperature and supply terms: ss_hot and ss_hot_bcs sit at 85 C and 1.08 V, where both pull down, and they are the two lowest corners. ss_cold gains at -40 C what it loses at 1.08 V.

## Against the floor

The lowest corner, ss_hot_bcs, keeps 1.01 dB over the 18 dB floor at 5.2 GHz and 0.47 dB at 5.35 GHz. The hot corners are low because the mixer's own gain falls 1.04 dB from -40 to 85 C while the main devices' gm x R holds within 2% (doc/failures/mixer-gain-temperature.md), and because the chain still moves about 0.7 dB over the supply range (doc/failures/bias-supply-gain.md). Both are listed in signoff/pending, and the high band edge at ss_hot_bcs misses the 18.5 dB design target by 0.03 dB for the same reason.

The mismatch samples have not been run on this design, at tt or at ss_hot_bcs, so the spread of a part about its corner is not known here. The earlier design gave a sigma of 0.72 dB at tt before the trim at 27 C existed. If that held at ss_hot_bcs, a part there would fall under 18 dB at 1.4 sigma, about 8% of parts, so the mismatch run is the next figure this budget needs.
