# Mixer gain falling when hot

Symptom: with the codes held at tank code 7 and trim step 3, the chain at tt gave a mixer gain (transconductor gates to IF) of 6.60, 6.15 and 5.57 dB at -40, 27 and 85 C, and a chain gain of 21.02, 20.56 and 19.86 dB (chain bench, schematic core). The bias holds every main device's gm x R_L within 2% over that range, so after a trim at 27 C the hot corners sit near 18.9 dB, under the 19 dB edge of the window.

Cause: no single part takes the 1.04 dB. We split the mixer gain into four factors whose product is the measured gain, all read from one chain record at each temperature with the channel currents (ids) of the core's devices saved. The transconductor's RF current over the gate voltage gives its gm. The quad's RF channel current over that of the transconductor gives the share that reaches the quad. The quad's IF current over its RF current gives the conversion, and the IF voltage over the IF current gives the load. The capacitive currents at the quad sources fall in the second factor, which is why the conversion can read above 2/pi at -40 C.

| Factor | -40 C | 27 C | 85 C | Change (dB) |
|---|---|---|---|---|
| Transconductor RF gm (mS) | 33.54 | 32.83 | 31.92 | -0.43 |
| RF current reaching the quad (dB) | -2.74 | -2.87 | -3.03 | -0.29 |
| Quad conversion, IF current over tail current (dB) | -3.49 | -3.72 | -3.98 | -0.49 |
| IF load impedance at 700 MHz (Ohm) | 130.5 | 132.0 | 133.2 | +0.18 |
| Mixer gain (dB) | 6.60 | 6.15 | 5.57 | -1.04 |

The parts behind each factor, from the same records:

| Quantity | -40 C | 27 C | 85 C |
|---|---|---|---|
| Transconductor gm at the operating point (mS) | 35.1 | 34.6 | 33.8 |
| Transconductor drain current per side (mA) | 3.24 | 3.45 | 3.73 |
| Transconductor gds per side (mS) | 1.94 | 2.18 | 2.38 |
| Bleed current per side (mA) | 1.12 | 1.29 | 1.54 |
| Bleed share of the RF current (%) | 0.39 | 0.41 | 0.47 |
| Quad current per tail (mA) | 2.12 | 2.16 | 2.19 |
| Quad gm per IF side, time average (mS) | 25.4 | 24.4 | 23.1 |
| Quad gds per IF side, time average (mS) | 1.67 | 1.91 | 2.11 |
| Quad vds, IF common mode less tail (mV) | 455 | 443 | 428 |
| LO at the quad gates, differential peak (V) | 0.503 | 0.505 | 0.506 |
| R_L (Ohm) | 251.8 | 253.7 | 256.1 |
| IF source output resistance (kOhm) | 1.76 | 1.98 | 2.20 |
| IF common mode (V) | 0.929 | 0.923 | 0.914 |

The bleed takes under 0.5% of the RF current, so it plays no part. The transconductor's gm at the operating point falls 3.7% while R_L rises 1.7%, which is the 2% tracking error of the bias, and the rising gds against the tail's RF swing takes another 1%. The RF share reaching the quad falls because the quad's gm falls 9% at a fixed quad current, against a tail coil and tail capacitance that do not move. The conversion loss is the quad's output conductance. It rises 27%, because the quad's overdrive grows and its vds shrinks by 27 mV when hot, and it loads the IF directly, since the tail coil ties the two tails together at the IF. Taking its loading out to first order, as 1 + gds x Z, leaves a conversion of -1.78, -1.76 and -1.82 dB, so the switching itself holds and the LO swing does not move. The load, whose 500 Ohm external share per side does not follow R_L, gives back 0.18 dB.

Attempts, each a chain record at -40, 27 and 85 C at tt with the codes held (schematic core, scratch copies of the circuits):

