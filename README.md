# Ampvane

Ampvane is a 5.2 GHz receive front end for a 5 GHz transceiver in IHP SG13G2. It converts one I path from the antenna balun down to a 600 to 800 MHz IF, with sg13_lv MOS devices only, from 1.08 to 1.32 V and -40 to 85 C. The chain is a differential cascode LNA with a 4-bit tank bank, a common-source buffer, a current-bleeding Gilbert mixer and a resistive IF load, all biased from a 50 uA reference.

```
 rf_p/rf_n -> lna (cascode, Lg Ls Ld, tank) -> buffer (tap, CS pair, Lb) -> mixer (gm pair, bleed, quad, Lt) -> if_load -> if_p/if_n
                 ^ capbank <- code0..code3                                      ^ lo_p/lo_n (100 Ohm per side to vss)
 iref 50 uA -> bias: constant-gm core on rppd -> vb_lna vb_casc vb_buf vb_gm;  iref mirror -> vb_lo vb_bleed
```

The mixer's transconductor runs at 35 mS, and PMOS bleed sources take about half of its current before the quad. The quad then switches about 2 mA per tail, which keeps its noise and the IF load's drop down at 1.08 V. A replica stack in the bias generator sets the bleed gate, so the quad current is a fixed ratio of iref whatever the transconductor draws.

The LNA, the buffer and the transconductor take their currents from a constant-gm core (L = 2 um devices on an rppd resistor), so their gm follows 1/R of the same resistor type as their loads. iref pulls 2.5 uA from the core's PMOS gate, so the core cannot rest at zero current. The LNA's replica sits under a replica cascode whose gate is shared with the LNA's cascodes, which holds both at the same drain voltage (about 0.3 V), and the transconductor's replica sits under two quad units, which hold it at the tail voltage.

Lumped coils (Q of 10, outside the drawn core) tune the LNA tank, the buffer load (2.5 nH, which tunes out the transconductor gates) and the tails (3 nH between them).

## Pins of rx

| Pin | Direction | Level | Impedance |
|---|---|---|---|
| rf_p, rf_n | input | 5.15 to 5.35 GHz, DC-blocked on chip | 100 Ohm differential (S11 under -13 dB) |
| lo_p, lo_n | input | 4.4 to 4.6 GHz, 0 dBm available from 100 Ohm differential | 100 Ohm per side to vss (200 Ohm differential, about -9.5 dB return loss) |
| if_p, if_n | output | 600 to 800 MHz, DC near 0.71 V at tt | drives 1 kOhm and 200 fF differential; 250 Ohm per side to vdd |
| iref | input | 50 uA into the pin | diode-connected NMOS, about 0.44 V at tt |
| code0..code3 | input | CMOS, code3 the most significant bit, code 8 after reset | inverter gates |
| vdd, vss | supply | 1.08 to 1.32 V | 16.1 mA at tt, LO drive excluded |

## Results

The rows are from `signoff run signoff/ampvane.toml` on this commit. Every bench simulates the drawn mixer core, extracted with capacitance only, and the other blocks as schematics with estimated wire loads. The conversion gain is the IF voltage over half the differential source EMF, the voltage across a matched 100 Ohm port.

| Row | Bench | Limit | Figure | Where |
|---|---|---|---|---|
| Conversion gain at code 8, tt | chain | at least 18 dB | 22.96 dB | tt |
| Conversion gain after trim | trim | at least 18 dB | 19.64 dB worst, 23.16 dB at tt | ss_cold |
| Input S11, 5.15 to 5.35 GHz | match | at most -10 dB | -13.29 dB worst | ff_cold |
| LNA noise figure, 5.2 GHz | noise | at most 5 dB | 2.69 dB worst | ss_hot |
| LNA Rollett K, 10 MHz to 20 GHz, codes 0, 8, 15 | stability | at least 1 | 12.05 worst | ss_hot_bcs |
| LNA common-mode mu, same sweep (project row) | stability | at least 1 | 1.018 worst | ss_cold |
| Bias start-up error, 2 us after a 1 us ramp | startup | at most 2% | 0.000% | every corner |
| Overshoot after a 10% iref step | startup | at most 25% | 6.7% worst | ff_cold |
| IF offset, sigma of 30 samples | offset | at most 25 mV | 1.52 mV | tt |
| Supply current, LO drive excluded | chain | at most 17 mA | 16.06 mA | tt |
| IIP3, model gain error, logic and flow rows | | | not built | |

