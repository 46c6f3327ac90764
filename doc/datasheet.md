# Ampvane 5.2 GHz receive front end

Ampvane converts one I path of a 5 GHz receiver from the antenna balun down to a 600 to 800 MHz IF. It is built in IHP SG13G2 from sg13_lv MOS devices only and runs from 1.08 to 1.32 V over -40 to 85 C. A differential cascode LNA with a 4-bit tank bank drives a common-source buffer, a current-bleeding Gilbert mixer and an IF load of resistors and PMOS sources. Every stage is biased from a 50 uA reference, and a small serial register sets the tank code.

The mixer's transconductor runs at about 35 mS, and PMOS bleed sources take about half of its current before the switching quad. The quad then switches about 2 mA per tail. Beside each 254 Ohm load resistor a PMOS source carries the part of the quad current that the resistor does not, and a common-mode loop holds the IF about 0.3 V below vdd, so the conducting quad device keeps its drain above its tail at the LO peak. The LNA, the buffer and the transconductor take their currents from a constant-gm core of short devices under cascodes, on the same rppd resistor as the LNA's and the buffer's loads, so their gm x R holds within 2% over temperature and the resistor corner. The IF load resistors are rsil, whose resistance rises with temperature by about as much as the quad's rising output conductance takes from the IF, so the mixer's own gain holds within 0.3 dB from -40 to 85 C. A 3-bit trim of the core resistor sets the gain at test, and after a trim at 27 C and 1.20 V the chain gives 19.25 dB at ss_hot to 20.44 dB at ff_cold (results table below).

Figures below name the run that made them and say what was simulated. "Extracted" means the drawn mixer core extracted with capacitance only and the other blocks as schematics, which is what every sign-off bench simulates. "Model" means the Verilog-A block model, fitted at each corner from transistor sweeps of the extracted chain.

## Pins

| Pin | Direction | Level | Impedance |
|---|---|---|---|
| rf_p, rf_n | input | 5.15 to 5.35 GHz, DC-blocked on chip | 100 Ohm differential |
| lo_p, lo_n | input | 4.4 to 4.6 GHz, 0 dBm available from 100 Ohm differential | 100 Ohm per side to vss |
| if_p, if_n | output | 600 to 800 MHz, DC 0.79 to 1.05 V over the corners at the operating point, 0.27 to 0.29 V below vdd | 254 Ohm (rsil) per side to vdd, with a PMOS source beside each |
| iref | input | 50 uA into the pin | diode-connected NMOS, 0.44 V at tt, 0.41 to 0.50 V over the corners |
| code0..code3 | input | CMOS levels, code3 the most significant bit, 8 after reset | inverter gates |
| trim0..trim2 | input | CMOS levels, trim2 the most significant bit, 4 after reset, a higher step more gain | gates of the core resistor's trim switches |
| vdd, vss | supply | 1.08 to 1.32 V | 14.2 mA at tt, LO drive excluded |

The levels come from these runs: the supply current from the chain bench (in the sign-off run of the results table), the IF levels from the start-up bench's operating point with the LO off in the same run, and the iref voltage from the same operating point (0.41 V at ff_cold to 0.50 V at ss_cold). The 200 Ohm LO load and its return loss are arithmetic on the termination.

The tank-code register is a separate logic block whose code[3:0] drive code3..code0 and whose trim[2:0] drive trim2..trim0.

| Register port | Direction | Function |
|---|---|---|
| sclk | input | serial clock up to 50 MHz, data taken on the rising edge |
| sdata | input | serial data, seven bits in the order code[3], code[2], code[1], code[0], trim[2], trim[1], trim[0] |
| le | input | the rising edge copies the seven shifted bits to code and trim; it must rise at least 10 ns after the last rising sclk, and sclk must not rise again until 10 ns after it |
| rst_n | input | low clears the shift register and sets code to 8 and trim to 4, asynchronously |
| code[3:0] | output | tank code to the bank (code3..code0) |
| trim[2:0] | output | trim step to the bias core (trim2..trim0) |

To load code 3 with trim step 6, the host shifts 0, 0, 1, 1, 1, 1, 0 on seven rising edges of sclk and raises le at least 10 ns after the last of them. The gain settles within about 65 ns of le, because a new trim step moves the bias core's current with a time constant of about 22 ns.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V, through 1 nH and 0.5 Ohm of package in every bench |
| Temperature | -40 to 85 C |
| RF source | 100 Ohm differential (50 Ohm per side), 50 fF of pad per pin |
| LO | 0 dBm available from 100 Ohm differential, 4.4 to 4.6 GHz |
| IF load | 1 kOhm and 200 fF differential |
| Reference | 50 uA into iref |

