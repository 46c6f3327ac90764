# Ampvane

Ampvane is a 5.2 GHz receive front end for a 5 GHz transceiver in IHP SG13G2. It converts one I path from the antenna balun down to a 600 to 800 MHz IF, with sg13_lv MOS devices only, from 1.08 to 1.32 V and -40 to 85 C. The chain is a differential cascode LNA with a 4-bit tank bank, a common-source buffer, a current-bleeding Gilbert mixer and an IF load of resistors and PMOS sources held by a common-mode loop, all biased from a 50 uA reference.

```
 rf_p/rf_n -> lna (cascode, Lg Ls Ld, tank) -> buffer (tap, CS pair, Lb) -> mixer (gm pair, bleed, quad, Lt) -> if_load (R_L, sources, loop) -> if_p/if_n
                 ^ capbank <- code0..code3                                      ^ lo_p/lo_n (100 Ohm per side to vss)
 iref 50 uA -> bias: constant-gm core on rppd, trim0..trim2 -> vb_lna vb_casc vb_buf vb_gm;  iref mirror -> vb_lo vb_bleed;  iref and core -> IF loop reference and tail
```

The mixer's transconductor runs at 35 mS, and PMOS bleed sources take about half of its current before the quad. The quad then switches about 2 mA per tail. A replica stack in the bias generator sets the bleed gate, so the quad current is a fixed ratio of iref whatever the transconductor draws.

The IF level is what sets the chain's linearity. The conducting quad device must keep its drain above its tail at the LO peak, so the IF load holds the IF about 0.3 V below vdd whatever the quad current and the resistor corner. Beside each 254 Ohm rsil load a PMOS source carries the part of the quad current that the resistor does not (about 1 mA at tt), and a small error amplifier sets the sources' gate so that the IF common mode, sensed through two 20 kOhm resistors, equals vdd less a reference drop. That drop is a bias current in rppd, half of it from iref and half from the bias core, so that it holds over the resistor corner. The loop crosses unity at 11 to 24 MHz, under the 20 MHz beat of a two-tone test, and a cap from the sources' gate to vdd sets its dominant pole.

The LNA, the buffer and the transconductor take their currents from a constant-gm core, so their gm follows 1/R of rppd, the resistor type of the LNA's and the buffer's loads. The core's devices are 0.13 um long and run near the main devices' current density (Mc1 2 um, Mc2 8 um in four fingers, about 47 uA at tt), because a long-channel core follows another temperature law than the devices it biases. A short device's current follows its drain voltage, so both core devices sit under cascodes on one gate, and every PMOS mirror device sits under a low-voltage cascode, which keeps the core within 1.7% from 1.08 to 1.32 V. iref pulls 2.5 uA from the core's PMOS gate, so the core cannot rest at zero current. The core resistor carries a 3-bit trim: three switched rppd branches beside it add conductance, about 0.5 dB of chain gain a step, with step 4 at reset. The LNA's replica sits under a replica cascode whose gate is shared with the LNA's cascodes, the buffer's pair and its replica sit under cascodes on the same line (so the buffer's current no longer follows vdd through its load coils), and the transconductor's replica sits under two quad units, which hold it at the tail voltage.

The IF load resistors are rsil rather than rppd. The quad's output conductance loads the IF directly and rises by about a quarter from -40 to 85 C, so with rppd loads the mixer's own gain fell about 1 dB over that range while every main device's gm x R held within 2%. rsil's +3100 ppm/K raises R_L about 40% over the range, and R_L is about half of the IF impedance, which makes up most of that loss (doc/failures/mixer-gain-temperature.md). The resistor corner of rsil is taken out by the trim at 27 C like that of rppd.

Lumped coils (Q of 10, outside the drawn core) tune the LNA tank, the buffer load (2.5 nH, which tunes out the transconductor gates) and the tails (1.7 nH between them, which resonates the extracted tail capacitance of the 160 um quad devices).

## Pins of rx

