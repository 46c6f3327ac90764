# Placement density of the register's flow

Symptom: with the seven-bit register at the platform's placement density of 0.65, the detailed router of the flow bench started from 18 violations and ran to its 17th optimization iteration before the last one, a Metal3 short, was gone (5_2_route.log, DRT-0195 and DRT-0199), in 21 s. At 0.6 it went from 10 violations to none in its 1st iteration, in 9 s. Both runs ended clean, with 5.33 and 5.32 ns of setup slack at the slow corner.

Cause: at 0.65 the global placer packs the 14 flip-flops and their clock buffers more tightly into the core's 12 rows of 48.5 um, and the run does not show which pins were crowded.

Fix: flow/config.mk keeps PLACE_DENSITY at 0.6, which leaves the router a margin at no cost in area, because the core is sized by CORE_UTILIZATION.
