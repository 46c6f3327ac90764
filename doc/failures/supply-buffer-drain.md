# Buffer gain follows the supply through its drain

Symptom: at tt and 27 C the chain moves about 1 dB per 100 mV of supply. With the long core of commit 4176298 the chain gave 20.85, 22.10 and 23.15 dB at 1.08, 1.20 and 1.32 V (code 7), and with the cascoded core now in the bias generator 20.22, 20.90 and 21.46 dB (code 8). Both are scratch chain records on the schematic core, read over 30 to 50 ns so the IF loop has settled.

Cause: the blocks were separated in two ways, each at 1.08, 1.20 and 1.32 V (tt, 27 C, schematic core). The match deck gave the LNA gain and the gain to the buffer outputs and transconductor gates at 5.2 GHz, and the chain record gave the mixer gain from the gates. The second run held every bias line of rx at its 1.20 V value with ideal sources (NMOS gates against vss, the bleed gate against vdd, the IF reference and the loop's tail as currents), so only the blocks' own supply dependence remained.

| Block, dB per 100 mV (down / up) | Long core | Bias lines held | Cascoded core |
|---|---|---|---|
| LNA, port to tank | -0.30 / +0.24 | -0.08 / +0.06 | -0.15 / +0.12 |
| Tap and buffer, tank to buffer outputs | -0.41 / +0.37 | -0.26 / +0.23 | -0.28 / +0.25 |
| Coupling caps, buffer outputs to gates | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| Mixer and IF load, gates to IF | -0.33 / +0.27 | -0.13 / +0.05 | -0.13 / +0.08 |
| Chain | -1.04 / +0.88 | -0.48 / +0.36 | -0.57 / +0.47 |

With the bias lines held, the buffer is the largest part left, because its common-source devices sit at vdd through the load coils. At 0.13 um their current follows the drain voltage, while the diode replica that sets vb_buf stays near 0.56 V. The DC levels do not carry the supply into the gates. The transconductor gates sat at 0.620, 0.624 and 0.627 V (long core), the buffer outputs about 11 mV below vdd, and the IF common mode 0.277, 0.285 and 0.292 V below vdd. The mixer's own share is the conducting quad device nearer triode at the LO peak when the IF sits lower at 1.08 V.

Attempts, each on a scratch copy of the circuits (tt, schematic core):

1. Buffer devices and their replica both at L = 0.2 um and 0.3 um. The buffer stage still moved -0.37 / +0.32 and -0.33 / +0.28 dB per 100 mV (long core), and the gain to the gates fell by 1.6 dB and 4.0 dB.
2. A cascode on the buffer with its gate made inside the cell, from a unit on vb into a PMOS mirror and an NMOS diode. The unit's drain follows vdd, so the cascode gate moved 73 mV over the supply range, the common-source drain 62 mV, and the current still moved 17%. At 1.08 V the common-source drain sat at 0.22 V, 60 mV over its vdsat.
3. A cascode on the buffer with its gate on vb_casc, the LNA's cascode line. With the bias lines held, the buffer stage moved -0.03 / +0.02 dB per 100 mV. With the cascoded core, and the buffer's replica under a 1/40 cascode on vb_casc in the same way as the LNA's replica, the chain gave 18.62, 19.05 and 19.36 dB (span 0.74 dB against 1.25 dB), with the buffer stage at -0.07 / +0.06 dB per 100 mV. The buffer then ran at its replica's ratio, the gain fell 1.85 dB and the supply current 0.72 mA at 1.20 V.

4. Attempt 3 with the pair and its cascode widened to 54 fingers of 2 um and the tap to a 9.5 um square, the replica's ratio then 54, which puts the buffer back near 1.37 mA a side at tt. The chain gave 21.14, 21.58 and 21.92 dB at code 8 (span 0.78 dB), 0.69 dB over today's at 1.20 V, at the same 14.78 mA. The common-source drains sat 129 mV (ss_cold) to 190 mV (ff_cold) over vdsat at each corner's own supply, and the replica's drain within 35 mV of the main one. At tt on the extracted core S11 was -17.5 dB, the noise figure 2.40 dB, k at least 14.9, mu_cm 1.024 against 1.022 today, and the IF loop's phase margin 78 degrees, and the trim's AC search picked codes 7 (tt), 3 (ss, wcs) and 11 (ss_hot_bcs). At ss_cold on the extracted core (code 3, reset trim) the chain gave 22.40 dB at 5.2 GHz, 22.15 dB at 5.15 GHz and 21.74 dB at 5.35 GHz.

Fix: attempt 3, widened to make up the gain. The buffer's pair is 54 fingers of 2 um under a cascode of the same size on vb_casc, the tap a 9.5 um square, and its replica in the bias generator sits under a 1/54 cascode on vb_casc, so it stays within about 35 mV of the main drains. The chain at tt and 27 C then gives 20.49, 20.92 and 21.26 dB at 1.08, 1.20 and 1.32 V (reset codes, schematic core, chain bench), a span of 0.77 dB, and 19.79, 20.24 and 20.59 dB at ss_cold's process. The 0.5 dB target is still missed. What remains lies in the LNA and in the mixer from its gates, and it is listed in signoff/pending.