The five corners of the sign-off are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs) and ss_hot_bcs (1.08 V, 85 C, bcs). Thirteen more crossings of process, supply, temperature and passives are run outside CI by `make crossings`. On commit 26c5f54 every crossing kept its trimmed gain within 19.23 to 20.48 dB at 5.2 GHz and over 18.67 dB at both band edges (doc/crossings.md).

## Using it

After power-up, rst_n must be pulsed low once so that the register holds code 8 and trim step 4. The production trim is chosen at 27 C and 1.20 V. The chain's AC gain to the transconductor gates is read at all 16 codes at step 4 and the highest is kept (the lower code on a tie). Then the conversion gain is measured at that code over the trim steps, and the step nearest 20.25 dB is kept (the lower step on a tie). One step is 0.57 to 0.65 dB. In the sign-off run the corners chose steps 1 to 3, and the crossings steps 1 to 4, so the range leaves at least one step below and three above. The bias starts by itself from iref.

At the operating point the IF outputs sit at 0.92 V at tt, 0.79 to 0.81 V at 1.08 V and 1.05 V at ff_cold (start-up bench), so the next stage must accept that common mode or couple through capacitors. The IF common-mode loop holds that level within about 20 mV of vdd less its reference drop, and it takes about 45 ns to settle within 2 mV after the LO starts. A next stage that loads the IF in common mode (a resistor to ground, say) moves the sources' current and not the level, up to the point where the sources run out of current. The LO is terminated on chip at 100 Ohm per side to ground, which is a 200 Ohm differential load and about -9.5 dB of return loss to a 100 Ohm LO driver. The LO drive is the chain's largest lever on gain and linearity, and a weaker LO costs conversion gain.

## Results at each corner

