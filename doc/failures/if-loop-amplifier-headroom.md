# IF loop amplifier out of headroom

Symptom: the first error amplifier of the IF loop was a five-transistor stage, an NMOS pair (4 um by 0.5 um) on a PMOS mirror load of 4 um by 1 um, with its output on the IF sources' gate. At ss_hot_bcs the loop lost control. The IF common mode sat at 0.935 V against a reference of 0.817 V, and the amplifier's output had fallen to 0.47 V, which turned the sources fully on (operating point of the chain deck, schematic core). Widening the mirror load to 20 um brought the loop back, but `make headroom` (schematic) then still left the output device 43 mV inside triode at ss_hot_bcs and 18 mV over vdsat at ss_hot.

Cause: the amplifier's inputs sit one drop (about 0.3 V) below vdd. With a mirror load, the sense device's vds is the drop plus its own vgs less the load's vsg, about 20 mV at 1.08 V and 85 C with the small load. The output device has the same problem, because its drain is the sources' gate, about 0.52 V below vdd, while its source is only one vgs under the inputs.

Fix: the pair's loads are diodes and the output is a separate branch, a PMOS mirror of the sense side against an NMOS mirror of the reference side, so the output's level no longer sets the pair's vds. The pair is 8 um by 1 um at 25 uA a side, wide enough that its tail keeps its mirror out of triode at ss_cold. The output then sits anywhere from about 0.15 V to vdd less 0.15 V, and the loop holds the IF common mode within 21 mV of the reference at every corner (operating points, schematic).
