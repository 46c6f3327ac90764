# LNA common-mode mu below 1 from the supply resonance

Symptom: the stability bench (4-port S-parameters, codes 0, 8 and 15), run by `signoff sim` at each corner, gave a common-mode mu of 0.74 at 1.05 GHz at tt, and between 0.73 and 0.98 at the other corners, while the differential K stayed above 12.

Cause: the 1 nH package inductance resonates with the 15 pF of on-chip decoupling near 1.3 GHz, damped only by 0.5 Ohm. The LNA is pseudo-differential, and in common mode the tank currents and cascode gates both return to this supply, so the resonance closes a loop.

Fix: one of the two decoupling caps has about 9 Ohm of rsil in series, near the square root of L over C. In the signoff run after the fix, common-mode mu was at least 1.017 at every corner, with its minimum at 20 GHz (1.016 after the later tank-centre change). The chain gain at tt (chain bench in the same run) is unchanged at 20.6 dB. A project row, lna_mu_cm, holds it above 1.