<!-- results table: generated by doc/datasheet_results.py, do not edit by hand -->
| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | Limit | From |
|---|---|---|---|---|---|---|---|
| Conversion gain after trim (dB) | 20.15 | 19.25 | 19.40 | 20.44 | 19.31 | at least 18 | extracted |
| Tank code chosen by the trim at 27 C and 1.20 V | 7 | 3 | 3 | 11 | 11 |  | extracted |
| Trim step chosen at 27 C and 1.20 V | 2 | 1 | 1 | 3 | 2 | 1 to 6 | extracted |
| Gain after trim at 5.15 GHz, LO 4.4 GHz, 750 MHz IF (dB) | 19.93 | 18.93 | 19.15 | 20.26 | 19.08 | at least 18.5 (design target) | extracted |
| Gain after trim at 5.35 GHz, LO 4.6 GHz, 750 MHz IF (dB) | 19.47 | 18.69 | 18.83 | 19.92 | 18.75 | at least 18.5 (design target) | extracted |
| Conversion gain at code 8 and trim step 4 (dB) | 21.09 | 19.26 | 19.44 | 20.60 | 20.28 |  | extracted |
| Quad current per tail after trim (mA) | 2.13 | 2.01 | 1.93 | 2.25 | 2.15 |  | extracted |
| Supply current after trim, LO drive excluded (mA) | 13.21 | 11.62 | 9.98 | 15.08 | 15.53 |  | extracted |
| Conversion gain at code 8 and step 4, chain bench (dB) | 21.09 | not run | not run | not run | not run | at least 18 at tt | extracted |
| Gain from the transconductor gates to the IF (dB) | 7.29 | not run | not run | not run | not run |  | extracted |
| Quad current per tail (mA) | 2.16 | not run | not run | not run | not run |  | extracted |
| Supply current, LO drive excluded (mA) | 14.19 | not run | not run | not run | not run | at most 17 at tt | extracted |
| Input S11, worst from 5.15 to 5.35 GHz (dB) | -17.56 | -23.13 | -17.58 | -13.66 | -19.36 | at most -10 | extracted |
| LNA noise figure at 5.2 GHz (dB) | 2.44 | 2.93 | 2.09 | 1.90 | 2.67 | at most 5 | extracted |
| LNA Rollett K, least to 20 GHz | 15.38 | 14.48 | 20.09 | 18.10 | 13.35 | at least 1 | extracted |
| LNA common-mode mu, least to 20 GHz | 1.024 | 1.020 | 1.019 | 1.029 | 1.027 | at least 1 | extracted |
| Bias start-up error (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at most 2 | extracted |
| Overshoot after a 10% iref step (%) | 0.8 | 0.1 | 0.6 | 2.1 | 3.7 | at most 25 | extracted |
| IF common mode at the operating point, LO off (V) | 0.919 | 0.786 | 0.807 | 1.048 | 0.802 |  | extracted |
| iref pin at the operating point (V) | 0.440 | 0.479 | 0.499 | 0.406 | 0.479 |  | extracted |
| IF loop phase margin (degrees) | 78.3 | 78.0 | 80.0 | 80.6 | 80.0 | at least 45 | extracted |
| IF loop unity-gain frequency (MHz) | 17.9 | 16.4 | 16.8 | 16.6 | 14.1 |  | extracted |
| IIP3, 5.20 and 5.22 GHz (dBm) | -11.51 | -11.54 | -11.43 | -11.54 | -11.91 | at least -14 | model |
| Input 1 dB compression (dBm) | -20.22 | -20.28 | -20.09 | -19.91 | -20.70 |  | model |
| Conversion gain at the trimmed codes (dB) | 20.13 | 19.23 | 19.38 | 20.42 | 19.30 | at least 18 at ss_hot | model |
| Model gain against transistors (dB) | 0.017 | 0.016 | 0.021 | 0.024 | 0.017 | at most 1 | model |
| Code received by the bank through the register | 3 | 3 | 3 | 3 | 3 | the code sent | extracted, register in Icarus |
| Gain through the register against the plain chain (dB) | 0.023 | 0.033 | 0.032 | 0.038 | 0.052 | at most 0.1 | extracted, register in Icarus |
| IF offset before trim, sigma of 30 samples (mV) | 2.74 | not run | not run | not run | not run | at most 25 | extracted |
| Logic bench: failures 0, unknown_outputs 0 | | | | | | see its rows | RTL in Icarus |
| Flow bench: violations 0, setup_slack_ns 5.3157, hold_slack_ns 0.1306, period_ns 20, derate_pct 5 | | | | | | see its rows | routed register |

From `signoff run signoff/ampvane.toml`, whose recorded inputs equal those of commit d119c8c. "Not run" marks a corner where the bench has no row. The offset row runs its samples at tt only, and the logic and flow benches run once.
<!-- end of results table -->

## Linearity

IIP3 is where the fitted tone and third-order lines of a two-tone test (5.20 and 5.22 GHz, at -41, -38 and -35 dBm per tone) cross, on the worse side, and P1dB is the available input power where the conversion gain has fallen by 1 dB. The model's IIP3 meets the specification's -14 dBm at every corner with 2.09 dB to spare, and the transistors' with 1.97 dB. The model splits the third-order products into shares of each block, and the quad and IF load still set the IIP3 at every corner.

| Corner | Codes (tank, trim) | IIP3, transistors (dBm) | IIP3, model (dBm) | P1dB, transistors (dBm) | P1dB, model (dBm) | Quad and IF load's share, model (dBm) |
|---|---|---|---|---|---|---|
| tt | 7, 2 | -11.75 | -11.51 | -20.20 | -20.22 | -8.77 |
| ss_hot | 3, 1 | -11.43 | -11.54 | -20.30 | -20.28 | -8.85 |
| ss_cold | 3, 1 | -10.53 | -11.43 | -20.18 | -20.09 | -7.61 |
| ff_cold | 11, 3 | -11.68 | -11.54 | -19.94 | -19.91 | -7.25 |
| ss_hot_bcs | 11, 2 | -12.03 | -11.91 | -20.70 | -20.70 | -8.79 |
| ff_cold_wcs | 3, 1 | -11.43 | | -18.80 | | |

The transistor figures are from `make twotone` on commit 26c5f54 (doc/twotone.md, extracted core), and the model's from the model bench in the sign-off run of the results table, which fits every block from single-tone chain records. The model of `make twotone` was the earlier one, fitted with the transconductor from a DC sweep, so its ff_cold_wcs figures are left out here. The transistors meet the -12 dBm design target at five of the six cases and miss it at ss_hot_bcs by 0.03 dB (doc/failures/iip3-miss.md). The model lies within 0.25 dB of the transistors except at ss_cold, where it reads 0.90 dB low. At ss_hot_bcs the model bench runs its own transistor two-tone in every sign-off run (-12.03 dBm, 0.12 dB from the model, row model_iip3_agreement).

A designer who needs more input range can take it from the gain: every dB taken away ahead of the transconductor gates raises the input IIP3 by about a dB, because the quad and IF load's share is fixed at the IF.

## Noise

The LNA's noise figure at the tank is given in the results table (noise bench, .noise at 5.2 GHz, code 8, 290 K source). The whole chain's noise figure is an estimate built from .noise runs by `make chain-noise`, with the LO off and the quad at its DC bias, at each corner's trimmed codes (doc/chain_noise.md, commit 479c484, extracted core). It leaves out the switching itself, so it is not a simulation of the mixer's noise.

| Corner | LNA NF (dB) | NF to the transconductor gates (dB) | Chain NF, estimate (dB) | With the image band ahead of the tails (dB) |
|---|---|---|---|---|
| tt | 2.51 | 3.45 | 4.51 | 4.79 |
| ss_hot | 3.05 | 4.23 | 5.58 | 5.84 |
| ss_cold | 2.20 | 3.11 | 4.16 | 4.42 |
| ff_cold | 1.93 | 2.65 | 3.44 | 3.73 |
| ss_hot_bcs | 2.75 | 3.81 | 5.08 | 5.39 |

The LNA column here is at the trimmed code, so it differs from the results table's figure at code 8.

## Supply

The differential IF rejects supply ripple by 73 to 75 dB at 1 MHz and 54 to 61 dB at 100 MHz, referred to the ripple at vdd, at tt, ss_hot and ss_hot_bcs (`make supply` on commit 9fbd74f, doc/supply_steps.md, 10 mV of ripple with the RF on). The IF common mode follows a 1 MHz ripple whole, because the IF load holds it one reference drop below vdd, and carries about three times a 100 MHz ripple, which lies beyond the common-mode loop's 11 to 24 MHz. A next stage should therefore take the IF differentially.

A supply step of +100 or -100 mV with a 1 ns edge leaves every signal-path device in saturation and the IF common mode settled within 15 ns, but the gain first moves by +2.7 to +3.9 dB or -7.3 to -9.5 dB and takes 31 to 46 ns to come within 0.5 dB of its new value in five of the six cases (doc/failures/supply-step-settling.md). The settled gain moves by +0.33 to +0.52 dB and -0.42 to -0.80 dB.

## Register and flow

The register was checked three ways. The logic bench runs the RTL in Icarus against a model of its own, with directed cases (code 3 with trim 6 and code 12 with trim 1, all 128 words, reset in the middle of a shift, reset while le is high, le during reset, le after two bits) and 4000 random operations, and a monitor that counts every unknown output bit at any moment after the first reset. The register bench runs the same RTL inside the analog run through ngspice's d_cosim: a 50 MHz serial host with 200 ps edges and 50 Ohm sources shifts in code 3 and trim 6, and both are read back from the bank's switch gates and the trim pins before the chain's record starts. The flow bench takes the register through the kit's stock OpenROAD flow at a 20 ns clock with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate, early and late. The results table above gives their figures.

The register synthesises to 14 flip-flops with asynchronous reset and four inverters. le is timed as a clock 10 ns after sclk, so the transfer from the shift register to the outputs has about 10 ns of setup and hold slack, and the least setup slack is rst_n's recovery against le.

## Plots

The plots are drawn by doc/plots/plot_figures.py from the sign-off run of the results table (`make plots-from-run`), at every corner on the extracted core. The gain against frequency and the S11 are at code 8, and the compression and two-tone plots at each corner's trimmed code.

![Gain against frequency](plots/gain_frequency.png)

![Gain against tank code](plots/trim_codes.png)

![Compression](plots/compression.png)

![Two-tone](plots/two_tone.png)

![Input match](plots/s11.png)

![LNA noise figure](plots/noise_figure.png)

![Drawn mixer core](plots/mixer_core_layout.png)

## Not met

| Item | Figure | Limit or target | Where recorded |
|---|---|---|---|
| IIP3, stretch (model) | -11.91 dBm worst (ss_hot_bcs), -11.43 dBm best (ss_cold) | at least -10 dBm | doc/failures/iip3-miss.md, signoff/pending |
| IIP3 on transistors | -12.03 dBm at ss_hot_bcs (`make twotone`) | design target -12 dBm | doc/failures/iip3-miss.md, doc/twotone.md |
| Gain over the supply at 27 C | 0.75 to 0.76 dB from 1.08 to 1.32 V after the trim (`make supply-sweep`) | design target 0.5 dB | doc/failures/bias-supply-gain.md, signoff/pending |
| Headroom | 11 of 67 devices under their targets without tones, worst -33 mV (xbias.xmp4 at ss_hot) | 100 mV signal path and replicas, 50 mV bias legs | doc/failures/headroom-bias-legs.md, doc/headroom.md |
| Trimmed gain over mismatch | sigma 0.68 dB at tt and 1.00 dB at ss_cold after each sample's own trim, one sample of 30 at 17.70 dB (`make mismatch`) | 19 to 21.5 dB, and the 18 dB floor | doc/failures/trimmed-gain-mismatch.md, signoff/pending |
| Gain after a supply step | settles within 0.5 dB after 31 to 46 ns in five of six cases (`make supply`) | design target 20 ns | doc/failures/supply-step-settling.md, signoff/pending |
