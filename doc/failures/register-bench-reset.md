# Register in the analog run left unreset

Symptom: in the first register bench, the code register inside ngspice (Icarus through d_cosim) did not take its reset, and a d_cosim that could not load its simulation still let ngspice finish with exit status 0.

Cause: d_cosim starts its outputs at 0, not unknown, and a reset held low from t = 0 gives Icarus no falling edge to act on. Its load and port errors are warnings only.

Fix: the serial host starts rst_n high and pulses it low from 1 to 3 ns, and the register bench scans the ngspice log for d_cosim's warnings and exits non-zero on any. The log scan has tests in tests/test_register_load.py. No test checks the host's reset pulse in the analog run, because the code read back after le would be right with or without it; the logic bench's reset test covers the register's own reset.
