# LNA gain 5 dB short, tank above 5.2 GHz

Symptom: the first chain at tt gave 14.2 dB of conversion gain (chain transient, schematic). An AC run of the whole rx showed 15 dB from the input port to the LNA tank, peaking at 5.4 GHz instead of 5.2 GHz.

Cause: the de-Q resistor across the tank (rsil, about 160 Ohm) set a loaded resistance near 95 Ohm per side. The LNA's transconductance from the port is near fT/(2 f0 Rs), about 0.06 S, so it needs about 170 Ohm per side for 20 dB. The input device's capacitance had been sized from the operating-point Cgg, which reads about four times low in this kit, so the tank and match were also tuned on wrong values.

Fix: the de-Q resistor became rsil 2 um x 182 um (about 640 Ohm) and the fixed tank cap grew to 18.8 um square. After the fix the LNA gave 20.7 dB at 5.2 GHz (match bench, lna_gain_db at tt), an AC sweep of the rx at tt showed code 8 peaking at 5.20 GHz and code 7 at 5.26 GHz, and the chain bench gave 20.6 dB. The fixed cap later became 19.2 um square (see the note on the tank centre).
