# Model driven 6 dB low

Symptom: the first model bench run put the model's gain 6.1 dB under the transistors' at tt (17.09 against 23.16 dB) and its IIP3 at -12.9 dBm.

Cause: the model deck gave each side of its RF source a quarter of the differential EMF instead of half, so every level was 6 dB lower than its label, which also read the IIP3 6 dB high.

Fix: each side now carries half the differential EMF, as in the transistor two-tone deck. tests/test_model.py runs the compiled model with a known 20 dB gain and known third-order terms, which would catch the slip.