| Pin | Direction | Level | Impedance |
|---|---|---|---|
| rf_p, rf_n | input | 5.15 to 5.35 GHz, DC-blocked on chip | 100 Ohm differential (S11 under -13 dB) |
| lo_p, lo_n | input | 4.4 to 4.6 GHz, 0 dBm available from 100 Ohm differential | 100 Ohm per side to vss (200 Ohm differential, about -9.5 dB return loss) |
| if_p, if_n | output | 600 to 800 MHz, DC 0.79 to 1.05 V over the corners at the operating point (0.92 V at tt), 0.27 to 0.29 V below vdd | drives 1 kOhm and 200 fF differential; 254 Ohm (rsil) per side to vdd, with a PMOS source beside each |
| iref | input | 50 uA into the pin | diode-connected NMOS, 0.44 V at tt, 0.41 to 0.50 V over the corners |
| code0..code3 | input | CMOS, code3 the most significant bit, code 8 after reset | inverter gates |
| trim0..trim2 | input | CMOS, trim2 the most significant bit, step 4 after reset; a higher step gives more gain | gates of the core resistor's trim switches |
| vdd, vss | supply | 1.08 to 1.32 V | 14.2 mA at tt, LO drive excluded |

The levels come from these runs: S11 from the match bench, the supply current from the chain bench, the IF levels from the start-up bench's operating point with the LO off (all in the sign-off run of the results), and the iref voltage from the same operating point (0.41 V at ff_cold to 0.50 V at ss_cold). The 200 Ohm LO load and its return loss are arithmetic on the termination.

The tank code and the trim step come from the tank-code register (rtl/tank_code_register.sv), a separate logic block whose code[3:0] drive code3..code0 and whose trim[2:0] drive trim2..trim0. The register bench drives the pins through the register, and the other benches drive them as levels.

| Register port | Direction | Function |
|---|---|---|
| sclk | input | serial clock up to 50 MHz, data taken on the rising edge |
| sdata | input | serial data, seven bits in the order code[3], code[2], code[1], code[0], trim[2], trim[1], trim[0] |
| le | input | the rising edge copies the seven shifted bits to code and trim; it must rise at least 10 ns after the last rising sclk, and sclk must not rise again until 10 ns after it |
| rst_n | input | low clears the shift register and sets code to 8 and trim to 4, asynchronously |
| code[3:0] | output | tank code to the bank (code3..code0) |
| trim[2:0] | output | trim step to the bias core (trim2..trim0) |

The datasheet (doc/datasheet.md) gives every figure at every corner, the operating conditions, the linearity of the model against the transistors, the whole-chain noise estimate and the plots. The error budget of the trimmed gain is in doc/error_budget.md.

## Results

The rows are from `signoff run signoff/ampvane.toml` in .ci/run on a fresh clone of commit d3f7217, which ended in SIGNOFF PASS; the run of commit 142d7e9 gave the same table. Every bench simulates the drawn mixer core, extracted with capacitance only and its fingers merged into parallel copies, and the other blocks as schematics with estimated wire loads. The conversion gain is the IF voltage over half the differential source EMF, the voltage across a matched 100 Ohm port. The model's rows come from the Verilog-A block model, fitted at each corner from transistor sweeps of that chain.

