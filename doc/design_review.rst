Design review findings
======================

The table keeps the findings of the design review of the front end (R1 to R8), of a second reading of the same design (C1 to C3), of the review of the first chain measured over corners, crossings and two-tone runs (R9 to R19), of the review of the built specification with its revised plan (R20 to R29), and of the review of the chain with the IF sources (R30 to R32), with the test or run that covers each. A finding whose part is not built yet names its pending row in signoff/pending. Figures are from `signoff run signoff/ampvane.toml` on this commit (mixer core extracted with capacitance only, the other blocks schematic) unless the row names another run. The failing cases of R1 to R8 and C1 to C2 are the review's own estimates, those of R9 to R19 are the measurements of the first chain that the review reported, and those of R20 to R29 are the review's measurements of the built chain (extracted core, tt unless named).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A starved quad clips early, and IIP3 falls near -18 dBm.
     - high
     - Bleed pair in the mixer core, set by a replica stack. The quad runs 2.12 mA per tail at tt with the LO on (chain bench) and the bleed takes about half of the transconductor current.
     - chain.iq_ma. IIP3: the model's iip3 row at every corner, and `make twotone`.
   * - R2
     - The LNA gives far more than its budget, or its tank Q is too low to trim.
     - high
     - LNA at 19.9 dB at tt (match bench, lna_gain_db at code 8), tank de-Q'd by rppd.
     - noise bench (lna_nf), match bench, trim bench (conversion_gain).
   * - R3
     - Fixed-current bias spreads the gain beyond the trim window.
     - high
     - Constant-gm core on rppd for the LNA, buffer and transconductor, rppd loads in the LNA and buffer, rsil loads at the IF. After the trim at 27 C the chain gives 19.25 to 20.44 dB over the five corners and 19.23 to 20.48 dB over the thirteen crossings (doc/crossings.md).
     - trim bench at every corner (conversion_gain), `make crossings`.
   * - R4
     - The quad current is a small difference of two mirrors.
     - medium
     - Bleed gate from a replica stack, so the quad current is 7 units of iref times 40, 1.93 to 2.25 mA per tail with the LO on over the five corners after the trim (trim bench, iq_ma, in .ci/run of commit d3f7217, extracted core).
     - chain.iq_ma, trim.iq_ma and the offset mismatch run.
   * - R5
     - The CPU budget was undercounted.
     - medium
     - Offset records of 7.2 ns with LO only, chain records of 20 ns, planted faults aimed at short benches. The extracted core has one device a finger, so its runs are about six times slower than the schematic's.
     - .ci/run prints its wall time. The README keeps the timed runs.
   * - R6
     - The bank's range and step were wrong.
     - medium
     - Two cmim units a bit with the switch between them. The trim picks code 7 at tt, 3 at ss_hot, 4 at ss_cold, 13 at ff_cold and 11 at ss_hot_bcs.
     - trim.code at every corner, doc/plots/trim_codes.png, `make crossings` (codes 3 to 13).
   * - R7
     - Two coupling caps in series leave a node with no DC path.
     - medium
     - One coupling cap with its bias resistor between each pair of blocks.
     - Every bench converges with no rshunt option.
   * - R8
     - The offset budget blamed the bleed pair.
     - low
     - Budget rebuilt from the quad, the loads and LO self-mixing.
     - offset row, sigma 1.52 mV over 30 samples, and `make mismatch` (200 samples).
   * - C1
     - Gain referred to the pin voltage reads up to 3.3 dB high at a poor match.
     - high
     - Every bench divides by half the differential source EMF.
     - chain and trim benches, tests of rfmeas.tone and of the trim bench's constant.
   * - C2
     - The serial bit order of the tank code is undefined.
     - high
     - code[3] is shifted in first.
     - logic bench (directed case 0011), register bench (the code read back from the bank's switch gates at every corner), planted fault register_lsb_first.
   * - C3
     - The pseudo-differential LNA's common mode can oscillate while the differential K passes.
     - high
     - One decoupling cap damped by 9 Ohm.
     - project row lna_mu_cm, least 1.018 at ss_cold.
   * - R9
     - ss, 1.08 V, -40 C, bcs: 14.4 dB after trim, 7 of 14 crossings under 18 dB.
     - high
     - rppd loads, constant-gm core, replicas at their drains, ss_hot_bcs locked. The crossings give 19.6 to 24.2 dB after trim on the extracted core, three of them above the 23.5 dB window edge (doc/failures/gain-tracking-cold.md).
     - conversion_gain at ss_hot_bcs (22.1 dB), `make crossings`.
   * - R10
     - IIP3 -15.3 dBm at tt and -17.3 dBm at ff, 1.32 V, -40 C, wcs.
     - high
     - Transconductor at 35 mS with half its current bled, tail coil. Not met: the buffer coil needed after extraction puts about 15 dB ahead of the gates at tt, and the model puts the quad and IF load's share under -13.5 dBm at every corner (doc/failures/iip3-miss.md).
     - the model's iip3 row (unmet, signoff/pending), `make twotone`.
   * - R11
     - Transconductor with 28 mV of margin at ss_hot, quad-gate and bleed replicas in triode.
     - high
     - Level shift by rppd in the bleed stack, wider quad, near-weak-inversion mirrors. Bias legs and the quad at its LO peak stay under 100 mV (doc/failures/headroom-bias-legs.md).
     - `make headroom` (doc/failures/headroom-bias-legs.md).
   * - R12
     - The raw reader refuses repeated noise vectors, and four one-line mutations pass every test.
     - medium
     - Repeated names are kept as name#1, name#2. Tests for the supply-current sign, the stability port order, the last matching plot and the half-EMF constant.
     - pytest (tests/test_raw.py, tests/test_posts.py).
   * - R13
     - The LO lifts the tails, which an operating point does not show.
     - medium
     - Headroom read over an LO period of a transient with the LO on.
     - `make headroom`, chain.iq_ma.
   * - R14
     - The mixer cannot reach its gain without the tail coil.
     - medium
     - 3 nH tail coil between the tails, sized on the extracted core. The mixer gives 7.9 dB from its gates to the IF at tt, short of the 10.5 dB planned.
     - chain.mixer_gain_db, chain_gain_tt.
   * - R15
     - The revised IIP3 budget was short, and a quad current of 1.0 mA would cost 3 dB more.
     - high
     - Quad current kept near 2 mA per tail with the LO on and R_L near 250 Ohm. The quad and IF share is a term of the block model of its own (b3, b5), and the model bench prints every block's share.
     - model bench (share_quad_if_iip3_dbm), `make twotone`, chain.iq_ma.
   * - R16
     - 1.0 mA per tail clips near -25 dBm, and 1.7 mA through 440 Ohm leaves no IF headroom.
     - high
     - At least 1.6 mA per tail with the LO on at every corner (1.82 mA least), R_L of 250 Ohm in rppd.
     - `make twotone` (compression), chain.iq_ma.
   * - R17
     - The tail swings 100 to 250 mV at compression, and the transconductor enters triode.
     - high
     - Tail coil and a wider quad. The least tail voltage at compression is printed.
     - `make twotone` (least tail at P1dB).
   * - R18
     - A 10% step of iref reads a few uA of ripple as 35 to 50% overshoot.
     - low
     - bias_settling judges the LNA and quad currents, each against its own step. The LNA follows the core and moves by only 0.7 to 1.3% for the step.
     - startup bench (bias_settling, 0.8 to 6.7%).
   * - R19
     - A core of short devices follows the MOS corner, and an LNA on fixed current moves 3 dB.
     - high
     - Core at L = 2 um, LNA on the core through a cascode replica. The main devices' gm still moves about ±15% against the core's (doc/failures/gain-tracking-cold.md), and the resistor trim was not built because the process part is 0.7 dB at 27 C.
     - conversion_gain at every corner, `make crossings`.
   * - R20
     - IM3 rises from -71.7 dBc at the transconductor gates to -43.2 dBc in the IF current, because the conducting quad device sits 224 mV inside triode at its LO peak with the IF at 0.66 V. IIP3 -17.2 to -18.1 dBm at tt and ss_hot (model).
     - high
     - A PMOS source beside each IF load resistor and a common-mode loop hold the IF about 0.3 V below vdd, the quad is 160 um a device on a 1.7 nH tail coil, and the gain ahead of the mixer is 1.5 dB lower. The model gives -12.11 to -11.21 dBm over the corners (sign-off run of commit 26c5f54). `make twotone` on commit 26c5f54 gives -10.53 to -12.03 dBm on transistors, short of the -12 dBm design target at ss_hot_bcs by 0.03 dB (doc/failures/iip3-miss.md).
     - the model's iip3 row at every corner, the model_iip3_agreement row at ss_hot_bcs, `make twotone`.
   * - R21
     - The trimmed gain at tt spans 21.35 to 23.73 dB from -40 to 85 C, which a trim at one temperature cannot take out.
     - high
     - The core is now of 0.13 um devices near the mains' density, under cascodes. The main devices' gm x R holds within 2.0% from -40 to 85 C at tt, ss and ff (operating points, schematic core). The mixer's own gain still fell 1.04 dB, because the quad's output conductance loads the IF, so the IF load resistors are now rsil, whose resistance rises with temperature. The chain at tt with its codes held spans 20.27 to 20.56 dB from -40 to 85 C (schematic core), and after the trim it is 19.85, 20.15 and 19.93 dB at -40, 27 and 85 C (doc/crossings.md, extracted core; doc/failures/mixer-gain-temperature.md).
     - trim bench at every corner (conversion_gain), `make crossings`.
   * - R22
     - A +100 mV supply step with a 1 ns edge pulls the IF common mode to 0.36 V and the gain 2.2 to 2.8 dB low for 6 ns.
     - medium
     - The IF loop is built and its sources' gate returns to vdd. `make supply` steps the supply by +100 and -100 mV at tt, ss_hot and ss_hot_bcs: the IF common mode settles within 15 ns and no signal-path device leaves saturation, but the gain takes 31 to 46 ns to settle within 0.5 dB in five of six cases, against 20 ns. Shorter gate-bias resistors were tried and not taken (doc/failures/supply-step-settling.md).
     - `make supply` (doc/supply_steps.md), signoff/pending (supply_steps).
   * - R23
     - Open-mirror IF sources sit in triode with bcs resistors at 85 C, because their vds is (I_q - I_ifs) R_L.
     - high
     - The loop sets the sources' current, so their vds is the loop's drop in volts. The drop's reference is half iref and half core current, so it holds over the resistor corner (doc/failures/if-drop-resistor-corner.md).
     - if_loop bench (if_loop_stability), `make headroom` with and without tones and `make twotone` at ss_hot_bcs.
   * - R24
     - A 2-bit trim cannot hold a 2.5 dB window, and the gain table did not add up.
     - medium
     - A 3-bit trim of the core resistor, about 0.5 dB a step, chosen at 27 C and 1.20 V on the part's own process and passives: the step nearest 20.25 dB.
     - trim bench (conversion_gain, gain_low_band_edge, gain_high_band_edge), tests/test_trim.py.
   * - R25
     - A -100 mV supply step starves the quad below the IF sources' current for about 6 ns.
     - medium
     - The loop holds the IF sources under the quad current: in `make supply` no signal-path device leaves saturation after a -100 mV step at tt, ss_hot or ss_hot_bcs, and the IF common mode settles within 15 ns.
     - `make supply` (doc/supply_steps.md).
   * - R26
     - A 2-bit trim field has no middle step to reset to.
     - low
     - The trim has eight steps with step 4 at reset, and the register carries the trim bits after the tank code (seven bits, trim 3'b100 at reset).
     - logic bench (logic_failures), register bench (register_code_errors, register_trim_errors).
   * - R27
     - On a fresh clone the README's main job stops with "spice.osdi: there is no file build/model/ampvane.osdi".
     - medium
     - `make chain` depends on the layout and the model, and CI runs the README's main job before its tests.
     - .ci/run.
   * - R28
     - The model's IIP3 is held by nothing, its transconductor comes from a DC sweep, and a fifth-order LNA term outweighs the third.
     - medium
     - The model bench fits every block, the transconductor included, from its own single-tone chain records, keeps a fifth-order term only where the sweep resolves it, and runs a transistor two-tone at ss_hot_bcs, where the model's IIP3 is held within 1 dB (model_iip3_agreement).
     - model bench (iip3, model_gain_error, model_iip3_agreement), tests/test_blockfit.py, tests/test_model.py.
   * - R29
     - The chain at tt spans 21.27 to 24.89 dB from 1.08 to 1.32 V, which the per-corner trim hid.
     - high
     - The core and every mirror sit under cascodes, and the buffer and its replica under cascodes on the LNA's cascode line. After the trim at 27 C the chain spans 0.75 to 0.76 dB from 1.08 to 1.32 V in the four cases of doc/supply_sweep.md (extracted core), against the 0.5 dB design target (doc/failures/bias-supply-gain.md, doc/failures/supply-buffer-drain.md).
     - signoff/pending (supply_tracking), `make supply-sweep`.
   * - R30
     - At ss_cold, code 5, the trimmed gain is 18.86 dB at 5.15 GHz (LO 4.4 GHz) but 17.75 dB at 5.35 GHz (LO 4.6 GHz, 750 MHz IF), under the floor.
     - high
     - The droop from 5.2 GHz to either edge is at most 0.83 dB at every corner (doc/failures/band-edge-droop.md), so the tank and the buffer's load stay where they are. The edges hold once the gain at 5.2 GHz does, which the trim at 27 C, the short core and the rsil IF load now give: 18.69 dB worst at 5.35 GHz (ss_hot) and 18.93 dB worst at 5.15 GHz over the corners, and 18.67 dB worst over the crossings.
     - trim bench at every corner (gain_low_band_edge, gain_high_band_edge), `make crossings`.
   * - R31
     - The chain and trim records are read from 10 to 20 ns, inside the IF loop's settling after the LO starts, and read the gain 0.07 dB high and the supply 0.2 mA high.
     - medium
     - Every chain record is 60 ns long and read over its last 10 ns, and the post fails the bench when the IF common mode over that window moves more than 2 mV against the window 10 ns earlier. The register bench reads the same window after its LO starts, and the compression records of `make twotone` are 60 ns long.
     - chain bench (cm_drift_mv), tests/test_posts.py.
   * - R32
     - The settled gain follows the supply by about 1 dB per 100 mV, and a supply step carries into the transconductor gates through the buffer's load coils and coupling caps.
     - high
     - The settled part is the row R29 above. The steps still move the transconductor gates by 55 to 62 mV, and the gain settles in 31 to 46 ns (R22).
     - signoff/pending (supply_tracking, supply_steps), `make supply`.
