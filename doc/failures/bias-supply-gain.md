# Chain gain moves with the supply after the cascoded core

Symptom: at tt and 27 C with the reset codes, the chain gave 19.66, 20.34 and 20.90 dB at 1.08, 1.20 and 1.32 V (chain bench, schematic core), so the gain moves 1.25 dB against the 0.5 dB the design asks for. Over the same supplies the match bench gave an LNA gain of 19.99, 20.17 and 20.31 dB and the chain's mixer gain was 6.19, 6.33 and 6.43 dB. The remaining 0.68 dB lies between the LNA tank and the transconductor gates.

Cause: the core itself now holds within 1.7% (46.8 to 47.6 uA from 1.08 to 1.32 V, operating point), and every replica leg follows it to 0.1%. The buffer's common-source devices sit at vdd through their load coils, while their replica is a diode near 0.56 V. At 0.13 um the drain voltage moves the current, so the buffer's main current rises 11.8% (1.26 to 1.40 mA a side) and its gm x R_L by 7.3%. The LNA input pair rises 2.7% and the transconductor 2.8%, because the LNA's cascode gate leg (XMpc) has no mirror cascode (vb_casc sits about 0.9 V up) and each replica's drain follows its main device only to within a few tens of mV.

Attempts, each an operating point and a chain sweep over 1.08, 1.20 and 1.32 V at tt (schematic core):

1. The short core (Mc1 2 um, Mc2 8 um in four fingers, L = 0.13 um) with a 0.13 um cascode on Mc2 alone. The core current rose 12% over the supply range, because the cascode's own DIBL carried the supply change into Mc2's drain.
2. Cascodes of L = 1 um on both Mc1 and Mc2 from one gate, and a PMOS mirror at L = 2 um. The core moved 4.7%, because the mirror's diode side keeps a fixed vds while its other side sees vdd less Mc1's gate voltage, and that ratio moved 1.4%. The chain moved 3.9 dB, 2.7 dB of it in the mixer: XMn4, still the long device of the old core, drew far more of the IF reference from the short core's higher gate voltage and pulled the IF down.
3. Low-voltage cascodes on every mirror device from one gate 0.62 V below vdd, and XMn4 made a narrow copy of Mc1 under its own cascode (the bias generator as it now stands). The core moved 1.7% and the chain 1.25 dB.

Fix: the bias generator keeps attempt 3. The buffer's share was then taken out by a cascode on the buffer and on its replica (see the note on the buffer's drain and the supply), which brought the chain's span at tt to 0.77 dB. The supply target is recorded as missed in signoff/pending.
