# Ampvane 5.2 GHz receive front end

Ampvane converts one I path of a 5 GHz receiver from the antenna balun down to a 600 to 800 MHz IF. It is built in IHP SG13G2 from sg13_lv MOS devices only and runs from 1.08 to 1.32 V over -40 to 85 C. A differential cascode LNA with a 4-bit tank bank drives a common-source buffer, a current-bleeding Gilbert mixer and an IF load of resistors and PMOS sources. Every stage is biased from a 50 uA reference, and a small serial register sets the tank code.

The mixer's transconductor runs at about 35 mS, and PMOS bleed sources take about half of its current before the switching quad. The quad then switches about 2 mA per tail. Beside each 250 Ohm load resistor a PMOS source carries the part of the quad current that the resistor does not, and a common-mode loop holds the IF about 0.3 V below vdd, so the conducting quad device keeps its drain above its tail at the LO peak. The LNA, the buffer and the transconductor take their currents from a constant-gm core on the same rppd resistor as their loads, so their gains follow their loads over the resistor corner. Over temperature and supply they do not yet, and after trim the chain gives 18.7 dB at ss_cold to 22.5 dB at ss_hot (results table below).

Figures below name the run that made them and say what was simulated. "Extracted" means the drawn mixer core extracted with capacitance only and the other blocks as schematics, which is what every sign-off bench simulates. "Model" means the Verilog-A block model, fitted at each corner from transistor sweeps of the extracted chain.

## Pins

| Pin | Direction | Level | Impedance |
|---|---|---|---|
| rf_p, rf_n | input | 5.15 to 5.35 GHz, DC-blocked on chip | 100 Ohm differential |
| lo_p, lo_n | input | 4.4 to 4.6 GHz, 0 dBm available from 100 Ohm differential | 100 Ohm per side to vss |
| if_p, if_n | output | 600 to 800 MHz, DC 0.76 to 1.06 V over the corners with the LO on, 0.25 to 0.32 V below vdd | 250 Ohm per side to vdd, with a PMOS source beside each |
| iref | input | 50 uA into the pin | diode-connected NMOS, about 0.44 V at tt |
| code0..code3 | input | CMOS levels, code3 the most significant bit, 8 after reset | inverter gates |
| vdd, vss | supply | 1.08 to 1.32 V | 15.9 mA at tt, LO drive excluded |

The levels come from these runs: the supply current from the chain bench (in the sign-off run of the results table), the IF levels with the LO on from the model bench's sweep at -36 dBm in the same run, and the iref voltage from an operating point at tt with the LO port terminated (0.440 V, a scratch deck of rx_bench.sp under `signoff sim`, extracted core). The 200 Ohm LO load and its return loss are arithmetic on the termination.

The tank-code register is a separate logic block whose code[3:0] drive code3..code0.

| Register port | Direction | Function |
|---|---|---|
| sclk | input | serial clock, up to 50 MHz, data taken on the rising edge |
| sdata | input | serial data, code[3] first |
| le | input | the rising edge copies the four shifted bits to code |
| rst_n | input | low clears the shift register and sets code to 8, asynchronously |
| code[3:0] | output | tank code to the bank |

To load code 3, the host shifts 0, 0, 1, 1 on four rising edges of sclk and then raises le.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V, through 1 nH and 0.5 Ohm of package in every bench |
| Temperature | -40 to 85 C |
| RF source | 100 Ohm differential (50 Ohm per side), 50 fF of pad per pin |
| LO | 0 dBm available from 100 Ohm differential, 4.4 to 4.6 GHz |
| IF load | 1 kOhm and 200 fF differential |
| Reference | 50 uA into iref |

The five corners of the sign-off are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs), ff_cold (1.32 V, -40 C, bcs) and ss_hot_bcs (1.08 V, 85 C, bcs). Thirteen more crossings of process, supply, temperature and passives were run outside CI (doc/crossings.md).

## Using it

After power-up, rst_n must be pulsed low once so that the register holds code 8. The production trim then chooses the tank code at 27 C and 1.20 V: the chain's AC gain to the transconductor gates is read at all 16 codes, the highest is kept (the lower code on a tie), and that code is shifted in. The bank's step is small next to the tank's bandwidth, so the chosen code loses under 0.01 dB against the best tuning (doc/error_budget.md). The bias needs no trim and starts by itself from iref.

