# Gain lost when the drawn mixer core replaced the schematic

Symptom: with the extracted core (capacitance only) in every bench, the trim bench gave 16.1 dB after trim at ss_cold and 20.1 dB at tt, against 18.8 and 22.4 dB with the schematic core (`signoff sim signoff/ampvane.toml trim`, both at 6.5 nH of tail coil). The gain from the transconductor gates to the IF fell by 1.4 dB at tt and the gain ahead of the gates by 0.9 dB.

Cause: the extracted core has about 205 fF of wiring on each tail, 40 fF on each transconductor gate and 58 fF on each IF node. The tail capacitance detunes the tail coil, and the gate capacitance loads the buffer, whose output pole already sat near 3 GHz.

Fix: the tail coil was resized on the extracted core to 3 nH (chain bench at tt, 2.5 to 4.5 nH tried, 3 nH best), and a 2.5 nH coil across each buffer load tunes out the gates and their wiring (2, 2.5 and 3 nH tried). The five corners then give 19.6 to 23.2 dB after trim on the extracted core. The buffer coil adds about 2.4 dB ahead of the transconductor, which costs IIP3 (see the note on the IIP3 miss).
