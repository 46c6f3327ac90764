# Gain settling after a supply step

Symptom: `make supply` on commit 9fbd74f (doc/supply_steps.md, whose circuits equal those of commit 26c5f54) stepped the supply by +100 and -100 mV with a 1 ns edge 60 ns into a chain record at tt, ss_hot and ss_hot_bcs. No signal-path device left saturation, and the IF common mode settled within 8.6 to 14.3 ns against the 50 ns design target. The gain did not settle within 0.5 dB of its new value 20 ns after the step in five of the six cases: 34.3 and 37.1 ns at tt (+100 and -100 mV), 34.3 and 45.7 ns at ss_hot, and 20.0 (met, on the limit) and 31.4 ns at ss_hot_bcs. The gain first moves by +2.7 to +3.9 dB for a rising step and -7.3 to -9.5 dB for a falling one.

Cause: several bias nodes recover slowly, each read in the same records at tt by splitting the gain at the transconductor gates. The transconductor gates return through 10 kOhm gate resistors with a time constant of 12 to 19 ns, and the buffer's gates through 20 kOhm (XRb) in about 11 ns after the tank tap cap kicks them by 31 mV. With those resistors shortened, the bias lines themselves are the limit: vb_gm is kicked 24 mV and recovers in about 8 ns, vb_buf 14 mV in about 8 ns, vb_casc 16 mV over more than 50 ns, and the bleed gate follows only 60% of the step through its 0.6 pF cap to vdd and the rest through 24 kOhm in 40 to 50 ns. The IF loop is not the limit.

Attempts, each a scratch copy of the circuits, the supply steps at tt (gain settling for +100 and -100 mV) and the chain at tt:

| Attempt | Change | Gain settling (ns) | Chain gain at tt (dB) | Supply at tt (mA) |
|---|---|---|---|---|
| none | | 34.3 and 37.1 | 21.09 | 14.19 |
| 1 | transconductor gate resistors 10 to 2.5 kOhm | 25.7 and 28.6 | 20.94 | 14.17 |
| 2 | 1, and buffer gate resistors 20 to 5 kOhm | 20.0 and 25.7 | 20.92 | 14.17 |
| 3 | 2, and the bleed gate cap to vdd four times larger | 14.3 and 25.7 | 20.93 | 14.17 |

Attempt 3 meets the target for +100 mV at all three corners (14.3 ns at ss_hot, 11.4 ns at ss_hot_bcs) but not for -100 mV (34.3 and 22.9 ns), and lowers the gain before the step at ss_hot, the corner of least trimmed gain, by 0.15 dB. In its -100 mV record at tt the gain is still 0.66 dB low 20 ns after the step, about 0.25 dB from the front end (vb_buf and vb_casc) and 0.28 dB from the mixer (vb_gm, vb_bleed and the IF common mode 48 mV low).

Fix: not made, because no attempt meets the target for a falling step. The next step is lower-impedance bias lines for vb_gm, vb_buf and vb_casc (a larger replica current or a source follower), with the gate resistors of attempt 2. The runs of the attempts are not part of the committed table.
