# Tank peak between codes 8 and 9 at tt

Symptom: the first run of the trim bench (`signoff sim signoff/ampvane.toml trim`, all four corners) found, at tt, the highest AC gain to the transconductor gates at code 9 (15.70 dB), with code 8 at 15.65 dB and code 7 at 15.63 dB, so the tank was centred near code 8.7 rather than between codes 7 and 8. Over the corners the search picked codes 5 (ss_hot, ss_cold) to 13 (ff_cold), leaving two codes of room at the top.

Cause: the fixed tank cap (cap_cmim 18.8 um square) had been tuned by an AC run of the LNA at code 8 for a peak at 5.20 GHz. The gain seen at the transconductor gates, with the buffer and the mixer input loading the tank, peaks about one step higher in code.

Fix: the fixed cap became 19.2 um square, about 25 fF (one effective step) more per side. In the same bench after the fix, tt peaks at code 7 (15.81 dB) with code 8 at 15.69 dB, and the corners pick codes 3 to 11. The chain at code 8 gives 20.6 dB at tt, and S11, noise and stability still meet their rows at every corner (signoff run, schematic).