In that run the trim bench picks code 7 at tt, 3 at ss_hot, 4 at ss_cold, 13 at ff_cold and 11 at ss_hot_bcs, and gives 23.16, 21.95, 19.64, 23.12 and 22.13 dB. The chain at tt gives 7.91 dB from the transconductor gates to the IF and 2.12 mA of quad current per tail. Rows not yet built or met are listed in signoff/pending with their reasons.

`signoff run signoff/mixer_core.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck, an LVS match in netgen, and its transconductance per side through the switched quad (at least 20 mS; 28.9 mS at tt, 24.9 at ss_hot and 32.0 at ff_cold, extracted).

## Design targets and long runs

These runs are too long for CI. Each is a make target that writes its table under doc/, with the command and commit that made it. A target missed here is recorded there and in a failure note under doc/failures/.

| Target | Command | Table | Figures |
|---|---|---|---|
| Trimmed gain 19 to 23.5 dB at every crossing | `make crossings` | doc/crossings.md | 19.57 to 24.19 dB, extracted core, every row met |
| IIP3 at least -12 dBm at tt and -13.5 dBm elsewhere, P1dB near -21 dBm | `make twotone ARGS=--schematic` | doc/twotone.md | IIP3 -15.4 to -19.9 dBm, P1dB -23.9 to -27.9 dBm, schematic core |
| Offset and trimmed-gain mismatch | `make mismatch` | doc/mismatch.md | offset sigma 1.58 mV (200 samples), trimmed gain 22.91 dB mean, sigma 0.72 dB, 21.23 to 24.35 dB (30 samples), extracted core |
| 100 mV of vds over vdsat for every signal and replica device | `make headroom` | doc/headroom.md | least -211 mV (quad at its LO peak) |
| Supply current at most 16 mA at tt | chain bench | | 16.06 mA |

These targets are missed, each with its failure note:

- IIP3 is -16.4 dBm at tt on the extracted core (two records at -41 and -38 dBm, IM3 slope 3.1) and -15.4 to -19.9 dBm over the corners on the schematic core, against -12 dBm at tt and -13.5 dBm elsewhere, and the input compression point is -26.6 dBm at tt against about -21 dBm. The mixer gives 7.9 dB from its gates to the IF where 10.5 dB was planned, so about 15 dB stands ahead of the gates (doc/failures/iip3-miss.md).
- The trimmed gain rises above the 23.5 dB edge of its window at three crossings at 1.20 V (tt at 85 C, tt with bcs resistors, tt with wcs caps, up to 24.2 dB) and in 7 of 30 mismatch samples at tt (up to 24.35 dB), and the main devices' gm moves about ±15% against the core's over temperature (doc/failures/gain-tracking-cold.md). The 2-bit trim of the core resistor that would take out the resistor part is not built (doc/failures/crossing-gain-collapse.md).
- Bias legs, the LNA input pair, the transconductor and the quad at its LO peak keep less than 100 mV of headroom at some corners (doc/failures/headroom-bias-legs.md), and the buffer's replica is not held at its drain voltage (doc/failures/buffer-replica-drain.md).
- The supply current is 16.06 mA at tt, 0.06 mA over its 16 mA target.

The transistor two-tone of `make twotone` runs on the schematic core, because a 105 ns record of the extracted core takes about 13 minutes. The tail coil is tuned for the extracted core, so the schematic core puts about 1.3 dB more gain ahead of the gates and reads about 2 dB lower in IIP3 at tt than the two extracted records (scratch deck with the chain bench's sources, `signoff sim` at tt).

## Benches

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| chain | transient, 20 ns, RF -40 dBm, LO 0 dBm, code 8 | gain_db, mixer_gain_db, idd_ma, iq_ma | chain_gain_tt, supply_current |
| trim | AC at 16 codes, then the chain at the picked code and at code 8 | code, gain_db, gain_untrimmed_db | conversion_gain |
| match | AC, 4.95 to 5.55 GHz, code 8 | s11_db, lna_gain_db | s11 |
| noise | .noise at the LNA tank, code 8 | nf_db | lna_nf, lna_nf_stretch |
| stability | 4-port .sp, RF pins and tank, codes 0, 8, 15 | k_min, mu_cm_min | lna_k, lna_mu_cm |
| offset | transient with the LO on and the RF port terminated | offset_mv | if_offset (30 samples) |
| startup | op, then a 1 us supply ramp and a 10% iref step | error_pct, overshoot_pct | bias_startup, bias_settling |
| mixer_core_dc | core alone, servo-biased, switched quad | gm_ms | gm_per_side (signoff/mixer_core.toml) |

Every deck includes benches/rx_bench.sp, which holds the package supply (1 nH and 0.5 Ohm), the reference, the code levels, the IF load and the rx instance, and sets its own RF and LO ports. The trim bench (benches/trim.py) builds its decks from the match and chain decks.

## Tank code

The tank code comes from four static levels code0 to code3 (code3 the most significant bit), and its reset value is 8. The serial register that will hold it is not built yet. Its bit order is fixed now: code[3] is shifted in first, and a directed test sending 0011 in that order comes with it (pending row register_bit_order).

## Commands

The tools needed are ngspice (45), Python 3 with venv, KLayout, Magic and netgen (through signoff), and `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

