# Stage gm against the core's gm, and the trimmed-gain window

Symptom: the constant-gm core holds its own gm near 1/R, but the main devices' gm does not follow it within the 5% the design asked for. In an operating point of the rx (schematic, five corners) the ratio of the LNA input device's gm to the core's was 71.5 at tt, 81.1 at ss_hot, 60.1 at ss_cold and ff_cold, and 81.9 at ss_hot_bcs, and the buffer and transconductor moved the same way (about -16% cold and +13% hot). Over the five corners the chain is lowest at ss_cold, 19.6 dB after trim on the extracted core against 23.2 dB at tt (`signoff run signoff/ampvane.toml`), and over the crossings it spans 19.6 to 24.2 dB, above the 19 to 23.5 dB window at tt_hot, tt_res_bcs and tt_cap_wcs (`make crossings`, doc/crossings.md).

Cause: at -40 C the core's current falls by about 38% for the same gm, because the long devices' mobility rises. The 0.13 um main devices, near velocity saturation, do not gain that mobility back, so their gm falls with the current.

Attempts, each a run of the trim bench on a scratch configuration at the five locked corners (schematic core):

1. Core devices at L = 2 um in strong inversion (gm/ID near 8): the ratio as above, trimmed gain 18.9 to 22.1 dB before the buffer coil.
2. Core devices four times wider, in moderate inversion: ratios 40.8, 46.3, 35.3, 34.5 and 46.0, the same ±14% spread.
3. Half the core resistor in rsil, whose +3100 ppm/K raises the core's gm at cold: ss_cold rose to 21.8 dB, but ff_cold rose to 25.2 dB, so the spread grew from 3.1 to 3.8 dB and the core no longer sits on the loads' resistor type.

A core at L = 1 um and a higher cascode level moved ss_cold by 0.1 dB. We kept the core of attempt 1, as the design asks. The row (at least 18 dB) holds with 1.6 dB to spare at ss_cold, and the window is missed by up to 0.7 dB at the top.
