# Trimmed gain spread by mismatch

Symptom: `make mismatch` on commit 26c5f54 (doc/mismatch.md, merged extracted core) trimmed each of 30 mismatch samples on its own at 27 C and 1.20 V, and still found a sigma of 0.68 dB at tt and 1.00 dB at ss_cold, with 2 samples outside 19 to 21.5 dB at each corner and one at 17.70 dB at ss_cold, under the 18 dB floor. Before the trim the samples spread from 16.59 to 25.02 dB at tt (sigma 1.84 dB), while the trim reaches about 2.4 dB down and 1.8 dB up from step 4 in steps of about 0.6 dB. The search ended at step 0 or step 7 for 13 of the 29 samples with a figure at tt and 15 of 29 at ss_cold, each a design failure. Two samples gave no figure: at tt sample 27 the AC search's operating point did not converge, and at ss_cold sample 16 (untrimmed 24.1 dB) the IF common mode had not settled within 2 mV in the read window.

At ss_hot, the corner of least trimmed gain, the same 30 samples (`signoff sim signoff/ampvane.toml trim --corner ss_hot --samples 30` on commit 83b045d) give a sigma of 0.72 dB, 18.43 to 22.63 dB, 16 samples at an end step, and 17.90 dB at 5.35 GHz in the worst sample.

Cause: the bias core's current. The chain bench and the start-up bench were run on the same 30 samples at tt (`signoff sim signoff/ampvane.toml chain --corner tt --samples 30` and the same for startup, commit f07d5b1, whose circuits equal those of commit 26c5f54). The supply current spread from 10.83 to 17.85 mA, and the LNA, buffer and transconductor currents each by a sigma of 11 to 12.5% of their mean. Those three currents follow one another (correlation 0.78 to 0.84) and the bias generator's own current (sigma 7.1%), and each correlates with the chain gain by 0.90 to 0.94, so one common term sets most of the spread. The quad current, which follows iref through its own replica, spreads as much but does not follow the gain (correlation -0.13). The common term is the constant-gm core, whose devices are small for matching (Mc1 2 um by 0.13 um, Mc2 8 um by 0.13 um) while the core resistor drops only about 0.1 V, so a threshold difference of a few mV between Mc1 and Mc2 moves the core current by several percent. The 1/40 replicas of each stage add a smaller part of their own.

Attempt 1, a scratch copy of the circuits (not taken): the core devices, their cascodes, the core's PMOS mirror and cascode, the core resistor and the trim branches scaled four times in width, so that the core runs four times the current at the same density and voltage, with every other mirror leg unchanged. The schematic chain at tt and the reset codes fell from 20.92 to 19.03 dB with the supply current from 14.22 to 13.04 mA, and the start-up bench's operating point did not converge, so the core's cascode-gate leg and start-up must be resized with it before its mismatch can be measured.

Fix: not made. Larger core devices at the same current density, with the cascode-gate leg and the start-up sized with them, should halve the common term for four times the area and about 0.3 mA, and larger replicas would take the rest. Until then the spread stands in signoff/pending (trimmed_gain_mismatch).