| Row | Bench | Limit | Figure | Where |
|---|---|---|---|---|
| Conversion gain at code 8 and trim step 4, tt | chain | at least 18 dB | 21.09 dB | tt |
| Conversion gain after trim | trim | at least 18 dB | 19.25 dB worst, 20.15 dB at tt | ss_hot |
| Gain after trim at 5.15 GHz, LO 4.4 GHz (project row) | trim | at least 18.5 dB | 18.93 dB worst | ss_hot |
| Gain after trim at 5.35 GHz, LO 4.6 GHz (project row) | trim | at least 18.5 dB | 18.69 dB worst | ss_hot |
| Input S11, 5.15 to 5.35 GHz | match | at most -10 dB | -13.66 dB worst | ff_cold |
| Input S11 at trim steps 0 and 7 (project rows) | match | at most -10 dB | -17.68 and -17.53 dB | tt |
| LNA noise figure, 5.2 GHz | noise | at most 5 dB | 2.93 dB worst | ss_hot |
| LNA noise figure, stretch | noise | at most 3.5 dB | met, as above | ss_hot |
| LNA Rollett K, 10 MHz to 20 GHz, codes 0, 8, 15 | stability | at least 1 | 13.35 worst | ss_hot_bcs |
| LNA common-mode mu, same sweep (project row) | stability | at least 1 | 1.019 worst | ss_cold |
| Bias start-up error, 2 us after a 1 us ramp, every stage and the IF common mode | startup | at most 2% | 0.000% | every corner |
| Overshoot after a 10% iref step | startup | at most 25% | 3.7% worst | ss_hot_bcs |
| IF loop phase margin, broken at the sources' gate | if_loop | at least 45 degrees | 78.0 degrees worst, at 16.4 MHz | ss_hot |
| IF offset, sigma of 30 samples | offset | at most 25 mV | 2.74 mV | tt |
| Supply current, LO drive excluded | chain | at most 17 mA | 14.19 mA | tt |
| IIP3, 5.20 and 5.22 GHz | model | at least -14 dBm | -11.91 dBm worst | ss_hot_bcs |
| IIP3, stretch | model | at least -10 dBm | not met: -11.91 dBm worst, -11.43 dBm best (signoff/pending) | ss_hot_bcs |
| Model gain against transistors | model | at most 1 dB | 0.024 dB worst | ff_cold |
| Model IIP3 against a transistor two-tone (project row) | model | at most 1 dB | 0.12 dB (-11.91 against -12.03 dBm) | ss_hot_bcs |
| Model conversion gain, at ss_hot (project row) | model | at least 18 dB | 19.23 dB | ss_hot |
| Code and trim bits lost between the register and the bank and bias core (project rows) | register | 0 | 0 and 0 | every corner |
| Gain through the register against the plain chain, code 3 and trim 6 (project row) | register | at most 0.1 dB | 0.052 dB worst | ss_hot_bcs |
| Register testbench failures, and unknown outputs after reset | logic | 0 and 0 | 0 and 0 | RTL |
| Routed register: violations, setup and hold slack, period, derate | flow | 0, at least 0 ns, at least 0 ns, at most 20 ns, at least 5% | 0, 5.32 ns, 0.131 ns, 20 ns, 5% | slow and fast Liberty |

In that run the trim chose, at 27 C and 1.20 V, code 7 at tt, 3 at ss_hot and ss_cold and 11 at ff_cold and ss_hot_bcs, and trim steps 2, 1, 1, 3 and 2. At each corner's own temperature and supply the trimmed gain is 20.15, 19.25, 19.40, 20.44 and 19.31 dB at 5.2 GHz, 19.93, 18.93, 19.15, 20.26 and 19.08 dB at 5.15 GHz and 19.47, 18.69, 18.83, 19.92 and 18.75 dB at 5.35 GHz (tt, ss_hot, ss_cold, ff_cold, ss_hot_bcs). Every corner lies inside the design window of 19 to 21.5 dB at 5.2 GHz and over 18.5 dB at both band edges. The three corners at 1.08 V sit lowest, because the chain still loses about 0.4 dB at 1.08 V. The chain at tt gives 7.29 dB from the transconductor gates to the IF and 2.16 mA of quad current per tail. The model gives -11.43 to -11.91 dBm of IIP3, with the quad and IF load's share at -7.2 to -8.9 dBm. The stretch IIP3 row is the one row not met, and it is in signoff/pending with the parts that are not built yet.

