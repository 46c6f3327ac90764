# Buffer replica not at its main device's drain voltage

Symptom: the buffer's replica is a diode-connected 1/40 device, so it sits at its gate voltage (about 0.6 V), while the buffer's drains sit at vdd through the load coils. The buffer current is therefore set by the replica ratio at tt and moves with the supply through the device's drain dependence.

Cause: holding the replica at the main drain voltage needs an amplifier. We tried one: a replica under 40 times the load, a reference leg from the core through an equal resistor, and an NMOS pair with a PMOS mirror driving vb_buf. Its inputs sit within 0.1 V of the supply at 1.08 V, so the input pair went into triode at ss_hot and ss_hot_bcs and the loop stopped at 0.4 to 0.9% of the wanted current (operating point, schematic).

Fix: none yet. The replica stays a diode, and its ratio sets about 1.7 mA per side at tt (operating point). The buffer is inside the trimmed gain, so its share shows in the rows and tables, and the drain-voltage target for this replica is recorded as missed.
