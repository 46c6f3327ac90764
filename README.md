# Ampvane

Ampvane is a 5.2 GHz receive front end for a 5 GHz transceiver in IHP SG13G2. It converts one I path from the antenna balun down to a 600 to 800 MHz IF, with sg13_lv MOS devices only, from 1.08 to 1.32 V and -40 to 85 C. The chain is a differential cascode LNA with a 4-bit tank bank, a common-source buffer, a current-bleeding Gilbert mixer and a resistive IF load, all biased from a 50 uA reference by a mirror bias generator.

```
 rf_p/rf_n -> lna (cascode, Lg Ls Ld, tank) -> buffer (tap, CS pair) -> mixer (gm pair, bleed, quad) -> if_load -> if_p/if_n
                 ^ capbank <- code0..code3                                 ^ lo_p/lo_n (50 Ohm per side to vss)
 iref 50 uA -> bias -> vb_lna vb_buf vb_gm vb_lo vb_bleed
```

The mixer's PMOS bleed sources take part of the transconductor current before the quad, so the quad switches less current (less noise) and the IF load drops less voltage (headroom at 1.08 V). A replica stack in the bias generator sets the bleed gate, so the quad current per tail is a fixed ratio of iref.

## Results

Every figure below is from the schematic (transistors with estimated wire loads; nothing is extracted and there is no model yet), from `signoff run signoff/ampvane.toml` on this commit. The table that run writes is build/signoff/ampvane/spec/table.md.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain at code 8, tt | at least 18 dB | 20.6 dB | tt |
| Conversion gain after trim | at least 18 dB | not built (trim bench) | |
| Input S11, 5.15 to 5.35 GHz | at most -10 dB | -14.2 dB worst | ff_cold |
| LNA noise figure, 5.2 GHz | at most 5 dB | 2.74 dB worst | ss_hot |
| LNA Rollett K, 10 MHz to 20 GHz, codes 0, 8, 15 | at least 1 | 12.4 worst | tt |
| LNA common-mode mu, same sweep (project row) | at least 1 | 1.017 worst | ss_hot |
| IF offset, sigma of 30 samples | at most 25 mV | 2.24 mV | tt |
| Supply current, LO drive excluded | at most 17 mA | 13.7 mA | tt |
| IIP3, model gain error, logic and flow rows | | not built | |

Rows not yet built or met are listed in signoff/pending with their reasons.

## Commands

The tools needed are ngspice (45), Python 3 with venv, and `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

Main job, the chain at tt, printing gain, supply current and the results table:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make chain

Tests (what CI runs, through .ci/run): the pytest tests of the measurement code, then `signoff run` on each configuration in signoff/:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make test

`make sizes` prints device sizes from gm/ID tables swept in ngspice (the tables are build output).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file: coil, lna, capbank, buffer, mixer_core, mixer, if_load, bias, rx |
| benches/ | ngspice decks (chain, match, noise, stability, offset) and their Python posts |
| rfmeas/ | measurement code: raw files, single-bin DFT gain, mixed-mode K and mu, noise figure, trim choice |
| sizing/ | gm/ID sweep deck and sizing script |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and failure notes |

## CPU time

One chain record (20 ns transient at 4 ps, whole rx) took 4.5 s of ngspice at tt on one thread, timed with `time ngspice -b` on a standalone copy of benches/chain.sp on this machine. The whole `signoff run` took about 12 s of wall time on 8 cores.