With the LO running, the IF outputs sit at 0.91 V at tt, 0.76 to 0.82 V at 1.08 V and 1.06 V at ff_cold (mean of the running chain in the model bench's sweep at -36 dBm), so the next stage must accept that common mode or couple through capacitors. The IF common-mode loop holds that level within about 20 mV of vdd less its reference drop, and it takes about 30 ns to settle after the LO starts. A next stage that loads the IF in common mode (a resistor to ground, say) moves the sources' current and not the level, up to the point where the sources run out of current. The LO is terminated on chip at 100 Ohm per side to ground, which is a 200 Ohm differential load and about -9.5 dB of return loss to a 100 Ohm LO driver. The LO drive is the chain's largest lever on gain and linearity, and a weaker LO costs conversion gain.

## Results at each corner

<!-- results table: generated by doc/datasheet_results.py, do not edit by hand -->
| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | Limit | From |
|---|---|---|---|---|---|---|---|
| Conversion gain after trim (dB) | 22.18 | 22.52 | 18.68 | 20.91 | 21.62 | at least 18 | extracted |
| Tank code picked by the trim | 7 | 3 | 5 | 13 | 11 |  | extracted |
| Conversion gain at code 8 (dB) | 22.04 | 21.05 | 17.49 | 20.22 | 21.21 |  | extracted |
| Conversion gain at code 8, chain bench (dB) | 22.04 | not run | not run | not run | not run | at least 18 at tt | extracted |
| Gain from the transconductor gates to the IF (dB) | 7.91 | not run | not run | not run | not run |  | extracted |
| Quad current per tail (mA) | 2.29 | not run | not run | not run | not run |  | extracted |
| Supply current, LO drive excluded (mA) | 15.88 | not run | not run | not run | not run | at most 17 at tt | extracted |
| Input S11, worst from 5.15 to 5.35 GHz (dB) | -16.87 | -22.47 | -17.22 | -13.24 | -18.32 | at most -10 | extracted |
| LNA noise figure at 5.2 GHz (dB) | 2.33 | 2.69 | 2.27 | 1.93 | 2.48 | at most 5 | extracted |
| LNA Rollett K, least to 20 GHz | 14.24 | 12.48 | 22.18 | 18.81 | 12.02 | at least 1 | extracted |
| LNA common-mode mu, least to 20 GHz | 1.022 | 1.018 | 1.018 | 1.028 | 1.026 | at least 1 | extracted |
| Bias start-up error (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at most 2 | extracted |
| Overshoot after a 10% iref step (%) | 0.6 | 0.0 | 0.3 | 1.0 | 0.0 | at most 25 | extracted |
| IIP3, 5.20 and 5.22 GHz (dBm) | -11.57 | -12.79 | -10.27 | -11.44 | -11.91 | at least -14 | model |
| Input 1 dB compression (dBm) | -20.37 | -21.76 | -18.39 | -20.32 | -20.70 |  | model |
| Conversion gain at the trimmed code (dB) | 22.17 | 22.51 | 18.66 | 20.90 | 21.61 | at least 18 at ss_cold | model |
| Model gain against transistors (dB) | 0.014 | 0.011 | 0.020 | 0.013 | 0.017 | at most 1 | model |
| Code received by the bank through the register | 7 | 3 | 5 | 13 | 11 | the code sent | extracted, register in Icarus |
| Gain through the register against the plain chain (dB) | 0.017 | 0.017 | 0.041 | 0.032 | 0.020 | at most 0.1 | extracted, register in Icarus |
| IF offset before trim, sigma of 30 samples (mV) | 1.33 | not run | not run | not run | not run | at most 25 | extracted |
| Logic bench: failures 0, unknown_outputs 0 | | | | | | see its rows | RTL in Icarus |
| Flow bench: violations 0, setup_slack_ns 15.2989, hold_slack_ns 0.1169, period_ns 20, derate_pct 5 | | | | | | see its rows | routed register |

From `signoff run signoff/ampvane.toml`, whose recorded inputs equal those of commit 0b4dc40. "Not run" marks a corner where the bench has no row. The offset row runs its samples at tt only, and the logic and flow benches run once.
<!-- end of results table -->

## Linearity

IIP3 is where the fitted tone and third-order lines of a two-tone test (5.20 and 5.22 GHz, at -41, -38 and -35 dBm per tone) cross, on the worse side, and P1dB is the available input power where the conversion gain has fallen by 1 dB. The model's IIP3 meets the specification's -14 dBm at every corner. The transistors meet it too, but miss the design target of -12 dBm by 0.4 to 1.4 dB at five of the six cases below (doc/failures/iip3-miss.md). The model splits the third-order products into shares of each block, and the quad and IF load still set the IIP3 at every corner.

| Corner | Code | IIP3, model (dBm) | IIP3, transistors (dBm) | IM3 slope, transistors | Model less transistors (dB) | P1dB, model (dBm) | P1dB, transistors (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 7 | -11.57 | -12.37 | 3.17 | +0.80 | -20.37 | -20.88 |
| ss_hot | 3 | -12.79 | -12.44 | 3.06 | -0.35 | -21.76 | -21.77 |
| ss_cold | 5 | -10.27 | -7.66 | 2.97 | -2.61 | -18.39 | -18.48 |
| ff_cold | 13 | -11.44 | -12.37 | 3.22 | +0.94 | -20.32 | -20.45 |
| ss_hot_bcs | 11 | -11.91 | -12.62 | 3.14 | +0.71 | -20.70 | -20.99 |
| ff_cold_wcs crossing | 5 | -11.44 | -13.44 | 3.30 | +2.00 | -20.00 | -20.08 |

Both columns come from `make twotone` (doc/twotone.md) on commit d315d04, which runs the transistor two-tone (105 ns records read over their last 50 ns) and compression sweep on the extracted core, and the model bench at the same cases. The model's IIP3 lies within 1 dB of the transistors' at four cases. At ss_cold and at the ff_cold_wcs crossing it does not, and there the transistors' IM3 slope departs most from 3, which an odd polynomial of the fifth order cannot follow over the three levels. The model's compression points lie within 0.3 dB of the transistors' everywhere, and its conversion gain within 0.02 dB. In CI the model bench gives the IIP3 row its figure at every corner.

A designer who needs more input range can take it from the gain: every dB taken away ahead of the transconductor gates raises the input IIP3 by about a dB, because the quad and IF load's share is fixed at the IF. The trimmed gain leaves only 0.67 dB over the 18 dB floor at ss_cold, so there is no gain to spare at that corner.

## Noise

The LNA's noise figure at the tank is given in the results table (noise bench, .noise at 5.2 GHz, code 8, 290 K source). ngspice has no periodic noise analysis, so the whole chain's noise figure below is an estimate built from .noise runs with the LO off and the quad at its DC bias, not a simulation of the switching mixer. It adds, referred to the source, the noise ahead of the transconductor gates, the mixer's own noise at its tails counted from both the signal and the image band, the IF load's 4kT/R, and the source, LNA and buffer noise at the 3.8 GHz image that reaches the tails. Folding from the LO's harmonics is left out. The 1 kOhm external load belongs to the next stage.

| Corner | Code | LNA NF (dB) | NF to the gates (dB) | Chain NF, estimate (dB) |
|---|---|---|---|---|
| tt | 7 | 2.33 | 2.96 | 4.04 |
| ss_hot | 3 | 2.67 | 3.35 | 4.39 |
| ss_cold | 5 | 2.25 | 3.14 | 4.76 |
| ff_cold | 13 | 1.93 | 2.54 | 3.76 |
| ss_hot_bcs | 11 | 2.48 | 3.15 | 4.35 |

These come from `make chain-noise` on commit 0b4dc40, on the extracted core at each corner's trimmed code (doc/chain_noise.md, which also gives each share and the terms left out of the sum). The estimate includes the IF sources' own noise (0.08 to 0.18 of added noise factor) and the loop's (under 0.001). It is 0.5 to 0.8 dB higher than on the earlier design, because the gain ahead of the mixer is 1.5 dB lower and the mixer and the IF sources count for more.

## Register and flow

The register was checked three ways. The logic bench runs the RTL in Icarus against a model of its own, with the directed cases (0011 sent code[3] first must load 3, reset in the middle of a shift, le after two bits, every code) and 4000 random operations, and a reset test that counts every unknown output bit. The register bench runs the same RTL inside the analog run through ngspice's d_cosim: a 50 MHz serial host with 200 ps edges and 50 Ohm sources shifts in the code that the trim search chose, and the code is read back from the bank's switch gates before the chain's record starts. The flow bench takes the register through the kit's stock OpenROAD flow at a 20 ns clock with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate, early and late. The results table above gives their figures.

The register synthesises to eight flip-flops with asynchronous reset and two inverters. Its setup slack is large because every serial path is one flip-flop deep, and its least hold slack, at the fast corner, is the same-edge check from the shift register to code.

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
| IIP3, stretch (model) | -12.79 dBm worst (ss_hot), -10.27 dBm best (ss_cold) | at least -10 dBm | doc/failures/iip3-miss.md, signoff/pending |
| IIP3 on transistors | -13.44 to -12.37 dBm at five of six cases | design target -12 dBm | doc/twotone.md, doc/failures/iip3-miss.md |
| Model IIP3 against transistors | 2.61 dB apart at ss_cold, 2.00 dB at ff_cold_wcs | within 1 dB | doc/twotone.md |
| Headroom | see its table | design targets by role | doc/headroom.md, doc/failures/headroom-bias-legs.md |
| Trimmed gain margin at ss_cold | 0.67 dB over the floor | 1 dB in the plan, 0.5 dB held here | doc/error_budget.md |
| Bias replica of the buffer at its drain voltage | not built | design rule of the bias | doc/failures/buffer-replica-drain.md |
| Gain flat over temperature and supply, production trim at 27 C | not built | design targets | signoff/pending |
