# Band edges at the slow corners

Symptom: the review saw 18.86 dB at 5.15 GHz and 17.75 dB at 5.35 GHz at ss_cold, code 5, against the 18.5 dB floor at both band edges. With the tank code chosen at 27 C and 1.20 V on the corner's process, and the bias of commit 4176298 at the reset trim step 4, the extracted core at ss_cold gives 18.75 dB at 5.2 GHz (LO 4.5 GHz, IF 700 MHz), 18.47 dB at 5.15 GHz (LO 4.4 GHz) and 18.16 dB at 5.35 GHz (LO 4.6 GHz), both edges at a 750 MHz IF. The droop from 5.2 GHz is small, and the edges miss the floor only because the level at 5.2 GHz is low before the resistor trim.

The code was picked from an AC run of the match deck at every code (highest gain to the transconductor gates at 5.2 GHz) and then read at the corner's own temperature and supply (extracted core, LO port terminated). S11 is the worst from 5.15 to 5.35 GHz at the reset code 8.

| Corner | Code | Gates at 5.15 / 5.20 / 5.35 GHz (dB) | Droop at 5.15 / 5.35 GHz (dB) | Best code at the corner | S11 (dB) |
|---|---|---|---|---|---|
| tt | 7 | 14.31 / 14.48 / 14.38 | -0.17 / -0.10 | 7 | -16.8 |
| ss_hot | 4 | 15.15 / 15.25 / 14.88 | -0.10 / -0.37 | 3 | -22.4 |
| ss_cold | 4 | 12.05 / 12.21 / 12.00 | -0.16 / -0.21 | 5 | -17.2 |
| ff_cold | 13 | 13.12 / 13.16 / 12.67 | -0.04 / -0.49 | 13 | -13.2 |
| ss_hot_bcs | 13 | 14.01 / 14.00 / 13.44 | +0.01 / -0.56 | 11 | -18.2 |
| ff_cold_wcs | 4 | 14.12 / 14.28 / 14.06 | -0.16 / -0.22 | 5 | -14.1 |

Chain records at the same codes (scratch copy of the chain deck, read over 30 to 50 ns after the IF loop has settled):

| Corner, core | 5.20 GHz (dB) | 5.15 GHz (dB) | 5.35 GHz (dB) |
|---|---|---|---|
| ss_cold, extracted | 18.75 | 18.47 | 18.16 |
| ss_hot_bcs, extracted | 21.52 | 21.40 | 20.69 |
| ss_cold, schematic | 18.39 | 18.03 | 18.15 |
| tt, schematic | 22.10 | 21.75 | 21.98 |

Cause: three small parts add at the top edge. The tank's centre moves down by one to two codes from 27 C to 85 C (the best code at the corner's temperature above), so the hot corners lose at 5.35 GHz. With the LO on, the gate gain at 5.35 GHz falls 0.3 to 0.4 dB more than the AC run shows (11.57 against 12.08 dB at ss_cold). The mixer's gain at a 750 MHz IF is about 0.2 dB lower with the LO at 4.4 GHz and 0.1 dB lower at 4.6 GHz (extracted, ss_cold and ss_hot_bcs), and the IF load's roll-off from 700 to 750 MHz is 0.14 to 0.17 dB of that (AC transimpedance at the IF pins). The worst droop is 0.83 dB, at 5.35 GHz at ss_hot_bcs.

Attempts: the buffer's load coil at 2.35 nH in place of 2.5 nH (extracted core, ss_cold, code 4) gave 18.63, 18.33 and 18.08 dB. The droop did not change, and the level fell 0.12 dB, so the coil stays at 2.5 nH. The tank's fixed cap only moves the chosen code, because the trim centres the tank at 5.2 GHz whatever the fixed cap.

Fix: no size change. Both edges hold 18.5 dB at every corner once the trimmed gain at 5.2 GHz is at least 19.4 dB at the corner's own temperature and supply. The floor then rests on the trim and on the gain's tracking over temperature and supply, of which the buffer's part is in the note on the buffer's drain and the supply.
