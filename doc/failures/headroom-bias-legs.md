# Bias legs and the quad under 100 mV of headroom

Symptom: `make headroom` (doc/headroom.md, schematic) lists 16 of 39 MOS devices under 100 mV of vds over vdsat at some corner. Three groups:

- The quad falls to about -210 mV near the LO peak, where the device that is on carries the whole tail current at a vds near 0.11 V. That is a switch in its on state and is how the plan's quad limit (0.15 V of vds at the LO peak) reads too.
- The PMOS legs that feed the cascode-gate replica and the quad-gate replica (xmpc, xmp4) go into triode at 1.08 V and 85 C. Their currents fall by up to 20% against their mirror ratio (operating point, schematic), which lowers the cascode and tail levels at those corners.
- The LNA input pair (84 mV at ss_cold), the transconductor and its replicas (about 50 mV at ss_hot_bcs) and the bleed stack's quad unit and level shift at ss_hot_bcs.

Cause: at 1.08 V the quad gate bias must sit near 0.95 V (tail plus a quad gate-source voltage), which leaves a PMOS source above it about 0.13 V. The widest fingers (10 and 12 um, near weak inversion) lowered vdsat from about 0.2 V to 0.15 V and gained 10 to 15 mV.

Fix: partial. Wider quad devices (30 fingers) lowered their gate-source voltage, and the tail replica rose 30 mV for the transconductor. The rest stays recorded in doc/headroom.md as missed targets.

On commit 26c5f54 (short-device core, cascoded buffer, rsil IF load, merged extracted core), `make headroom` lists 11 of 67 devices under their targets without tones and 13 with two tones (doc/headroom.md). The signal path holds 100 mV everywhere without tones, and the buffer pair falls to 94 mV at ss_cold with tones. The PMOS legs xmp4 and xmpc are still the worst, at -33 mV (ss_hot) and -10 mV (ss_hot_bcs), for the reason above. The IF sources keep 44 to 96 mV without tones against 100 mV, and -2 mV at the IF crest at ss_hot_bcs against 0 mV. The rsil loads rise about 40% in resistance from -40 to 85 C and take less of the quad current when hot, so the sources carry more of it and their vdsat grows into the fixed 0.28 V that the loop leaves them (the sources' currents were not read out in these runs). The bias leg xmsh keeps 37 mV at ss_hot_bcs against 50 mV. The replicas of the transconductor and the quad (xmrg, xmsg, xmsq at ss_hot_bcs, xmrq at tt and ff_cold) and the cascode replicas xmrc and xmrbc at ff_cold sit between 52 and 96 mV against 100 mV.