| Attempt | Mixer gain (dB) | Chain gain (dB) | idd (mA) | iq (mA) | IF common mode (V) |
|---|---|---|---|---|---|
| Today | 6.60, 6.15, 5.57 | 21.02, 20.56, 19.86 | 12.88, 13.73, 14.85 | 2.12, 2.16, 2.19 | 0.929, 0.923, 0.914 |
| 1. LO termination 150 Ohm per side | 6.82, 6.38, 5.81 | 21.26, 20.80, 20.12 | 12.94, 13.80, 14.92 | 2.16, 2.20, 2.23 | 0.929, 0.923, 0.913 |
| 2. Quad current from the core mirror | 6.59, 6.13, 5.56 | 21.09, 20.60, 19.89 | 12.91, 13.77, 14.86 | 1.84, 1.92, 2.07 | 0.930, 0.924, 0.914 |
| 3. Quad at L = 0.18 um, W = 220 um | 7.38, 6.81, 6.13 | 21.60, 21.04, 20.26 | 13.06, 13.93, 15.06 | 2.22, 2.27, 2.31 | 0.929, 0.923, 0.913 |

1. The termination resistors grew from 1.65 to 2.5 um, which lifted the LO at the quad gates to 0.555 V. The gain rose 0.23 dB at every temperature and the slope stayed at -1.0 dB, so a trim at 27 C takes the whole benefit back.
2. The bleed stack's top leg (XMp5) was fed from the core mirror (9 fingers of 20 um at L = 0.5 um), so the quad current rose 12% over the range. The quad's gm then held and the RF share stayed within 0.05 dB, but the larger overdrive softened the switching and the conversion fell 0.64 dB, so the slope did not change. The quad current also came out 0.24 mA low at 27 C.
3. A longer quad at the same W/L, with the replica quad units left as they were, raised the tails by 50 mV and cut the quad's vds to 381 to 405 mV, so its gds grew and the slope worsened to -1.25 dB. The 1 dB more RF share on the schematic comes from the larger quad capacitance tuning with the tail coil, which the extracted core does already.

The runs are in /tmp/helperD/probe/run0, /tmp/helperD/fix1/run, /tmp/helperD/fix2/run and /tmp/helperD/fix3/run.

A fourth attempt, on the load, fixed it.

| Attempt | Mixer gain (dB) | Chain gain (dB) | idd (mA) | iq (mA) | IF common mode (V) |
|---|---|---|---|---|---|
| 4. R_L in rsil, w = 2 um, l = 72 um | 5.85, 6.15, 6.01 | 20.27, 20.56, 20.31 | 12.88, 13.73, 14.85 | 2.12, 2.16, 2.19 | 0.929, 0.923, 0.914 |

4. The load resistors were redrawn in rsil at the same 254 Ohm, so R_L rises about 40% from -40 to 85 C (rsil's +3100 ppm/K against rppd's +170 ppm/K) where it rose 1.7%. R_L is about half of the IF impedance, so the IF impedance rises by about as much as the quad's rising output conductance takes away. The mixer's span fell from 1.04 to 0.30 dB and the chain's from 1.16 to 0.29 dB. What remains is a curve with its top near 27 C, because the quad's loss grows faster when hot while rsil's slope is nearly linear. The quad current, the IF common mode and the supply current do not move, since the common-mode loop holds the IF one reference drop below vdd and the IF sources take the share of the quad current that R_L gives up (about 0.74 mA at -40 C to 1.27 mA at 85 C per side at tt). The run is /tmp/s1/d (schematic core, tt, tank code 7, trim step 3).

Fix: attempt 4 is taken. After the trim at 27 C and 1.20 V the hot corners sit 0.2 to 0.3 dB higher on the extracted core than before (trim bench, all five corners, in the sign-off figures of the README). The quad and IF changes of attempts 1 to 3 were not taken.

We had also proposed to give the transconductor's own current the slope, from 32 core fingers less 112 uA of iref. That proposal was dropped without a run, because a 1% change of iref would then move the transconductor's current by -1.33%, so the 45 and 55 uA iref cases would move the gain by about 0.8 dB against the 0.3 dB design target.