Main job, the chain at tt, printing gain, supply current and the results table:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make layout chain

Tests (what CI runs, through .ci/run): the pytest tests of the measurement code, then the layout and `signoff run` on each configuration in signoff/:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make test

`make layout` writes build/layout/mixer_core.gds, `make plots` the PNGs in doc/plots/, and `make sizes` prints device sizes from gm/ID tables swept in ngspice (the tables are build output).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file: coil, lna, capbank, buffer, mixer_core, mixer, if_load, bias, rx |
| benches/ | ngspice decks and their posts, the shared fragment rx_bench.sp, the trim command, and the long-run scripts |
| layout/ | the gdstk script of the mixer core and its plot |
| rfmeas/ | measurement code: raw files, single-bin DFT gain, two-tone IIP3 and compression, mixed-mode K and mu, noise figure, trim choice |
| sizing/ | gm/ID sweep deck and sizing script |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, failure notes, long-run tables, and plots with their generator |

![IF of the chain at tt](doc/plots/chain_if_tt.png)

![Trim search](doc/plots/trim_codes.png)

![Drawn mixer core](doc/plots/mixer_core_layout.png)

The plots come from `make plots` (doc/plots/plot_figures.py and layout/plot_layout.py): the IF of the chain bench at tt (code 8, extracted core), the AC gain from half the source EMF to the transconductor gates for each tank code at each corner (trim bench), and the drawn core.

## CPU time

The extracted core has one device for each finger, so its runs take about six times as long as the schematic's: a chain record took 61 s on one thread against 9.6 s, and the trim search about 2.3 minutes a corner. In .ci/run on a fresh clone with an empty HOME, on 8 cores and with nothing else running, the spec check of `signoff run signoff/ampvane.toml` took 314 s and the whole run 378 s with its venv (526 s in an earlier run that shared the cores with `make mismatch`). `signoff run signoff/mixer_core.toml` took 28 s of wall time when timed alone.
