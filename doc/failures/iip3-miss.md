# IIP3 under its design target

Symptom: until the IF sources were built, IIP3 missed the specification's -14 dBm at every corner: the block model gave -14.4 to -18.1 dBm and `make twotone` -14.0 to -18.7 dBm on transistors (extracted core, commit 18178e4). With the IF sources, their loop, the wider quad and 1.5 dB less gain ahead of the mixer, the model's row is met at every corner (-12.9 dBm worst, at ss_hot, in the sign-off run), but the transistor two-tone missed the design target of -12 dBm, which keeps 2 dB over the limit, at five of its six cases. On the present design it misses only at ss_hot_bcs, by 0.03 dB (doc/twotone.md).

Cause: the earlier chain's third-order products rose from -71.7 dBc at the transconductor gates to -43.2 dBc in the IF current, because the conducting quad device sat 224 mV inside triode at its LO peak with the IF at 0.66 V, and the IF swing moved its drain. Holding the IF 0.3 V below vdd took most of that out. What is left is shared out about evenly over three places at ss_hot, measured in two-tone records at -38 dBm per tone (schematic core, the 60 um quad with the loop in place): the transconductor's current (-54 dBc), which carries the tail's RF swing through the device's output conductance, the tail network (-48 dBc entering the quad) and the quad itself (-45 dBc in the IF current). A transconductor alone at ss and 85 C with its drain held gives -74 dBc at the same drive, and -65 dBc once 27 mV of tail swing per side is added. The output intercept is then near 9.5 to 10.6 dBm at tt and the hot corners, and the trimmed gain at ss_hot (22.5 dB) is 3.8 dB over the gain at ss_cold (18.7 dB), which holds the 18.5 dB floor of the plan, so the hot corners cannot take more gain out.

Attempts on the part that limits, each a two-tone record at -38 dBm per tone on the extracted core at ss_hot, tank code 3, with the output intercept it gave (input intercept plus gain). The first five were made on the 60 um quad with the loop in place, which gave 8.75 dBm:

- IF drop 40 mV smaller: 8.75 dBm; 40 mV and 120 mV larger: worse (doc/failures/if-drop-resistor-corner.md).
- Tail 25 mV lower or higher through the quad-gate replica: 8.87 and 8.58 dBm.
- LO coupling caps 40 um square (15% more LO at the gates): 8.80 dBm; LO termination of about 210 Ohm a side: 8.72 dBm.
- A 0.4 pF cap from each IF output to vss against the LO ripple: 8.28 dBm, 1 dB less gain.
- 28% more quad current (less bleed): no better, 0.3 dB less gain, because the tail falls.
- Quad of 120 um and 160 um a device with the tail coil retuned: 9.4 to 9.8 dBm (doc/failures/quad-width-tail-coil.md), kept at 160 um on 1.7 nH.
- IF sources of 400 um by 0.3 um with the drop 40 mV smaller: 10.2 dBm; kept at 500 um by 0.3 um.
- The loop slowed under the two-tone beat: 2 dB of extrapolated IIP3 at ss_hot_bcs (doc/failures/if-loop-two-tone-beat.md).

Where it stands: `make twotone` on commit 26c5f54 (extracted core, short-device bias core, rsil IF load, trim at 27 C and 1.20 V) gives -11.75 dBm at tt, -11.43 at ss_hot, -10.53 at ss_cold, -11.68 at ff_cold, -12.03 at ss_hot_bcs and -11.43 at ff_cold_wcs (doc/twotone.md). Five of the six cases now meet -12 dBm, and ss_hot_bcs misses it by 0.03 dB. Its IM3 slope of 3.13 says that fifth-order terms already count at -35 dBm per tone, which the three-level fit reads as a lower intercept. On commit d315d04, before the short-device core, the same target gave -12.37 to -13.44 dBm at five cases, with the hot corners trimmed about 2 dB higher in gain. The rest of the way at ss_hot_bcs is the quad and IF load's share of the IIP3 (-10.3 dBm referred to the input, model bench), which the attempts above could not raise further.
