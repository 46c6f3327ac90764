# Error budget of the trimmed gain

The conversion gain after trim must stay at or above 18 dB at every corner, and the design keeps it within 19 to 21.5 dB at 5.2 GHz and at least 18.5 dB at both band edges. The trim is chosen as a tester would, at 27 C and 1.20 V: the tank code with the highest gain to the transconductor gates, then the trim step whose chain gain lies nearest 20.25 dB. What the part does afterwards, at its own temperature and supply, is the budget below. Every figure names the run that made it, and every run is of commit 26c5f54 or of a commit with the same circuits.

## Terms

| Cause | Run | Effect on the trimmed gain |
|---|---|---|
| Corners, after the trim at 27 C | `make signoff` on commit 26c5f54 (the run of the datasheet's results), trim bench, extracted core | 19.25 dB (ss_hot) to 20.44 dB (ff_cold) at 5.2 GHz, 20.15 dB at tt |
| Trim step | the same run, chain records at 27 C and 1.20 V at steps 0 to 5 | 0.57 to 0.65 dB a step, so the chosen step lies within about 0.3 dB of 20.25 dB (19.97 to 20.51 dB at the five corners) |
| Temperature, codes held | `make crossings` on commit 26c5f54, tt_cold and tt_hot against tt, extracted core | -0.30 dB at -40 C and -0.22 dB at 85 C |
| Supply at 27 C, codes held | `make supply-sweep` on commit 26c5f54, extracted core | -0.42 and +0.33 dB at 1.08 and 1.32 V at tt, a span of 0.75 to 0.76 dB in all four cases |
| Reference current | the same run, iref at 45 and 55 uA at tt | -0.16 and +0.15 dB |
| LO frequency at 5.2 GHz | `signoff sim signoff/ampvane.toml chain --corner tt --at f_lo=4.4g,4.6g` at code 7 and step 2 on commit 26c5f54, extracted core | -0.34 dB at 4.4 GHz (800 MHz IF) and +0.31 dB at 4.6 GHz (600 MHz IF) |
| LO level | `signoff sim signoff/ampvane.toml chain --corner tt --at lo_offset_db=-2,0,2` at code 7 and step 2, extracted core, on commit 79c9a0c | -0.64 and +0.51 dB (19.51, 20.15 and 20.66 dB) |
| Band edges | trim bench in the `make signoff` run above | -0.18 to -0.32 dB at 5.15 GHz and -0.52 to -0.68 dB at 5.35 GHz against 5.2 GHz |
| Extraction | chain at tt at the reset codes: schematic core (`signoff sim --schematic` on commit 26c5f54) against the extracted core (the `make signoff` run above) | +0.17 dB (20.92 against 21.09 dB) |
| Model | model bench in the `make signoff` run above, every corner | the model's gain lies within 0.02 dB of the transistors' |
| Mismatch | `make mismatch` on commit 26c5f54, 30 samples at tt and at ss_cold, each trimmed on its own, extracted core | sigma 0.68 dB at tt (18.62 to 22.99 dB) and 1.00 dB at ss_cold (17.70 to 23.64 dB); about half the samples end the search at step 0 or 7 |

The corners combine the temperature and supply terms. ss_hot, ss_cold and ss_hot_bcs sit at 1.08 V, which takes about 0.4 dB, and at a temperature end, which takes another 0.2 to 0.3 dB, so they are the three lowest corners. ff_cold gains at 1.32 V about what it loses at -40 C.

## Temperature

The main devices' gm follows 1/R of the core's rppd within 2% from -40 to 85 C, but the mixer's own gain from its gates fell 1.04 dB over that range with rppd loads, because the quad's output conductance loads the IF and rises when hot. The IF load resistors are rsil, whose resistance rises about 40% over the range, so the mixer now spans 0.30 dB and the chain 0.29 dB at tt with the codes held (schematic core, doc/failures/mixer-gain-temperature.md). What remains is a curve with its top near 27 C, so both temperature ends pull down.

## Against the floor

The lowest corner, ss_hot, keeps 1.25 dB over the 18 dB floor at 5.2 GHz and 0.19 dB over the 18.5 dB design target at 5.35 GHz. At the nominal part the largest term left is the supply, about 0.4 dB at 1.08 V (doc/failures/bias-supply-gain.md, signoff/pending). The LO level comes next, and it is the user's: 2 dB less LO drive than the 0 dBm of every bench takes about 0.6 dB.

Mismatch is the largest term. Before the trim the samples spread by a sigma of 1.84 dB at tt, because the bias core's small devices set every stage's current, and the trim's range of about 2.4 dB down and 1.8 dB up from step 4 cannot take that out. One sample of 30 at ss_cold fell to 17.70 dB, under the floor (doc/failures/trimmed-gain-mismatch.md, signoff/pending). ss_cold was the corner of least gain when `make mismatch` was planned. At ss_hot, now the corner of least gain, the same 30 samples (`signoff sim signoff/ampvane.toml trim --corner ss_hot --samples 30` on commit 83b045d, extracted core, each sample trimmed on its own) give a mean of 19.92 dB and a sigma of 0.72 dB, from 18.43 to 22.63 dB, none under 18 dB and 2 outside 19 to 21.5 dB; 16 of the 30 end the search at step 0 or 7, and the high band edge falls to 17.90 dB in the worst sample.