`signoff run signoff/mixer_core.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck, an LVS match in netgen, and its transconductance per side through the switched quad (at least 20 mS).

Four planted faults, each a patch applied by signoff to a copy of the project, must be caught: the gate coil with a slipped decimal (S11), the LO termination drawn ten times too wide (the model's conversion gain), the mixer core's outer contacts left out (LVS of the drawn core) and the register shifting its bits in the wrong order (the logic bench).

## Design targets and long runs

These runs are too long for CI. Each is a make target that writes its table under doc/, with the command and commit that made it. A target missed there is recorded in a failure note under doc/failures/.

| Target | Command | Result (commit 26c5f54 unless named; the circuits of the commits named differ only in comments) |
|---|---|---|
| Transistor IIP3 at least -12 dBm at every corner and at ff_cold_wcs, P1dB at least -21 dBm at tt, model within 1 dB of the transistors | `make twotone` | IIP3 -10.53 to -12.03 dBm, missed at ss_hot_bcs by 0.03 dB; P1dB -20.20 dBm at tt; the model within 0.5 dB except 1.12 dB at ss_cold (doc/twotone.md) |
| 100 mV of vds over vdsat for signal and replica devices and the IF sources, 0 mV for the quad at its LO peak and the IF sources at the IF crest, 50 mV for other bias legs | `make headroom` | 11 of 67 devices miss at some corner, worst -33 mV at xbias.xmp4 (doc/headroom.md, doc/failures/headroom-bias-legs.md) |
| Whole-chain noise figure (an estimate from .noise) | `make chain-noise` (commit 479c484) | 3.44 (ff_cold) to 5.58 dB (ss_hot), 3.73 to 5.84 dB with the image band (doc/chain_noise.md) |
| Trimmed gain 19 to 21.5 dB and both band edges at least 18.5 dB at every crossing | `make crossings` | met at all 13: 19.23 to 20.48 dB, band edges 18.67 dB least (doc/crossings.md) |
| Offset sigma (200 samples at tt) and trimmed-gain mismatch (30 samples at tt and at ss_cold, each trimmed on its own) | `make mismatch` | offset sigma 3.13 mV; trimmed gain sigma 0.68 dB at tt and 1.00 dB at ss_cold, one sample at 17.70 dB (doc/mismatch.md, doc/failures/trimmed-gain-mismatch.md) |
| Trimmed gain within 0.5 dB from 1.08 to 1.32 V at 27 C, and within 0.3 dB at 45 and 55 uA of iref | `make supply-sweep` | supply span 0.75 to 0.76 dB, missed; iref -0.16 and +0.15 dB (doc/supply_sweep.md) |
| Supply steps of +100 and -100 mV: gain within 0.5 dB after 20 ns, IF common mode within 50 mV after 50 ns, no signal-path device out of saturation for over 10 ns; supply ripple rejection | `make supply` (commit 9fbd74f) | gain settles in 31 to 46 ns in five of six cases, missed; common mode within 15 ns and saturation held; ripple rejection 73 to 75 dB at 1 MHz and 54 to 61 dB at 100 MHz (doc/supply_steps.md, doc/failures/supply-step-settling.md) |
| Merged and per-finger extracted core agree within 0.05 dB and 0.5% of current | `make merge-check` (commit 479c484) | every figure agrees at tt and ss_hot, within 0.004 dB of gain and 0.04 dB of IIP3, with the trim bench in 1.7 against 28.0 min (doc/merged_fingers.md) |

These design targets were measured outside the long runs, on the schematic core at tt with the codes held at code 7 and step 3, with `signoff sim signoff/ampvane.toml chain --schematic --at ...` on commit 073cc1f (the circuits of commit 26c5f54), and from the sign-off run of the results:

| Target | Figure | State |
|---|---|---|
| Main devices' gm x R within 3% from -40 to 85 C at tt, ss and ff | within 2.0% (operating points of the LNA pair, buffer and transconductor, commit 0c9ad8e, whose bias generator is unchanged since) | met |
| Chain over temperature, codes held | 20.27, 20.56 and 20.31 dB at -40, 27 and 85 C; the mixer from its gates 5.85, 6.15 and 6.01 dB | a span of 0.29 dB (doc/failures/mixer-gain-temperature.md) |
| Trimmed gain within 0.5 dB from 1.08 to 1.32 V at 27 C | 20.14, 20.56 and 20.87 dB, a span of 0.73 dB; 0.75 to 0.76 dB on the extracted core (doc/supply_sweep.md) | missed (doc/failures/bias-supply-gain.md, doc/failures/supply-buffer-drain.md) |
| iref at 45 and 55 uA within 0.3 dB | -0.18 and +0.15 dB; -0.16 and +0.15 dB on the extracted core (doc/supply_sweep.md) | met |
| S11 at the trim's end steps at tt | -17.68 dB at step 0 and -17.53 dB at step 7 | met, and held by the rows s11_trim_step0 and s11_trim_step7 |

## Benches

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| chain | transient, 60 ns read over its last 10 ns, RF -40 dBm, LO 0 dBm, code 8, trim step 4 | gain_db, mixer_gain_db, idd_ma, iq_ma, cm_drift_mv | chain_gain_tt, supply_current |
| trim | at 27 C and 1.20 V, AC at 16 codes and chain records over the trim steps; then at the corner the chain at both chosen codes, at both band edges and at the reset codes | code, trim, gain_db, gain_low_edge_db, gain_high_edge_db, gain_untrimmed_db | conversion_gain, gain_low_band_edge, gain_high_band_edge |
| match | AC, 4.95 to 5.55 GHz, code 8 | s11_db, lna_gain_db | s11; s11_trim_step0 and s11_trim_step7 at tt |
| noise | .noise at the LNA tank, code 8 | nf_db | lna_nf, lna_nf_stretch |
| stability | 4-port .sp, RF pins and tank, codes 0, 8, 15 | k_min, mu_cm_min | lna_k, lna_mu_cm |
| offset | transient with the LO on and the RF port terminated | offset_mv | if_offset (30 samples) |
| startup | op, then a 1 us supply ramp and a 10% iref step | each stage's current (LNA, buffer, transconductor, quad, IF sources, IF loop) and the IF common mode against the operating point, error_pct, overshoot_pct | bias_startup, bias_settling |
| if_loop | AC with the LO port terminated, the IF loop broken at the sources' gate by Tian's probe (a series voltage and a shunt current injection), 100 kHz to 20 GHz | phase_margin_deg, unity_gain_mhz, dc_loop_gain_db, gain_margin_db | if_loop_stability |
| model | the trim bench's search, six single-tone chain records (-36 to -21 dBm), the block model fitted to them, then the model's two-tone, compression and gain against one chain record at -40 dBm; at ss_hot_bcs also a transistor two-tone at -41 and -35 dBm per tone | iip3_dbm, p1db_dbm, gain_error_db, model_gain_db, the fitted terms, each block's share of IIP3, and at ss_hot_bcs transistor_iip3_dbm and model_iip3_error_db | iip3, iip3_stretch, model_gain_error, model_conversion_gain, model_iip3_agreement |
| register | the rx with code 3 and trim 6 shifted in through the register (Icarus in d_cosim) by a 50 MHz serial host, and the plain chain at that code and trim | code_sent, code_received, code_errors, trim_sent, trim_received, trim_errors, gain_db, gain_plain_db, gain_difference_db | register_code_errors, register_gain_difference |
| logic | self-checking Icarus testbench of the register (directed and 4000 random operations) and its reset test | failures, unknown_outputs | logic_failures, logic_unknown_outputs |
| flow | the register through the kit's stock OpenROAD flow at a 20 ns clock, timed at the slow and fast Liberty corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns, period_ns, derate_pct | flow_violations, flow_setup_slack, flow_hold_slack, flow_period, flow_derate |
| mixer_core_dc | core alone, servo-biased, switched quad | gm_ms | gm_per_side (signoff/mixer_core.toml) |

Every deck includes benches/rx_bench.sp, which holds the package supply (1 nH and 0.5 Ohm), the reference, the code levels, the IF load, the rx instance, the 50 fF bond pads and, through benches/ports.sp, the RF and LO sources. A deck sets its ports after the include with these parameters:

| Parameter | Default | Use |
|---|---|---|
| rf_source | 1 | 0 terminates the RF port in 50 Ohm per side; 1 is a tone of 4.472 mV peak per side behind 50 Ohm (-40 dBm available), with 0.5 V per side in an AC run; 2 is one EMF through an ideal balun behind noiseless 50 Ohm; 3 leaves the pads to the deck's own ports |
| f_rf, rf_delay | 5.2g, 0 | tone frequency and start |
| rf_tones, rf_emf, rf_emf2, f_rf2 | 1, 0, 0, 5.22g | rf_tones=2 gives two tones in series, rf_emf and rf_emf2 peak per side |
| lo_on, f_lo, lo_delay | 1, 4.5g, 0 | 0.4472 V peak per side behind 50 Ohm (0 dBm into 100 Ohm differential); lo_on=0 terminates the port in 50 Ohm per side |

The trim bench (benches/trim.py) builds its decks from the match and chain decks. The loop bench (benches/if_loop.py) builds its deck from circuits/rx.sp, which closes the IF loop on one net (vb_ifs) between two pins of the IF load, and moves the amplifier's pin to a net of its own so the probe can sit between them.

## Block model

model/ampvane.va holds three Verilog-A modules, compiled by OpenVAF (`make model`, build/model/ampvane.osdi). Each block is an odd polynomial of its input, held at its value beyond the range that its fit saw:

| Module | Input to output | Terms |
|---|---|---|
| ampvane_lna | RF port (50 Ohm per side) to tank | a1, a3, a5 |
| ampvane_buffer | tank to transconductor gates | a1, a3, a5 |
| ampvane_mixer | gates to IF | transconductor g1, g3, g5 (current), multiplied by the LO at its pins over its nominal peak, two IF poles at 2 GHz, then the quad and IF load's own b3 and b5 on the IF voltage |

The model bench fits every block from the fundamental amplitudes in six single-tone chain records: the LNA and buffer from the voltages at their boundaries, the transconductor from its RF channel current against its gate amplitude (so its drains swing as they do in the chain), and the quad and IF load from what remains of the gates-to-IF compression. A fifth-order term is fitted only where a block's gain moves at least 0.5 dB over the sweep, and kept only if it stays under the third-order term at the largest amplitude, so today only the quad and IF load keep one. The IF poles are fixed at 2 GHz, because records at one IF cannot tell a pole from the conversion resistance. The transistor two-tone at ss_hot_bcs, the corner where `make twotone` gives the least IIP3, holds the model's IIP3 within 1 dB of the transistors in every sign-off run. The model's gain is measured by running it, not computed from the fit, and is compared with a separate chain record at -40 dBm.

## Production trim

The trim is chosen as a tester would choose it, at 27 C and 1.20 V on the part's own process and passives. The trim bench's search decks set `.temp 27` and `.param vdd=1.2` after the kit's header, and every run reads its temperature (a behavioural source on `temper`) and its supply back from its raw file, so a header that overrides them fails the bench. The bench first takes the tank code with the highest AC gain to the transconductor gates at 5.2 GHz, at the reset trim step 4. Chain records at that code then step through the trim, steps 3, 4 and 5 first and then a jump by the measured gain per step with the neighbours of where it lands, until two adjacent measured steps bracket 20.25 dB or an end step is reached. The step whose gain lies nearest 20.25 dB is chosen, ties to the lower step, and a sweep that is not monotonic or leaves the choice open fails the bench. With both codes held, the chain then runs at the corner's own temperature and supply at 5.2 GHz, at both band edges (5.15 GHz with the LO at 4.4 GHz and 5.35 GHz with the LO at 4.6 GHz, both to a 750 MHz IF) and at the reset codes. A step chosen at either end of the range is printed as a design failure. The model bench uses the same search, so its codes are the trim bench's.

The IF common-mode loop settles for about 45 ns after the LO starts, so every chain record is 60 ns long and is read over its last 10 ns (a whole number of IF periods). The post compares the IF common mode over that window with the same window 10 ns earlier and fails the bench on a move of more than 2 mV (cm_drift_mv). The register bench reads the same window after its LO starts, and the compression records of `make twotone` are 60 ns long and read over their last 10 ns. The two-tone records were already 105 ns long and read over their last 50 ns.

## Tank code and register

The register shifts seven bits in on rising sclk, code[3] first and trim[0] last, and copies them to code and trim on the rising edge of le, which must come at least 10 ns after the last rising sclk. rst_n clears the shift register and sets code to 8, the bank's centre, and trim to step 4 at once. The logic bench checks it against its own model of the register with directed cases (code 3 with trim 6 and code 12 with trim 1, whose fields differ so that a swapped field or a reversed order is caught, all 128 words, reset in the middle of a shift, reset while le is high, le during reset, le after two bits) and 4000 random operations from a fixed seed, and a monitor counts every unknown output bit at any moment after the first reset. The register bench runs the same RTL inside the analog run, shifts in code 3 and trim 6 (0, 0, 1, 1, 1, 1, 0), reads both back from the bank's switch gates and from the trim pins at the bias core, and starts the RF 65 ns after le, because a new trim step moves the bias core's current with a time constant of about 22 ns. A reversed order would load code 7 and trim 4, and swapped fields code 14 and trim 1. The flow bench (flow/) takes it through ORFS on ihp-sg13g2 with slow and fast Liberty corners, a 20 ns clock and a 5% derate, and reads the figures from the flow's own reports and SDC.

## Commands

The tools needed are ngspice (45) with its XSPICE d_cosim library for Icarus, Python 3 with venv, OpenVAF for the model, Icarus Verilog for the register, Yosys and OpenROAD with the OpenROAD flow scripts in $FLOW_HOME for the register's flow, KLayout, Magic and netgen (through signoff), and `signoff`, the project's sign-off. .ci/run installs what Debian packages and stops with a message when one of the others is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

Main job, the chain at tt, printing gain, supply current and the results table (`make chain` builds the drawn core, its extracted netlist with the fingers merged, and the model that every run needs):

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make layout chain

Tests: the pytest tests of the measurement code, then the layout and `signoff run` on each configuration in signoff/. .ci/run runs the main job and then this command, exactly as written here, and prints signoff/pending and its wall time:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make test

`make layout` writes build/layout/mixer_core.gds, `make merged` its extracted netlist with the fingers merged (build/extracted/), `make model` compiles the block model, `make plots` writes the PNGs in doc/plots/, `make datasheet` writes the datasheet's results table from the last `make signoff`, and `make sizes` prints device sizes from gm/ID tables swept in ngspice (the tables are build output).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file: coil, lna, capbank, buffer, mixer_core, mixer, if_load (load resistors, IF sources and their common-mode loop), bias, rx |
| benches/ | what the sign-off runs: ngspice decks and their posts, the shared fragments rx_bench.sp and ports.sp, the trim, loop, model and register commands, the logic testbench and the flow script |
| sweeps/ | the long-run scripts (crossings, twotone, mismatch, headroom, chain_noise, supply_sweep) and the decks only they use (headroom.sp, chain_noise.sp); the two-tone records share benches/twotone.sp with the model bench |
| model/ | the Verilog-A block model |
| rtl/ | the tank-code register |
| flow/ | the register's ORFS configuration, constraints and power grid |
| layout/ | the gdstk script of the mixer core, its plot, and the finger merge of its extracted netlist |
| rfmeas/ | measurement code: raw files, single-bin DFT gain, two-tone IIP3 and compression, mixed-mode K and mu, noise figure, loop gain and phase margin, trim choice, block polynomial fits |
| sizing/ | gm/ID sweep deck and sizing script |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, error budget, design review table, failure notes, long-run tables, and plots with their generator |

![Compression, model against transistors](doc/plots/compression.png)

![Two-tone of the model](doc/plots/two_tone.png)

![Drawn mixer core](doc/plots/mixer_core_layout.png)

`make plots` writes these PNGs with doc/plots/plot_figures.py and layout/plot_layout.py: chain_if_tt.png (the IF of the chain bench at tt), gain_frequency.png (AC gain to the transconductor gates at code 8 over the band), trim_codes.png (that gain at 5.2 GHz for each tank code), s11.png, noise_figure.png (LNA), compression.png and two_tone.png (model bench), each at every corner on the extracted core, and mixer_core_layout.png (the drawn core). The datasheet shows all of them.

## CPU time

The drawn core is extracted with one device for each finger (672 fingers), which made a 60 ns chain record take about 5 minutes. layout/merge_fingers.py merges the fingers that share all four nets, model, length and finger width into one device with m copies and keeps every capacitor, and the benches simulate that netlist (`extracted` on the cell in signoff/ampvane.toml). It uses m and not ng, because PSP models the inner fingers of an ng device with other edge terms than lone fingers, and with ng the chain at tt read 0.63 dB high. `make merge-check` holds the merged netlist to the per-finger one at tt and ss_hot (doc/merged_fingers.md): the chain, the trim bench and a two-tone record agree within 0.004 dB of gain and 0.04 dB of IIP3, in a tenth of the time.

In .ci/run on a fresh clone of commit 142d7e9 with ../shared beside it and an empty HOME, on 8 cores with nothing else running, the whole run took 736 s, 16 s over the 12 minutes aimed at. The spec check of `signoff run signoff/ampvane.toml` took 482 s, its planted faults 143 s, `signoff run signoff/mixer_core.toml` about 20 s, and the venv, the pytest tests and the README's main job the rest. The benches of the spec check ran at the same time, up to eight ngspice runs at once. Their times below are from the first file written to the last in each bench's run folders, counted from the first file of the check:

| Bench | Start (s) | End (s) |
|---|---|---|
| chain | 0 | 49 |
| trim | 0 | 228 |
| match | 0 | 229 |
| noise | 2 | 5 |
| stability | 5 | 11 |
| startup | 11 | 27 |
| if_loop | 23 | 32 |
| offset | 31 | 113 |
| model | 108 | 464 |
| logic | 180 | 180 |
| flow | 180 | 323 |
| register | 228 | 481 |

The model bench sets the check's length: it makes the trim bench's search, its own six single-tone records and, at ss_hot_bcs, two transistor two-tone records, and it starts only once the first benches free their slots. Listing it first in signoff/ampvane.toml did not move its start (108 s against 116 s in the run before), so the signoff tool does not start benches in the order listed.
