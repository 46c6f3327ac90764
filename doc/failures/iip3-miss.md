# IIP3 under its design target

Symptom: the first chain gave an IIP3 of -15.3 dBm at tt and -14.1 to -17.3 dBm elsewhere (transistor two-tone, 105 ns records read over the last 50 ns). The revised chain, with the gates at 13.9 dB from half the source EMF before the buffer coil, gave -13.8 dBm at tt at -39 dBm per tone (one two-tone record on the schematic core, IM3 -50.4 dBc, 3:1 slope checked against -33 dBm). With the buffer coil that the extracted core needed, two records of the extracted core at tt give -16.3 and -16.4 dBm at -41 and -38 dBm per tone (IM3 slope 3.1), and `make twotone` on the schematic core gives -15.4 to -19.9 dBm over the corners (doc/twotone.md), all under the -14 dBm row that the model will be held to. The input compression point is -23.9 to -27.9 dBm against about -21 dBm planned.

Cause: the gain ahead of the transconductor gates is near 15 dB at tt on the extracted core (chain bench, 22.96 dB less 7.91 dB), against the 10 dB that the linearity budget allows, because the mixer gives only 7.9 dB from its gates to the IF at tt (chain bench, extracted core) against the 10.5 dB planned. At -39 dBm the IM3 at the gates is 67 dBc down, so the mixer sets the IIP3.

Attempts, each one two-tone record at tt at -39 dBm per tone (schematic core, buffer coil in): the tail 80 mV higher made the IM3 1 dB worse; the tail 60 mV lower made it 0.8 dB better and the gain 0.5 dB higher but leaves the transconductor under 100 mV of margin at ss_hot_bcs; a 200 Ohm LO termination gave 0.7 dB; a 50 Ohm termination 1.5 dB worse; a transconductor 25% narrower moved the mixer's own IIP3 by 0.4 dB. None reaches the 3 to 5 dB needed, so the circuit stays as it is, and the mixer's gain and its quad and IF share of IM3 are the next work, before the model is fitted.

The block model now measures the row (`signoff sim signoff/ampvane.toml model`, extracted core, every corner): IIP3 -17.2 dBm at tt, -18.1 at ss_hot, -14.5 at ss_cold, -14.4 at ff_cold and -16.6 at ss_hot_bcs, with the gain within 0.03 dB of the transistors. Its fitted shares, each referred to the input, show where the IM3 comes from: the quad and IF load give -13.6 to -18.1 dBm, the transconductor -4.0 to +4.6 dBm (with an expanding sign at three corners, so it partly cancels the buffer), the buffer -0.8 to -5.3 dBm and the LNA +1 dBm or more. The quad and IF share alone is under the row at every corner but ff_cold, so no change ahead of the gates can reach -14 dBm. The share scales with the IF swing that the quad can carry above its tail, which the plan's PMOS sources at the IF outputs (carrying part of the quad current, so that R_L can rise without lowering the IF) would raise. That change comes after the specification stands, so the row stays unmet with its best figure.

`make twotone` on the extracted core now gives -14.0 dBm at ff_cold, -15.1 at ss_cold, -16.9 at ss_hot_bcs, -17.4 at tt and -18.7 at ss_hot (doc/twotone.md), and the schematic-core figures above are superseded. The model lies within 0.6 dB of each.
