# Stock power grid of the register's flow

Symptom: the stock ORFS power grid of ihp-sg13g2 stopped the register's floorplan with PDN-0185.

Cause: the platform's top straps come in pairs about 40 um across, and the register's core is 36 um wide, so pdngen had no room for them.

Fix: flow/pdn.tcl feeds the core from a ring and Metal1 rails only. OpenROAD reports every VDD and VSS shape connected, with a worst IR drop of 0.2 mV, and the flow bench routes with no violation.
