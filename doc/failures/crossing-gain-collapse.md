# Trimmed gain collapsing at the corner crossings

Symptom: the first chain, with rsil loads and fixed-current bias, met its gain row at its four corners, but the trim bench run at 14 crossings of MOS, resistor and capacitor corners, supply and temperature spread the trimmed gain from 14.4 to 23.8 dB. Seven crossings fell under 18 dB, the worst at ss, 1.08 V, -40 C with bcs passives.

Cause: three effects moved the gain's two factors apart. rsil's +3100 ppm/K and its process corner moved every load with no matching move in gm. The bias replicas sat 0.3 to 0.45 V above their main devices' drains, so at 1.08 V the stage currents fell to 78 to 85% of their values at tt.

Fix: rppd loads in the LNA tank, the buffer and the IF load, and a constant-gm core on rppd for the LNA, the buffer and the transconductor, with replicas at their mains' drain voltages for the LNA (cascode replica) and the transconductor (tail-voltage replica). `make crossings` on the drawn core now gives the figures in doc/crossings.md, and the five locked corners give 19.6 to 23.2 dB after trim (trim bench in `signoff run signoff/ampvane.toml`, extracted mixer core). Before the buffer coil, the process and resistor corners at 27 C and 1.20 V moved the trimmed gain by only 0.7 dB (21.6 to 22.3 dB, schematic core, trim bench on a scratch configuration). The buffer coil's loss does not follow the rppd corner, so at tt the resistor corner now moves the gain from 21.84 dB (wcs) to 24.19 dB (bcs) after trim, and the bcs crossing sits 0.7 dB over the window's top (doc/crossings.md). A 2-bit trim of the core resistor, chosen at 27 C and 1.20 V, would take that part out. It is not built in this work, so the register carries the tank code alone for now.
