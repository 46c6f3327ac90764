Design review findings
======================

The table keeps the findings of the plan's design review (R1 to R8) and of a second reading of the plan (C1 to C3), with the test or run that covers each. A finding whose part is not built yet names its pending row in signoff/pending. Figures are from the bench named beside them, in `signoff run signoff/ampvane.toml` on the schematic of this commit, except the estimates of the failing cases, which come from the review's own arithmetic, and the figure before the fix in C3, which comes from the stability bench on the commit before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A starved quad clips early, and IIP3 falls near -18 dBm (review estimate).
     - high
     - Bleed pair in the mixer core. The quad runs 1.71 mA per tail at tt, averaged over the chain record (chain bench, schematic); the bleed takes about a third of the transconductor current, short of the planned 40%, which the corner work revisits.
     - chain.iq_ma printed by the chain bench. IIP3 comes with the model (pending row ampvane:spec:iip3).
   * - R2
     - The LNA gives far more than its budget, or its tank Q is too low to trim.
     - high
     - LNA at 20.7 dB at tt (match bench, lna_gain_db at code 8), the excess taken back before the transconductor: 15.7 dB from half the source EMF to the transconductor gates at tt (trim bench, AC).
     - noise bench (lna_nf), match bench, and the trim bench's gain before and after trim at every corner (conversion_gain).
   * - R3
     - Fixed-current bias spreads the gain beyond the trim window.
     - high
     - rsil loads in the LNA, buffer and IF load. After trim the chain gives 18.8 to 20.8 dB over the four corners (trim bench, schematic); ff_cold is below the 19 dB design margin and is left to the corner work.
     - trim bench at every corner (conversion_gain). The crossings are not run yet.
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
     - Bank of two cmim units a bit with the switch between them; the fixed tank cap puts the gain peak between codes 7 and 8 at tt. The trim picks code 7 at tt, 3 at ss_hot, 4 at ss_cold and 11 at ff_cold, inside the 16 codes with room at both ends.
     - trim bench (trim.code and the AC gain of every code in its log) at every corner; doc/plots/trim_codes.png.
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
     - The chain and trim benches divide by half the differential source EMF, the voltage across a matched 100 Ohm port, never by the pin voltage. The model bench must take the same reference (written in its pending row).
     - chain and trim benches (rfmeas.tone.conversion_gain_db) and the tone tests.
   * - C2
     - The serial bit order of the tank code is undefined, so a host can load 1100 for 0011.
     - high
     - code[3] is shifted in first. The register is not built yet.
     - pending key register_bit_order, a directed test that sends 0011.
   * - C3
     - The pseudo-differential LNA's common mode can oscillate while the differential K passes.
     - high
     - It did: common-mode mu was 0.74 at 1.05 GHz from the supply resonance. One decoupling cap is damped by 9 Ohm.
     - project row lna_mu_cm (stability bench) at every corner, least 1.016 at ss_hot.
