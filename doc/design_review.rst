Design review findings
======================

The table keeps the findings of the plan's design review (R1 to R8) and of a second reading of the plan (C1 to C3), with the test or run that covers each. A finding whose part is not built yet names its pending row in signoff/pending.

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
     - Bleed near 40%. The quad runs 1.57 mA per tail at tt (chain bench, schematic).
     - chain.iq_ma printed by the chain bench. IIP3 comes with the model (pending row ampvane:spec:iip3).
   * - R2
     - The LNA gives far more than its budget, or its tank Q is too low to trim.
     - high
     - LNA at 20.7 dB with a loaded Q near 5, the excess taken back by the tap (tank to gates -5 dB at tt, AC run).
     - noise bench (lna_nf) and match bench at every corner. Gain before and after trim comes with the trim bench (pending row ampvane:spec:conversion_gain).
   * - R3
     - Fixed-current bias spreads the gain beyond the trim window.
     - high
     - rsil loads in the LNA, buffer and IF load. The corner spread is not yet measured.
     - trim bench at every corner (pending row ampvane:spec:conversion_gain). The crossings are not run yet.
   * - R4
     - The quad current is a small difference of two mirrors.
     - medium
     - Bleed gate from a replica stack, so the quad current is 3 units of iref times 40.
     - chain.iq_ma (chain bench) and the offset mismatch run.
   * - R5
     - The CPU budget was undercounted.
     - medium
     - Offset records of 7.2 ns with LO only, chain records of 20 ns, the planted fault aimed at the AC match bench.
     - .ci/run prints its wall time. The README keeps the timed chain record.
   * - R6
     - The bank's range and step were wrong.
     - medium
     - The tank is centred with code 8 peaking at 5.20 GHz and code 7 at 5.26 GHz (AC run at tt).
     - The trim bench will print the chosen code (pending row ampvane:spec:conversion_gain).
   * - R7
     - Two coupling caps in series leave a node with no DC path.
     - medium
     - One coupling cap with its bias resistor between each pair of blocks.
     - Every bench converges with no rshunt option.
   * - R8
     - The offset budget blamed the bleed pair.
     - low
     - Budget rebuilt from the quad, the loads and LO self-mixing.
     - offset row, 30 samples (sigma 2.24 mV at tt).
   * - C1
     - Gain referred to the pin voltage reads up to 3.3 dB high at a poor match.
     - high
     - Every bench divides by half the differential source EMF.
     - chain bench (rfmeas.tone.conversion_gain_db) and its tests.
   * - C2
     - The serial bit order of the tank code is undefined, so a host can load 1100 for 0011.
     - high
     - code[3] is shifted in first. The register is not built yet.
     - pending key register_bit_order, a directed test that sends 0011.
   * - C3
     - The pseudo-differential LNA's common mode can oscillate while the differential K passes.
     - high
     - It did: common-mode mu was 0.74 at 1.05 GHz from the supply resonance. One decoupling cap is damped by 9 Ohm.
     - project row lna_mu_cm (stability bench) at every corner, least 1.017.
