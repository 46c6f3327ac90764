# Model gain 0.1 dB low

Symptom: the first model bench runs put the model's conversion gain 0.10 to 0.12 dB under the transistors' at every corner, and a model with an exactly known gain of 20 dB read 19.88 dB.

Cause: the model decks ran at ngspice's default tolerance (reltol of 1e-3), and the mixer's two internal IF poles, driven by the LO product that holds the 9.7 GHz sum, lost about 1% of the 700 MHz tone to the time-step control. A 1 ps step or a reltol of 1e-4 removed it.

Fix: every model deck sets the transistor runs' own options (reltol of 1e-4, gear). The known-gain case now reads within 0.1 dB (tests/test_model.py), and the model lies within 0.03 dB of the transistors at every corner.
