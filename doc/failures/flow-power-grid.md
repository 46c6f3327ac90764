# Stock power grid of the register's flow

Symptom: the stock ORFS power grid of ihp-sg13g2 stops the register's floorplan. With the seven-bit register the message is `[ERROR PDN-0185] Insufficient width (48.48 um) to add straps on layer TopMetal1 ... total strap width 40.0 um and offset 13.6 um` (flow bench, scratch copy of flow/ with the platform's pdn.tcl).

Cause: the platform's top straps come in pairs about 40 um across with their offset, and the register's core is 48.48 um wide, so pdngen has no room for them.

Fix: flow/pdn.tcl feeds the core from a ring and Metal1 rails only. OpenROAD reports every VDD and VSS shape connected, with a worst IR drop of 0.25 mV, and the flow bench routes with no violation.
