# Merged extracted core read 0.6 dB high with ng

Symptom: with the 60 ns chain records the per-finger extracted core (672 fingers) took about 5 minutes a record, and a first CI run on commit 0c9ad8e was stopped after 25 minutes with the trim and model benches far from done. Merging the fingers into one device each with w and ng summed gave the chain at tt 21.718 dB against 21.089 dB per finger, with the mixer's own gain 7.389 against 7.293 dB (chain bench, merged and per-finger netlists of the same circuits).

Cause: the kit's PSP model treats an ng device's inner fingers with other edge and stress terms than a lone finger, so the merged transconductor and quad do not present the same gate capacitance and current as 80 single fingers. The buffer's 2.5 nH load tunes out the transconductor gates, so a small change there moves the gain ahead of the mixer.

Fix: layout/merge_fingers.py keeps each finger's width and gives the merged device m copies, with the junction areas and perimeters averaged over the copies so their totals are kept. The chain at tt then gives 21.091 dB, 7.290 dB, 14.189 mA and 2.156 mA against 21.089 dB, 7.293 dB, 14.189 mA and 2.156 mA per finger, in 44 s.
