# Wider quad that needed its tail coil retuned

Symptom: the quad at 120 um a device (from 60 um), with the tail level held, gave 0.8 dB more conversion gain and 1.2 dB more output intercept at ss_hot on the schematic core, but nothing on the extracted core: -46.5 against -46.1 dBc of IM3 and 0.1 dB less gain at -38 dBm per tone, ss_hot, tank code 3.

Cause: the wider quad adds its gate-source capacitance to the tails, and the 3 nH tail coil had been tuned on the extracted tails of the 60 um quad, so at 5.2 GHz it no longer resonated them and the tail capacitance took the RF current that the quad should carry.

Fix: the tail coil was tuned again on the extracted core for each width, by the two-tone record at ss_hot. At 120 um, 2.4, 2.0 and 1.7 nH gave 9.4, 9.7 and 9.4 dBm of output intercept against 8.75 dBm before, and 160 um on 1.7 nH gave 9.8 dBm (10.0 dBm with the tail 30 mV lower, 10.2 dBm with the IF drop 40 mV smaller and longer IF sources). The quad is now 160 um a device on a 1.7 nH coil. 200 um on 1.5 nH was worse (9.1 dBm), because the tail then sat under 0.42 V.
