# IF loop that followed the two-tone beat

Symptom: with no compensation cap the IF loop crossed unity at 20 to 40 MHz over the corners (if_loop bench, schematic), and the transistor two-tone at ss_hot_bcs gave -13.7 dBm of IIP3 with an IM3 slope of 3.17. The same loop with a 60 um square cap on the sources' gate (about 5 pF, its crossing not measured) or a 30 um square (about 1.4 pF, 15 MHz at ss_hot_bcs) read -59.8 and -47.5 dBc of IM3 at -41 and -35 dBm per tone against -59.8 and -46.7 dBc without the cap, about -11.8 dBm extrapolated. A loop three times faster (51 MHz, 50 degrees of margin) was no better than none (-59.2 and -46.1 dBc). Each figure is the worse side of three-level records of 105 ns read over the last 50 ns, extracted core, tank code 11.

Cause: the two tones 20 MHz apart give the IF common mode a component at the beat, from the quad's even-order terms. A loop with its crossing near 20 MHz answers it with phase shift, which moves the sources' current and the quad's drain level at the beat, and that product of an even-order term and the tone lands on the IM3 frequencies.

Fix: a cap from the sources' gate to vdd slows the loop under the beat. A 30 um square cmim (about 1.4 pF) held it at 15 to 31 MHz with 76 to 82 degrees of margin (if_loop bench, extracted, five corners), and `make twotone` then read -12.7 dBm at ss_hot_bcs, -12.5 at ss_hot, -12.7 at tt and -12.3 at ff_cold. The corners with the fastest loops kept the steepest IM3 slopes (3.17 to 3.20 at tt and ff_cold against 3.06 at ss_hot), so the cap went to a 45 um square (about 3 pF), which holds the loop at 11 to 24 MHz with 79 to 85 degrees (schematic) and gave -12.2 dBm at tt and -12.3 dBm at ff_cold in the same records. The loop's settling after the LO starts then takes about 30 ns, which the headroom runs wait out.
