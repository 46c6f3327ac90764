# Triode replicas in the bleed stack

Symptom: in the first chain the quad-gate replica's PMOS and the quad replica of the bleed stack sat in triode at four of five corners (the review of the first chain), because the quad replica's drain was the bleed gate itself, about 0.45 V at tt and lower at the slow corners, only 0.05 to 0.15 V above the replica tail. Our first repair put an NMOS follower between the quad replica's drain and the bleed gate. At ss_cold the follower's threshold then lifted the replica drain to 0.99 V, which left the PMOS leg of iref with 0.09 V at 1.08 V, so the quad carried 1.15 mA per tail instead of 1.75 mA (operating point, schematic).

Cause: any level shift made from a threshold grows at the cold, slow corner, where the supply has the least room for it.

Fix: the bleed gate now sits 0.3 V below the quad replica's drain, set by 12.5 uA of iref through 24 kOhm of rppd, which does not move with the MOS corner. The PMOS leg into the replica drain gives 9 units of iref, 2 of them for the shift, because the shift's current first came out of the quad replica and cut the quad to 1.37 mA at tt. After the fix the quad carries 1.63 to 1.94 mA per tail with no LO and 1.82 to 2.19 mA with the LO on (operating point and trim bench, schematic, five corners), and the replica's drain keeps at least 0.2 V over its tail.
