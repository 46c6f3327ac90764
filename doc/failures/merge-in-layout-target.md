# Drawn core's planted fault lost its catch

Symptom: the CI run of commit 2a1d00d ended in SIGNOFF FAIL for signoff/mixer_core.toml: the planted fault with the outer contacts left out was reported as "the fault's build failed, which is no catch".

Cause: the finger merge had been added to `make layout`, which the drawn core's configuration runs as its build. The merge first runs `signoff extract`, which refuses a layout that does not match the schematic, so the faulty copy failed to build before LVS could judge it.

Fix: the merge is its own target, `make merged`, on which the chain, the sign-off and the long runs depend, and `make layout` writes the GDS alone again. The CI run of commit 4730b52 catches the fault (SIGNOFF PASS for the drawn core).
