# Bias core start-up

The first cut sensed the running core through the NMOS cascode gate. At the slow corner the operating point settled with the core off, because leakage alone held that gate near 1.0 V, which was enough to keep the start-up device disabled. The sense device now mirrors the PTAT sink diode at half its size, which carries nanoamperes when the core is off and about 10 uA when it runs.

The next cut still did not start at any corner in a supply ramp. The kick device pulled the PMOS mirror gate to ground, but the PMOS cascode gate is biased from the core itself and stayed at VCC, so no branch could conduct. A second kick device now pulls the cascode gate down as well, and the core starts within 0.35 us of the start of a 100 ns ramp and 4 to 6.5 us into a 10 us ramp at every corner.

The start-up times come from a supply-ramp deck of the bias block alone, run at the three corners on 2026-12-21.
